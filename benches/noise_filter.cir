* Loop filter noise at vctrl
.include header.spice
.include cells.spice

* The pump node is left to the filter, as the pump's output resistance is far above R2 and R3. The varactors
* are a plain capacitor cload, which adds no noise.
.param cload=2p
Iin 0 in dc 0 ac 1
Rdc in 0 1e12 noisy=0
XLF in vctrl 0 lf
Cload vctrl 0 {cload}

.control
set num_threads=1
noise v(vctrl) iin dec 10 1k 1g
setplot previous
wrdata noise_filter.txt onoise_spectrum
.endc
.end
