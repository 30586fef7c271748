* Bias operating point
.include header.spice
.include cells.spice

* supplies, en tied high
Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}
X1 vdd vdd25 0 vdd icp ivco icml iout vpreset 0 0 bias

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
op
let icp_ua = 1e6*i(Vcp)
let ivco_ua = 1e6*i(Vvco)
let icml_ua = 1e6*i(Vcml)
let iout_ua = 1e6*i(Vout)
let offset_mv = 1e3*(v(x1.a)-v(x1.b))
let power_mw = -1e3*(vdd*i(Vdd)+vdd25*(i(Vdd25)+i(Vvco)+i(Vcml)+i(Vout)))
print v(x1.vbg) v(vpreset) icp_ua ivco_ua icml_ua iout_ua offset_mv power_mw
print v(dcp) v(dvco) v(dcml) v(dout)
.endc
.end
