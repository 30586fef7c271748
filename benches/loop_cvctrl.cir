* Oscillator capacitance at vctrl
.include header.spice
.include cells.spice
.include levels/vco.sp

* tc must equal the header's .temp, since it sets the PTAT reference. lowmode 1 steers the tail to pair A.
.param code=7 vc=0.6 tc=27 lowmode=0
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 dc {vc} ac 1
Ib vdd25 ibias {100u*(tc+273.15)/300.15}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vma ma 0 {vdd25*lowmode}
Vmb mb 0 {vdd25*(1-lowmode)}
Vt0 tail0 0 {vdd25}
Vt1 tail1 0 {vdd25}
Vt2 tail2 0 {vdd25}
X1 t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 0 vco

.control
set num_threads=1
ac lin 1 1e6 1e6
let cv = imag(-i(vc)) / (2 * pi * 1e6)
echo "cvctrl_f $&cv"
.endc
.end
