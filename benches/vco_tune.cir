* Oscillator tuning over bank codes and vctrl
.include header.spice
.include cells.spice
.include levels/vco.sp

* mode 0 is low (pair A), 1 is high (pair B). Codes cfirst to clast, vctrl from vfirst to vlast in steps of
* vstep, each point run for tstop at a ceiling of tstep. tc must equal the header's .temp, since it sets the PTAT
* reference.
.param mode=0 code=8 cfirst={code} clast={code} vfirst=0.6 vlast=0.6 vstep=0.05 tstop=12n tstep=5.5p tc=27
.csparam mode={mode}
.csparam cfirst={cfirst}
.csparam clast={clast}
.csparam vfirst={vfirst}
.csparam vlast={vlast}
.csparam vstep={vstep}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam vhigh={vdd25}

* Supplies and controls
Vdd vdd25 0 {vdd25}
Vc vctrl 0 {vfirst}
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
let points = floor((vlast - vfirst) / vstep + 0.5) + 1
let code = cfirst
while code <= clast
  let k = 0
  while k < points
    * Set the bank bits and vctrl
    let vpoint = vfirst + k * vstep
    let millivolts = floor(1000 * vpoint + 0.5)
    let bit0 = vhigh * (code % 2)
    let bit1 = vhigh * (floor(code / 2) % 2)
    let bit2 = vhigh * (floor(code / 4) % 2)
    let bit3 = vhigh * floor(code / 8)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    alter vc dc = $&vpoint

    * Keep only the vectors written below, since storing every node costs time at each step. reset drops
    * the list, so it is set for every point.
    save t1p t1n t2p t2n x1.tail_a x1.tail_b vdd#branch
    tran $&tstep $&tstop 0 $&tstep

    * Save both tanks, the supply current and the Vce of pairs A and B
    set modetag = "$&mode"
    set codetag = "$&code"
    set vctrltag = "$&millivolts"
    wrdata vco_tune_m{$modetag}_c{$codetag}_v{$vctrltag}.txt v(t1p) v(t1n) v(t2p) v(t2n) i(vdd)
    let vce_a1 = v(t1p) - v(x1.tail_a)
    let vce_a2 = v(t1n) - v(x1.tail_a)
    let vce_b1 = v(t1p) - v(x1.tail_b)
    let vce_b2 = v(t1n) - v(x1.tail_b)
    wrdata vco_tune_m{$modetag}_c{$codetag}_v{$vctrltag}_vce.txt vce_a1 vce_a2 vce_b1 vce_b2

    * Reset between points, since ngspice otherwise starts the next one from this run's state
    destroy all
    reset
    let k = k + 1
  end
  let code = code + 1
end
.endc
.end
