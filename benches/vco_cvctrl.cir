* Oscillator capacitance at vctrl
.include header.spice
.include cells.spice
.include levels/vco.sp

* mode 0 is low (pair A), 1 is high (pair B), at bank code 'code' and vctrl from vfirst to vlast in steps of
* vstep. tc must equal the header's .temp, since it sets the PTAT reference.
.param mode=0 code=8 vfirst=0.3 vlast=0.9 vstep=0.3 tc=27
.param b0v={vdd25*(code-2*floor(code/2))}
.param b1v={vdd25*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd25*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd25*floor(code/8)}
.csparam vfirst={vfirst}
.csparam vlast={vlast}
.csparam vstep={vstep}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 dc {vfirst} ac 1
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

.control
set num_threads=1
let points = floor((vlast - vfirst) / vstep + 0.5) + 1
let k = 0
while k < points
  let vpoint = vfirst + k * vstep
  let millivolts = floor(1000 * vpoint + 0.5)
  alter vc dc = $&vpoint
  ac lin 1 1e6 1e6

  * Print the capacitance as tag and value
  let cv = imag(-i(vc)) / (2 * pi * 1e6)
  set vctrltag = "$&millivolts"
  echo "cvctrl_f_{$vctrltag} $&cv"
  destroy all
  reset
  let k = k + 1
end
.endc
.end
