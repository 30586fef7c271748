* Bias start-up from the supplies
.include header.spice
.include cells.spice
* gear, because trap stopped on an oscillator HBT's thermal node in the vdd25-first ramp at tt
.option method=gear

* Both supplies rise from zero one after the other, each in ramp: vdd first with order 0, vdd25 first with
* order 1. With enmode 0, en is tied to vdd. With enmode 1, en and the codes stay low for hold after the
* ramps and rise at ten. The tanks are held at vdd25 through ammeters, so the tail current is read there and
* nothing oscillates. Every source starts at zero, so no operating point is solved. With opmode 1 the deck
* instead sweeps vdd from zero at DC with vdd25 and the codes following it in proportion and en high, and the
* last point is the operating point. A plain op failed at slow in gmin stepping, source stepping and the
* transient op, and a sweep of vdd25 alone failed at tt and fast.
.param order=0 ramp=10u enmode=0 hold=2u settle=6u ceiling=50n pace=2n opmode=0
.param tvdd={order*ramp} tvdd25={(1-order)*ramp}
.param ten={2*ramp+hold}
.param tcode={enmode*ten+(1-enmode)*tvdd25}
.param tcoderise={enmode*1n+(1-enmode)*ramp}
.param tstop={2*ramp+enmode*hold+settle}
.csparam tstop={tstop}
.csparam ceiling={ceiling}
.csparam opmode={opmode}
.csparam supply={vdd}

* Supplies, en and the codes
Vdd vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd}) td={tvdd}
Vdd25 vdd25s 0 dc 0 PWL(0 0 {ramp} {vdd25}) td={tvdd25}
* vdd25 follows vdd in the operating point sweep only
Etrack vdd25 vdd25s vdd 0 {opmode*vdd25/vdd}
Ven en 0 dc {vdd} PWL(0 0 {enmode*1n+(1-enmode)*ramp} {vdd}) td={enmode*ten+(1-enmode)*tvdd}
Vcode codes 0 dc {(1-opmode)*vdd25} PWL(0 0 {tcoderise} {vdd25}) td={tcode}
* The codes follow vdd25 in the operating point sweep. Held at full vdd25 from zero, they stopped the sweep at
* fast at 0.04 V of vdd (timestep too small at x1.xq1a) once the tail reference's XRR got its switch.
Ecode code codes vdd25 0 {opmode}
Vc vctrl 0 dc 0.6 PWL(0 0 {ramp} 0.6) td={tvdd25}

* Time points every pace for 400 ns after en rises, or after vdd starts with en tied
* At slow the bias core's start after en stopped ngspice (timestep too small at a Q1 junction) with 10 and 20 ns
* ceilings, where these points carry it through at 2 ns. The 100 ns vdd25-first ramp with en tied stopped the
* same way at slow without them. A 200 ns ceiling stopped the en-tied ramps at slow and fast. The source drives
* only its own load.
Vpace pace 0 PULSE(0 1m {enmode*ten+(1-enmode)*tvdd} {pace} {pace} {pace} {4*pace} {100n/pace})
Rpace pace 0 1k

* Bias block
X1 vdd vdd25 0 en icp ivco icml iout vpreset 0 0 bias

* Pump input diode, as in the pump
Vcp dcp icp 0
XB1 dcp dcp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* Divider bias mirrors, one a CML cell and level converter, as in the divider
Vcml icml dcml 0
XMC1 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC6 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output buffer bias mirror, as in the buffer
Vout iout dout 0
XMO dout dout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Oscillator core and bank at band 8, high mode, code 7, tanks held
Vvco ivco dvco 0
Vh1p vdd25 t1p 0
Vh1n vdd25 t1n 0
Vh2p vdd25 t2p 0
Vh2n vdd25 t2n 0
X2 t1p t1n t2p t2n vctrl dvco code code code code tail_a tail_b tail vdd25 0 vco_core
X3 t1p t1n t2p t2n 0 0 0 code 0 code tail_a tail_b tail vdd25 0 vco_bank

.control
set num_threads=1
if opmode > 0.5
  dc Vdd 0 $&supply 0.01
else
  tran $&ceiling $&tstop 0 $&ceiling
end
let tail_ma = 1e3*(i(Vh1p)+i(Vh1n)+i(Vh2p)+i(Vh2n))
let icp_ua = 1e6*i(Vcp)
let ivco_ua = 1e6*i(Vvco)
let icml_ua = 1e6*i(Vcml)
let iout_ua = 1e6*i(Vout)
let vdd_ua = -1e6*i(Vdd)
let vdd25_ua = -1e6*i(Vdd25)
wrdata bias_start.txt v(x1.vbg) tail_ma icp_ua ivco_ua icml_ua iout_ua vdd_ua vdd25_ua
.endc
.end
