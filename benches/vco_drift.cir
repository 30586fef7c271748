* Oscillator code drift over temperature
.include header.spice
.include cells.spice
.include vco.sp

* Mode 0 is low (pair A), 1 is high (pair B), and tc must equal the header's .temp
.param mode=0 tc=27 vc=0.6 cfirst=0 clast=15
.csparam mode={mode}
.csparam cfirst={cfirst}
.csparam clast={clast}
.csparam vhigh={vdd25}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 {vc}
Ib vdd25 ibias {100u*(tc+273.15)/300.15}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vma ma 0 {vdd25*(1-mode)}
Vmb mb 0 {vdd25*mode}
Vt0 tail0 0 {vdd25}
Vt1 tail1 0 {vdd25}
Vt2 tail2 0 {vdd25}
X1 t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 0 vco

* Kick both tanks in the wanted mode's phase
Ik1 t1n t1p pulse(0 10m 20p 10p 10p 150p 1)
Ik2 t2n t2p pulse(0 {10m*(1-2*mode)} 20p 10p 10p 150p 1)

.control
set num_threads=1
option method=trap
let code = cfirst
while code <= clast
  * Set the bank bits
  let bit0 = vhigh * (code % 2)
  let bit1 = vhigh * (floor(code / 2) % 2)
  let bit2 = vhigh * (floor(code / 4) % 2)
  let bit3 = vhigh * floor(code / 8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3

  * Run about 50 steps a cycle at the fastest frequency of the mode
  if mode = 0
    tran 6.8p 12n 0 6.8p
  else
    tran 5p 10n 0 5p
  end

  * Save both tank differential voltages
  let vd = v(t1p) - v(t1n)
  let vd2 = v(t2p) - v(t2n)
  set tag = "$&code"
  wrdata code{$tag}.txt vd vd2

  * Reset between codes, since the next operating point otherwise starts from this run's state
  destroy all
  reset
  let code = code + 1
end
.endc
.end
