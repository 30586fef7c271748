* Divider edge noise at the CML to CMOS converter
.include header.spice
.include cells.spice

* inp and inn carry the second CML cell's output, a sine of amplitude a a side at fin, whose top is vdd25 as the
* cell's 1.5 kOhm loads give it. The DC sweep finds where out crosses vdd/2 with inn at vcm, the noise run is
* made at that point, and the transient checks that the output switches.
.param fin=850e6 a=0.15
.param vcm={vdd25-a}
.csparam fin={fin}
.csparam vcm={vcm}
.csparam tstep={1/(400*fin)}
.csparam tend={6/fin}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Ib vdd25 ibias 100u
Vinp inp 0 dc {vcm} sin({vcm} {a} {fin}) ac 1
Vinn inn 0 dc {vcm} sin({vcm} {-a} {fin})
XC inp inn out ibias vdd25 vdd 0 cml2cmos
* next stage clock load, as the first CMOS cell's flops give it
Cload out 0 10f

.control
set num_threads=1
option method=trap

* Find the switching point with a 0.1 mV sweep, and run the noise there
let vlow = vcm - 0.15
let vhigh = vcm + 0.15
dc vinp $&vlow $&vhigh 0.1m
meas dc vswitch when v(out)=$&half cross=1
alter vinp dc = $&vswitch
noise v(out) vinp dec 20 1meg 100g
setplot previous
wrdata noise_div.txt onoise_spectrum inoise_spectrum

* Output edges from the sine
alter vinp dc = $&vcm
tran $&tstep $&tend 0 $&tstep
wrdata noise_div_tran.txt v(out)
.endc
.end
