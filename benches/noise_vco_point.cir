* Oscillator noise currents at one bias point of the cycle
.include header.spice
.include cells.spice
.include levels/vco.sp

* The four tank nodes are held at v1p, v1n, v2p and v2n, the node voltages at one phase of the running cycle,
* each through a 10 ohm sense resistor that adds no noise. The differential noise current into each tank is
* then 1/20 of the sense voltage across its pair, read at f0 (and 1% above it, which wrdata needs).
.param mode=1 code=7 vc=0.6 f0=3.4e9 v1p=2.4 v1n=2.4 v2p=2.4 v2n=2.4 point=0 tc=27
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}
.csparam f0={f0}
.csparam f1={1.01*f0}
.csparam mode={mode}
.csparam point={point}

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
Vt0 tail0 0 {vdd25}
Vt1 tail1 0 {vdd25}
Vt2 tail2 0 {vdd25}
X1 t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 0 vco

* Tank nodes held through sense resistors
V1p f1p 0 {v1p} ac 1
V1n f1n 0 {v1n}
V2p f2p 0 {v2p}
V2n f2n 0 {v2n}
R1p f1p t1p 10 noisy=0
R1n f1n t1n 10 noisy=0
R2p f2p t2p 10 noisy=0
R2n f2n t2n 10 noisy=0

.control
set num_threads=1
set modetag = "$&mode"
set pointtag = "$&point"
noise v(t1p,t1n) v1p lin 2 $&f0 $&f1
setplot previous
wrdata noise_vco_point_m{$modetag}_p{$pointtag}_1.txt onoise_spectrum
noise v(t2p,t2n) v1p lin 2 $&f0 $&f1
setplot previous
wrdata noise_vco_point_m{$modetag}_p{$pointtag}_2.txt onoise_spectrum
.endc
.end
