lvl_up switching testbench
* Run in a folder prepared by tools/dev_env.sh, which holds header.spice and cells.spice. The blocks bench writes
* div_lvl_up_check.inc (lv terminal lines); for a run by hand an empty file will do.
.include header.spice
.include cells.spice

.param listonly=0
.csparam listonly={listonly}

Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}

* Drive in from a 1 kOhm source with 50 ps edges
Vin src 0 pulse(0 {vdd} 2n 50p 50p 5n 10n)
Rs src in 1k
X1 in out outb vdd vdd25 0 lvl_up
* Load each side with a switch gate
CL1 out 0 10f
CL2 outb 0 10f

.meas tran t_rise trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd25/2' rise=1
.meas tran t_fall trig v(in) val='vdd/2' fall=1 targ v(out) val='vdd25/2' fall=1
.meas tran out_high find v(out) at=6.5n
.meas tran out_low find v(out) at=11.5n
.meas tran outb_low find v(outb) at=6.5n
.meas tran outb_high find v(outb) at=11.5n
.meas tran i_static avg i(vdd25) from=5n to=6.5n

.control
set num_threads=1
if listonly > 0.5
  listing e > div_lvl_up_list.txt
  quit
end
tran 5p 14n
.endc

.include div_lvl_up_check.inc
.end
