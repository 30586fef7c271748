* Oscillator start from rest
.include header.spice
.include cells.spice
.include levels/vco.sp

* mode 0 steers the tail to pair A, 1 to pair B. The tail rests at code start and steps to 7 at tswitch. kick1
* and kick2 are 150 ps current pulses into tanks 1 and 2 at 20 ps. tc must equal the header's .temp, since it
* sets the PTAT reference.
.param mode=0 start=3 kick1=1m kick2=0 code=8 vc=0.6 tswitch=20n tstop=45n tstep=4.8p tc=27
.param s0={start-2*floor(start/2)} s1={floor(start/2)-2*floor(start/4)} s2={floor(start/4)}
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}
.csparam mode={mode}
.csparam start={start}
.csparam tstop={tstop}
.csparam tstep={tstep}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 {vc}
Ib vdd25 ibias {100u*(tc+273.15)/300.15}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vma ma 0 {vdd25*(1-mode)}
Vmb mb 0 {vdd25*mode}
Vt0 tail0 0 pulse({vdd25*s0} {vdd25} {tswitch} 100p 100p 1 2)
Vt1 tail1 0 pulse({vdd25*s1} {vdd25} {tswitch} 100p 100p 1 2)
Vt2 tail2 0 pulse({vdd25*s2} {vdd25} {tswitch} 100p 100p 1 2)
X1 t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 0 vco
Ik1 t1n t1p pulse(0 {kick1} 20p 10p 10p 150p 1)
Ik2 t2n t2p pulse(0 {kick2} 20p 10p 10p 150p 1)

.control
set num_threads=1
option method=trap
* Keep only the vectors that wrdata writes, since storing every node costs time at each step
save t1p t1n t2p t2n vdd#branch
tran $&tstep $&tstop 0 $&tstep

* Save both tanks and the supply current
set modetag = "$&mode"
set starttag = "$&start"
wrdata vco_start_m{$modetag}_s{$starttag}.txt v(t1p) v(t1n) v(t2p) v(t2n) i(vdd)
.endc
.end
