* Oscillator impulse sensitivity from charge kicks
.include header.spice
.include cells.spice
.include levels/vco.sp

* mode 0 is low (pair A), 1 is high (pair B), at bank code `code` and vctrl vc. f0 is the expected frequency,
* which only places the kicks. After tsettle, kicks pulses of ik into tank 1 (differential) come every
* spacing + 1/kicks cycles, so their phases walk once round the cycle, and then as many into tank 2. Each
* pulse carries ik times 8 ps. A kick also rings the other mode, which beats with the running one for some
* 15 cycles, so the spacing must leave the phase that long to settle. tc must equal the header's .temp, since it
* sets the PTAT reference.
.param mode=1 code=7 vc=0.6 f0=3.4e9 kicks=10 spacing=24 ik=10m
.param tsettle=20n tc=27
.param tstep={1/(200*f0)}
.param period={(spacing+1/kicks)/f0}
.param t2={tsettle+kicks*period}
.param tend={t2+kicks*period+2/f0}
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}
.csparam mode={mode}
.csparam tstep={tstep}
.csparam tend={tend}
.csparam tsave={tsettle-4n}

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

* Start kick in the wanted mode's phase
Is1 t1n t1p pulse(0 10m 20p 10p 10p 150p 1)
Is2 t2n t2p pulse(0 {10m*(1-2*mode)} 20p 10p 10p 150p 1)

* Measurement kicks, 2 ps edges and 6 ps flat
Ik1 t1n t1p pulse(0 {ik} {tsettle} 2p 2p 6p {period} {kicks})
Ik2 t2n t2p pulse(0 {ik} {t2} 2p 2p 6p {period} {kicks})

.control
set num_threads=1
option method=trap
* Keep only the vectors that wrdata writes, since storing every node costs time at each step
save t1p t1n t2p t2n
tran $&tstep $&tend $&tsave $&tstep
set modetag = "$&mode"
wrdata noise_vco_isf_m{$modetag}.txt v(t1p) v(t1n) v(t2p) v(t2n)
.endc
.end
