* Bias start-up from a slow supply ramp
.include header.spice
.include cells.spice
.option method=trap
.param ramp=100u

* both supplies from zero, en tied high
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vdd25 vdd25 0 PWL(0 0 {ramp} {vdd25})
X1 vdd vdd25 0 vdd icp ivco icml iout vpreset 0 0 bias

* users' input diodes, each behind an ammeter
Vpump vpump 0 PWL(0 0 {ramp} {vdd})
Vcp dcp icp 0
XB1 dcp dcp vpump vpump sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Vvco ivco dvco 0
XMR dvco dvco 0 0 sg13_hv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=16.8u pd=16.8u
Vcml icml dcml 0
XMC1 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC6 dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vout iout dout 0
XMO dout dout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
tran 20n 120u 0 20n
meas tran vbg_end find v(x1.vbg) at=119u
meas tran vdd_at_start find v(vdd) when v(x1.vbg)=0.4 rise=1
meas tran st_max max v(x1.st)
* sg13_lv drains below the 2.5 V cascodes
meas tran ref_mid_max max v(x1.xref1.mid)
meas tran icml_end find i(Vcml) at=119u
meas tran ivco_end find i(Vvco) at=119u
wrdata bias_ramp.txt v(vdd) v(x1.vbg) v(x1.st) v(x1.vg)
.endc
.end
