* Bias enable and disable
.include header.spice
.include cells.spice
.option method=trap

* supplies up, en high from 5 us to 15 us
Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Ven en 0 PWL(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
X1 vdd vdd25 0 en icp ivco icml iout vpreset 0 0 bias

* users' input diodes, each behind an ammeter
Vpump vpump 0 {vdd}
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
tran 2n 20u 0 2n
let icp_ua = 1e6*i(Vcp)
let ivco_ua = 1e6*i(Vvco)
let icml_ua = 1e6*i(Vcml)
let iout_ua = 1e6*i(Vout)
let supply_ua = -1e6*(i(Vdd)+i(Vdd25)+i(Vvco)+i(Vcml)+i(Vout))
* Average the currents, because trap rings point to point on source currents after the en edges.
meas tran off_supply avg supply_ua from=4u to=5u
meas tran off_icp avg icp_ua from=4u to=5u
meas tran off_ivco avg ivco_ua from=4u to=5u
meas tran off_icml avg icml_ua from=4u to=5u
meas tran off_iout avg iout_ua from=4u to=5u
meas tran off_vbg find v(x1.vbg) at=4.5u
meas tran on_vbg find v(x1.vbg) at=14.5u
meas tran on_start when v(x1.vbg)=0.792 rise=1
meas tran down_supply avg supply_ua from=19u to=20u
meas tran down_icp avg icp_ua from=19u to=20u
meas tran down_ivco avg ivco_ua from=19u to=20u
meas tran down_icml avg icml_ua from=19u to=20u
meas tran down_iout avg iout_ua from=19u to=20u
wrdata bias_enable.txt v(x1.vbg) icp_ua ivco_ua icml_ua iout_ua supply_ua
.endc
.end
