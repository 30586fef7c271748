* Loop filter, small-signal impedance
* Run in a folder made by tools/dev_env.sh.
.include header.spice
.include cells.spice

* 1 A into the pump node, so node voltages read as impedances
Iin 0 in dc 0 ac 1
Rdc in 0 1e12
XLF in vctrl 0 lf

* Varactor load, a plain capacitor of known value that the driver takes off C3 again
.param cload=2p
Cload vctrl 0 {cload}

.control
set num_threads=1
ac dec 5 100k 30meg
let z1r = real(v(in))
let z1i = imag(v(in))
let z2r = real(v(xlf.zero))
let z2i = imag(v(xlf.zero))
let z3r = real(v(vctrl))
let z3i = imag(v(vctrl))
wrdata lf_ac.txt z1r z1i z2r z2i z3r z3i
.endc
.end
