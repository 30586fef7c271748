* Loop transistor runs, bench side
* The including deck sets fref, tref, trelease, vpre, bandcode, pumpcode and lowmode.

* Supplies
Vvdd vdd 0 {vdd}
Vvdd25 vdd25 0 {vdd25}
* Bench drivers run on their own supply, outside the IP's power
Vbench vbench 0 {vdd}

* Reference, 50 ps edges through 100 ohm and kit inverters
* A smooth source sets no breakpoints. The corner of a pulse source's edge stopped the transistor run with
* "timestep too small" at a quiet node of the bias. tanh(56 sin) rises 10 to 90% in 50 ps, its edges lie at
* v(refshift) plus whole periods, and the gate opens at the sine's low peak, so that the run moves the reference by
* altering the two sources while the reference is low.
Vrefshift refshift 0 {tref+25e-12}
Vrefgate refgate 0 {tref+25e-12-0.25/fref}
Bref refdrive 0 v = {vdd/2} * (1 + tanh(56 * sin(2 * pi * {fref} * (time - v(refshift))))) *
+ (time > v(refgate) ? 1 : 0)
Rref refdrive refsrc 100
Xrefa refb refsrc vbench 0 sg13g2_inv_2
Xrefb ref refb vbench 0 sg13g2_inv_4

* Reset and preset from the bench sequence
Vrst rstdrive 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})
Rrst rstdrive rstsrc 100
Xrstbuf rstn rstsrc vbench 0 sg13g2_buf_2
Vpre presetdrive 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50e-12} 0)
Rpre presetdrive presetsrc 100
Xprebuf preset presetsrc vbench 0 sg13g2_buf_2
Vpreset vpreset 0 {vpre}
* The operating point can settle with the preset buffer at a rail, so start it at the preset
.nodeset v(vctrl)={vpre}

* Mode, band and pump codes
Vmodea modea 0 {vdd*lowmode}
Vmodeb modeb 0 {vdd*(1-lowmode)}
Vband0 bc0 0 {vdd*(bandcode-2*floor(bandcode/2))}
Vband1 bc1 0 {vdd*(floor(bandcode/2)-2*floor(bandcode/4))}
Vband2 bc2 0 {vdd*(floor(bandcode/4)-2*floor(bandcode/8))}
Vband3 bc3 0 {vdd*floor(bandcode/8)}
Vcode0 pc0 0 {vdd*(pumpcode-2*floor(pumpcode/2))}
Vcode1 pc1 0 {vdd*(floor(pumpcode/2)-2*floor(pumpcode/4))}
Vcode2 pc2 0 {vdd*(floor(pumpcode/4)-2*floor(pumpcode/8))}
Vcode3 pc3 0 {vdd*(floor(pumpcode/8)-2*floor(pumpcode/16))}
Vcode4 pc4 0 {vdd*floor(pumpcode/16)}

* Output buffer load
Cloadp clk_outp 0 150f
Cloadn clk_outn 0 150f

* Start the tanks in the mode's phase, opposed for the high mode and in phase for the low mode
Ik1 t1n t1p pulse(0 10m 20p 10p 10p 150p 1)
Ik2 t2p t2n pulse(0 {10m*(1-2*lowmode)} 20p 10p 10p 150p 1)

