Feedback divider counting from the tank at one swing
* Run in a folder made by tools/dev_env.sh. The blocks bench writes the P sequence div_swing_pseq.txt (d_state
* format, one state per out edge) and sizes tstop to it.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/divider.sp

* Input frequency, tank differential peak-to-peak swing, tank resistance (differential), P lag in input cycles,
* step ceiling and stop time
.param fin=3.48e9 swing=0.8 rtank=53.5 lag=12 tmax=10e-12 tstop=34e-9
.csparam tmax={tmax}
.csparam tstop={tstop}

* Supplies from zero, ibias from its own source
Vdd25 vdd25 0 pwl(0 0 0.5n {vdd25})
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vbias vb 0 pwl(0 0 0.5n {vdd25})
Ib vb ib 600u

* Tank at the centre-tap level, half its resistance a side
Vcm cm 0 pwl(0 0 0.5n {vdd25})
Vi ip0 cm sin(0 {swing/4} {fin} 0.6n)
Ei in0 cm cm ip0 1
R1 ip0 inp {rtank/2}
R2 in0 inn {rtank/2}

* P sequence, one step per out edge from 4 ns, late by the lag
Vz zero 0 0
Ven enable 0 pwl(0 0 3.95n 0 4n {vdd})
abr [out zero enable] [dout dzero denable] div_adc
aclk [dout denable] dclock div_and
.model div_and d_and(rise_delay=1p fall_delay=1p)
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [dzero] dclock dzero [q3 q2 q1 q0] div_seq
.model div_seq d_state(clk_delay={lag/fin} reset_delay=1p state_file="div_swing_pseq.txt" reset_state=0)
adac [q3 q2 q1 q0] [s3 s2 s1 s0] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
RP0 s0 p0 1k
RP1 s1 p1 1k
RP2 s2 p2 1k
RP3 s3 p3 1k

XD inp inn p0 p1 p2 p3 out ib vdd25 vdd 0 divider

* Next stage, a gate input and its estimated wire load
XL lq out vdd 0 sg13g2_inv_2
CW out 0 10f

.control
set num_threads=1
option method=trap
save inp inn out p0 p1 p2 p3 xd.o1p xd.o1n xd.o2p xd.o2n xd.ck3 xd.ck4 xd.mo4
tran $&tmax $&tstop 0 $&tmax uic
wrdata div_swing.dat v(inp)-v(inn) v(out) v(p0) v(p1) v(p2) v(p3) v(xd.o1p)-v(xd.o1n) v(xd.o2p)-v(xd.o2n) v(xd.ck3) v(xd.ck4) v(xd.mo4)
.endc
.end
