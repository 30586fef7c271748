Divider cell 1 chirp testbench
* Run in a folder made by tools/dev_env.sh. The blocks bench writes div_cell1_check.inc (Vce and lv terminal
* lines); for a run by hand an empty file will do.
.include header.spice
.include cells.spice

* Chirp start and stop frequency, chirp time, step ceiling
.param fstart=2e9 fstop=14e9 tchirp=5e-9 tstep=1.42857e-12 listonly=0
.param slope={(fstop-fstart)/tchirp}
.csparam tstep={tstep}
.csparam tchirp={tchirp}
.csparam listonly={listonly}

* Supplies and CML levels from zero with a 0.3 ns ramp, since the cells have no operating point that ngspice finds
Vdd25 vdd25 0 pwl(0 0 0.3n {vdd25})
Vcm cm 0 pwl(0 0 0.3n {vdd25-0.15})
Vhi hi 0 pwl(0 0 0.3n {vdd25})
Vlo lo 0 pwl(0 0 0.3n {vdd25-0.3})
Vbias vb 0 pwl(0 0 0.3n {vdd25})
Ib1 vb ib1 100u
Ib2 vb ib2 100u

* Chirp at CML level from a 50 Ohm source a side
Bi ip0 cm V=0.15*sin(2*3.141592653589793*({fstart}*time+0.5*{slope}*time*time))
Ei in0 cm cm ip0 1
R1 ip0 inp 50
R2 in0 inn 50

* Cell 1 in divide-by-3, loaded by cell 2
X1 inp inn o1p o1n hi lo m1p m1n hi lo ib1 vdd25 0 div_cml23
X2 o1p o1n o2p o2n hi lo m2p m2n lo hi ib2 vdd25 0 div_cml23

.control
set num_threads=1
if listonly > 0.5
  listing e > div_cell1_list.txt
  quit
end
tran $&tstep $&tchirp 0 $&tstep uic
wrdata div_cell1.dat v(inp)-v(inn) v(o1p)-v(o1n)
.endc

.include div_cell1_check.inc
.end
