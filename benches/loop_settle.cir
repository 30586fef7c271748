* Loop settling run, transistor pump side around the fitted oscillator and divider
* Run in a folder made by tools/dev_env.sh. The bench writes loop_oscillator.inc and loop_divider.inc into its run
* folder from the oscillator and divider fits of the same corner; copy a run's pair next to this deck to rerun it.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include loop_oscillator.inc
.include loop_divider.inc

* tref is the first reference edge at the source, trelease the end of preset. The divider's edges run the
* modulator's sequence from reset, so the modulator runs under preset for as long as the bench places the release.
.param fref=125e6 tref=13.9e-9 trelease=21.5e-9 vpre=0.6 cvar=2.26e-12 pumpcode=20
.param tstop=150e-9 tmax=50e-12
.csparam tstop={tstop} tmax={tmax}
.param code0v={vdd*(pumpcode-2*floor(pumpcode/2))}
.param code1v={vdd*(floor(pumpcode/2)-2*floor(pumpcode/4))}
.param code2v={vdd*(floor(pumpcode/4)-2*floor(pumpcode/8))}
.param code3v={vdd*(floor(pumpcode/8)-2*floor(pumpcode/16))}
.param code4v={vdd*floor(pumpcode/16)}

* Supplies
Vvdd vdd 0 {vdd}
Vvdd25 vdd25 0 {vdd25}
Vbench vbench 0 {vdd}

* Reference through 100 ohm and kit inverters
* A smooth source sets no breakpoints, which the pulse source's corners did. tanh(56 sin) rises 10 to 90% in
* 50 ps, and the gate opens at the sine's low peak, so the source starts without a step.
Bref refdrive 0 v = {vdd/2} * (1 + tanh(56 * sin(2 * pi * {fref} * (time - {tref+25e-12})))) *
+ (time > {tref+25e-12-0.25/fref} ? 1 : 0)
Rref refdrive refsrc 100
Xrefa refb refsrc vbench 0 sg13g2_inv_2
Xrefb ref refb vbench 0 sg13g2_inv_4

* Preset, released by the bench
Vpre presetdrive 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50e-12} 0)
Rpre presetdrive presetsrc 100
Xprebuf preset presetsrc vbench 0 sg13g2_buf_2
Vpreset vpreset 0 {vpre}
Vcode0 pc0 0 {code0v}
Vcode1 pc1 0 {code1v}
Vcode2 pc2 0 {code2v}
Vcode3 pc3 0 {code3v}
Vcode4 pc4 0 {code4v}

* Bias, detector, pump and filter on transistors
Xbias vdd vdd25 0 vdd ibias_cp ibias_vco ibias_cml ibias_out vpreset_ref 0 0 bias
Xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
Xcp up upb dn dnb qwin cpout pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0 preset vpreset ibias_cp vdd 0 cp
Xlf cpout vctrl 0 lf
* The bias outputs of the transistor oscillator, divider and buffer end in their mirror voltage
Vload_vco ibias_vco 0 0.8
Vload_cml ibias_cml 0 0.8
Vload_out ibias_out 0 0.8

* Oscillator, its table as a phase in cycles on a capacitor
* The shunt only gives the operating point a path and leaks 2e-12 of the phase over the run.
Bfreq freq 0 v = 1e-9 * oscillator_hz(v(vctrl))
Bphase 0 phase i = v(freq)
Cphase phase 0 1n
Rphase phase 0 1e15
Cvar vctrl 0 {cvar}
.ic v(phase)=0

* Divider, its edges over the oscillator phase
Bdivider divsrc 0 v = {vdd} * divider_level(v(phase))
Xdivbuf divb divsrc vbench 0 sg13g2_inv_2
Xdivdrv div divb vbench 0 sg13g2_inv_4

* Preset voltage at the start, because the operating point can settle with the preset buffer at a rail
.nodeset v(vctrl)={vpre}

.control
set num_threads=1
option method=trap
option trtol=1
option itl4=100
tran 5p $&tstop 0 $&tmax
wrdata loop_settle_edges.txt v(ref) v(div)
wrdata loop_settle_filter.txt v(vctrl) v(cpout) v(phase)
.endc
.end
