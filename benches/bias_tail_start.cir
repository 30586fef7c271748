* Oscillator tail current from the bias enable
.include header.spice
.include cells.spice
.option method=trap

* The bias block drives the oscillator's tail reference, with the tail at code 7 in the high mode from the
* start and the four tank nodes held at vdd25 through ammeters, so the tanks carry the whole tail current and
* nothing oscillates. en rises at ten, and the op run with en high gives the settled current.
.param ten=1u tstop=9u ceiling=2n
.csparam tstop={tstop}
.csparam ceiling={ceiling}

* Supplies and controls
Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Ven en 0 dc {vdd} PWL(0 0 {ten} 0 {ten+1n} {vdd})
Vc vctrl 0 0.6
Vmb mb 0 {vdd25}
Vt0 tail0 0 {vdd25}
Vt1 tail1 0 {vdd25}
Vt2 tail2 0 {vdd25}

* Bias block with its other users' input diodes
X1 vdd vdd25 0 en icp ivco icml iout vpreset 0 0 bias
* Seed the bandgap output at its own level, because at slow, with the tail mirror loading ibias_vco, the
* operating point from zero turned on the netlist's element order alone
.nodeset v(x1.vbg)=0.9
Vpump vpump 0 {vdd}
XB1 icp icp vpump vpump sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMC1 icml icml 0 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XMO iout iout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Oscillator core and bank at band 8, tanks held
Vh1p vdd25 t1p 0
Vh1n vdd25 t1n 0
Vh2p vdd25 t2p 0
Vh2n vdd25 t2n 0
Vb3 b3 0 {vdd25}
X2 t1p t1n t2p t2n vctrl ivco tail0 tail1 tail2 mb tail_a tail_b tail vdd25 0 vco_core
X3 t1p t1n t2p t2n 0 0 0 b3 0 mb tail_a tail_b tail vdd25 0 vco_bank

.control
set num_threads=1
op
let settled = 1e3*(i(Vh1p)+i(Vh1n)+i(Vh2p)+i(Vh2n))
set settled_ma = $&settled
tran $&ceiling $&tstop 0 $&ceiling
let tail_ma = 1e3*(i(Vh1p)+i(Vh1n)+i(Vh2p)+i(Vh2n))
let settled_ma = 0*tail_ma + $settled_ma
wrdata bias_tail_start.txt tail_ma settled_ma v(x1.pgf) v(x1.tsw)
.endc
.end
