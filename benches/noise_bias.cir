* Bias output noise currents into the pump and oscillator inputs
.include header.spice
.include cells.spice

* Each output feeds a copy of its user's input diode through a 100 ohm sense resistor that adds no noise, so
* the output noise current is 1/100 of the noise voltage across it.
Vdd vdd 0 {vdd} ac 1
Vdd25 vdd25 0 {vdd25}
X1 vdd vdd25 0 vdd icp ivco icml iout vpreset 0 0 bias

* pump input diode
Vpump vpump 0 {vdd}
Rcp icp dcp 100 noisy=0
XB1 dcp dcp vpump vpump sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* oscillator input diode
Rvco ivco dvco 100 noisy=0
XMR dvco dvco 0 0 sg13_hv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=16.8u pd=16.8u

* divider and buffer inputs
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
noise v(icp,dcp) vdd dec 10 1k 1g
setplot previous
wrdata noise_bias_cp.txt onoise_spectrum
noise v(ivco,dvco) vdd dec 10 1k 1g
setplot previous
wrdata noise_bias_vco.txt onoise_spectrum
.endc
.end
