* Divider state for the loop's transistor run
* The divider has no operating point: with the tank at rest its clock inputs are balanced and the CML stages
* oscillate on their own. This run clocks it and then leaves the clock balanced, and its last point gives a state
* for every divider node, which the loop's operating point then holds.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/divider.sp

.param fclock=3.4e9

* Supplies ramped from zero, as the divider bench starts
Vvdd25 vdd25 0 pwl(0 0 0.5n {vdd25})
Vvdd vdd 0 pwl(0 0 0.5n {vdd})
Ib vdd25 ib 600u

* Tank drive for 6 ns, then balanced as in the loop at rest
Vcm cm 0 1.8
Bclock ip0 cm v = 0.5 * sin(2 * pi * {fclock} * time) * (time < 6n ? 1 : 0)
Eclock in0 cm cm ip0 1
R1 ip0 inp 100
R2 in0 inn 100
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Xdiv inp inn p0 p1 p2 p3 out ib vdd25 vdd 0 divider
Cout out 0 10f

.control
set num_threads=1
option method=trap
tran 5p 10n 9.95n 5p uic
set filetype=ascii
write loop_divider_state.raw
.endc
.end
