* Feedback divider at one fixed modulus
* Run in a folder made by tools/dev_env.sh.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/divider.sp

* Input frequency, drive amplitude a side, modulus (16 to 31) and whole output periods after the start-up
.param fin=3.4e9 amp=1.0 modulus=27 periods=4
.param code={modulus-16}

* Out edges before 4 ns are start-up glitches. The run adds one output period for the phase of the first
* edge after that, and 1 ns for the divider delay.
.csparam tstep={1/(50*fin)}
.csparam tstop={4n+(periods+1)*modulus/fin+1n}

* Supplies from zero, ibias from its own source
Vdd25 vdd25 0 pwl(0 0 0.5n {vdd25})
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vbias vb 0 pwl(0 0 0.5n {vdd25})
Ib vb ib 600u

* Tank drive through 100 Ohm a side
Vcm cm 0 1.8
Vi ip0 cm sin(0 {amp} {fin} 0.6n)
Ei in0 cm cm ip0 1
R1 ip0 inp 100
R2 in0 inn 100

* Modulus bits, held
Vp0 p0 0 pwl(0 0 0.5n {vdd*(code-2*floor(code/2))})
Vp1 p1 0 pwl(0 0 0.5n {vdd*(floor(code/2)-2*floor(code/4))})
Vp2 p2 0 pwl(0 0 0.5n {vdd*(floor(code/4)-2*floor(code/8))})
Vp3 p3 0 pwl(0 0 0.5n {vdd*floor(code/8)})

XD inp inn p0 p1 p2 p3 out ib vdd25 vdd 0 divider

* Next stage and estimated wire load
XL lq out vdd 0 sg13g2_inv_2
CW out 0 10f

.control
set num_threads=1
option method=trap
save inp inn out p0 p1 p2 p3 xd.o1p xd.o1n xd.o2p xd.o2n xd.ck3 xd.ck4 xd.mo4
tran $&tstep $&tstop 0 $&tstep uic
wrdata loop_divider.dat v(inp)-v(inn) v(out) v(xd.o1p)-v(xd.o1n) v(xd.o2p)-v(xd.o2n) v(xd.ck3) v(xd.ck4) v(xd.mo4)
.endc
.end
