* Loop settling run, transistor pump side around the fitted oscillator and divider
* Run in a folder made by tools/dev_env.sh. The bench writes loop_oscillator.inc and loop_divider.inc into its run
* folder from the oscillator and divider fits of the same corner; copy a run's pair next to this deck to rerun it.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include loop_oscillator.inc
.include loop_divider.inc

* tpower is the start from the supplies, tramp their ramp. The modulator starts at tpower, and tref (the first
* reference edge at the source), trelease (the end of preset) and tstop count from there. The divider's edges run
* the modulator's sequence from reset, so the modulator runs under preset for as long as the bench places the release.
.param fref=125e6 tref=13.9e-9 trelease=21.5e-9 vpre=0.6 cvar=2.26e-12 pumpcode=20
.param tpower=9e-6 tramp=0.1e-6 tstop=150e-9 tmax=50e-12
.csparam tpower={tpower} tend={tpower+tstop} tmax={tmax}
.param code0v={vdd*(pumpcode-2*floor(pumpcode/2))}
.param code1v={vdd*(floor(pumpcode/2)-2*floor(pumpcode/4))}
.param code2v={vdd*(floor(pumpcode/4)-2*floor(pumpcode/8))}
.param code3v={vdd*(floor(pumpcode/8)-2*floor(pumpcode/16))}
.param code4v={vdd*floor(pumpcode/16)}

* Supplies, from zero
* Every source starts at 0 V, so the run starts from all nodes at zero with no operating point.
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvdd25 vdd25 0 pwl(0 0 {tramp} {vdd25})
Vbench vbench 0 pwl(0 0 {tramp} {vdd})

* Reference through 100 ohm and kit inverters
* A smooth source sets no breakpoints, which the pulse source's corners did. tanh(56 sin) rises 10 to 90% in
* 50 ps, and the gate opens near the sine's low peak, so the source starts without a step.
* ngspice writes each parameter of a braced sum into a B-source without grouping the sum, so the phase is spelt
* out term by term. The edge is centred 25 ps before tref, where the bench's placement has always had it.
Bref refdrive 0 v = {vdd/2} * (1 + tanh(56 * sin(2 * pi * {fref} * (time - {tpower} - {tref} + 25e-12)))) *
+ (time > {tpower+tref+25e-12-0.25/fref} ? 1 : 0)
Rref refdrive refsrc 100
Xrefa refb refsrc vbench 0 sg13g2_inv_2
Xrefb ref refb vbench 0 sg13g2_inv_4

* Preset from the start, released by the bench
Vpre presetdrive 0 pwl(0 0 {tramp} {vdd} {tpower+trelease} {vdd} {tpower+trelease+50e-12} 0)
Rpre presetdrive presetsrc 100
Xprebuf preset presetsrc vbench 0 sg13g2_buf_2
Vpreset vpreset 0 pwl(0 0 {tramp} {vpre})
Vcode0 pc0 0 pwl(0 0 {tramp} {code0v})
Vcode1 pc1 0 pwl(0 0 {tramp} {code1v})
Vcode2 pc2 0 pwl(0 0 {tramp} {code2v})
Vcode3 pc3 0 pwl(0 0 {tramp} {code3v})
Vcode4 pc4 0 pwl(0 0 {tramp} {code4v})

* Bias, detector, pump and filter on transistors
Xbias vdd vdd25 0 vdd ibias_cp ibias_vco ibias_cml ibias_out vpreset_ref 0 0 bias
Xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
Xcp up upb dn dnb qwin cpout pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0 preset vpreset ibias_cp vdd 0 cp
Xlf cpout vctrl 0 lf
* The bias outputs of the transistor oscillator, divider and buffer end in their mirror voltage
Vload_vco ibias_vco 0 pwl(0 0 {tramp} 0.8)
Vload_cml ibias_cml 0 pwl(0 0 {tramp} 0.8)
Vload_out ibias_out 0 pwl(0 0 {tramp} 0.8)

* Oscillator, its table as a phase in cycles on a capacitor
* The phase holds at zero until tpower, so the divider's first edges come as they did from reset. The gate
* opens 1 fs after tpower, because the point that the stop lands on already counts as later than tpower, and trap
* would then add half the start's last step of phase. The shunt leaks 2e-12 of the phase over the run.
Bfreq freq 0 v = 1e-9 * oscillator_hz(v(vctrl))
Bphase 0 phase i = v(freq) * (time > {tpower+1e-15} ? 1 : 0)
Cphase phase 0 1n
Rphase phase 0 1e15
Cvar vctrl 0 {cvar}

* Divider, its edges over the oscillator phase
Bdivider divsrc 0 v = {vdd} * divider_level(v(phase))
Xdivbuf divb divsrc vbench 0 sg13g2_inv_2
Xdivdrv div divb vbench 0 sg13g2_inv_4

.control
set num_threads=1
option method=trap
option trtol=1
option itl4=100

* Start from the supplies with the step set by the truncation test alone, then hold it to tmax from tpower on
* While nostepsizelimit is set the ceiling is (tend - tpower) / 50. Once it is unset, the resumed run takes tmax
* (the tran line's step) as its ceiling. The stop lands on tpower exactly, before the first divider edge.
set nostepsizelimit
stop when time = $&tpower
tran $&tmax $&tend $&tpower uic
unset nostepsizelimit
resume

* Write the waveforms on the modulator's time, from tpower
let trun = time - $&tpower
setscale trun
wrdata loop_settle_edges.txt v(ref) v(div)
wrdata loop_settle_filter.txt v(vctrl) v(cpout) v(phase)
.endc
.end
