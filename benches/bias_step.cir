* Bias supply step
.include header.spice
.include cells.spice
.option method=trap

* 50 mV steps on vdd, then on vdd25, with 1 ns edges
Vdd vdd 0 PWL(0 {vdd} 5u {vdd} 5.001u {vdd+0.05} 10u {vdd+0.05} 10.001u {vdd})
Vdd25 vdd25 0 PWL(0 {vdd25} 15u {vdd25} 15.001u {vdd25+0.05})
X1 vdd vdd25 0 vdd icp ivco icml iout vpreset 0 0 bias

* users' input diodes, each behind an ammeter
Vcp dcp icp 0
XB1 dcp dcp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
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
tran 1n 20u 0 1n
let icp_ua = 1e6*i(Vcp)
let ivco_ua = 1e6*i(Vvco)
let icml_ua = 1e6*i(Vcml)
let iout_ua = 1e6*i(Vout)
meas tran vbg_max max v(x1.vbg) from=5u to=15u
meas tran vbg_min min v(x1.vbg) from=5u to=15u
meas tran vbg_before find v(x1.vbg) at=4.9u
meas tran vbg_high find v(x1.vbg) at=9.9u
meas tran icml_before find icml_ua at=14.9u
meas tran icml_after find icml_ua at=19.9u
wrdata bias_step.txt v(x1.vbg) icp_ua ivco_ua icml_ua iout_ua
.endc
.end
