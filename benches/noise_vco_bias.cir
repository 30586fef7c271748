* Oscillator frequency against its bias current
.include header.spice
.include cells.spice
.include levels/vco.sp

* Two runs at lock, with the reference current into ibias 1% below and 1% above its value, give the
* oscillator's gain from its bias line. The frequency is taken from 10 ns on. tc must equal the header's .temp,
* since it sets the PTAT reference.
.param mode=1 code=7 vc=0.6 f0=3.4e9 tc=27
.param iref={100u*(tc+273.15)/300.15}
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}
.csparam mode={mode}
.csparam tstep={1/(200*f0)}
.csparam ilow={0.99*iref}
.csparam ihigh={1.01*iref}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 {vc}
Ib vdd25 ibias {iref}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vma ma 0 {vdd25*(1-mode)}
Vmb mb 0 {vdd25*mode}
Vt0 tail0 0 {vdd25}
Vt1 tail1 0 {vdd25}
Vt2 tail2 0 {vdd25}
X1 t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 0 vco

* Start kick in the wanted mode's phase
Is1 t1n t1p pulse(0 10m 20p 10p 10p 150p 1)
Is2 t2n t2p pulse(0 {10m*(1-2*mode)} 20p 10p 10p 150p 1)

.control
set num_threads=1
option method=trap
set modetag = "$&mode"
alter ib dc = $&ilow
* Keep only the written nodes, since storing every node costs time at each step; reset drops the list
save t1p t1n
tran $&tstep 20n 10n $&tstep
wrdata noise_vco_bias_m{$modetag}_low.txt v(t1p) v(t1n)
destroy all
reset
alter ib dc = $&ihigh
save t1p t1n
tran $&tstep 20n 10n $&tstep
wrdata noise_vco_bias_m{$modetag}_high.txt v(t1p) v(t1n)
.endc
.end
