Feedback divider ratio testbench
* Run in a folder made by tools/dev_env.sh. The blocks bench writes the P sequence div_pseq.txt (d_state format,
* one state per out edge), div_ratio_save.inc (save lines of the HBT and lv nodes) and div_ratio_check.inc (Vce
* and lv terminal lines), and sizes tstop to the sequence. For a run by hand, empty .inc files will do.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/divider.sp

* Input frequency, step ceiling, stop time, P lag in input cycles
.param fin=3.83e9 tstep=5.22193e-12 tstop=116.3e-9 lag=12 listonly=0
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam listonly={listonly}

* Supplies from zero, ibias from its own source so the divider power excludes it
Vdd25 vdd25 0 pwl(0 0 0.5n {vdd25})
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vbias vb 0 pwl(0 0 0.5n {vdd25})
Ib vb ib 600u

* Tank drive, 1 V amplitude through 100 Ohm a side
Vcm cm 0 1.8
Vi ip0 cm sin(0 1 {fin} 0.6n)
Ei in0 cm cm ip0 1
R1 ip0 inp 100
R2 in0 inn 100

* P sequence, one step per out edge from 4 ns, late by the lag
Vz zero 0 0
Ven enable 0 pwl(0 0 3.95n 0 4n {vdd})
abr [out zero enable] [dout dzero denable] div_adc
aclk [dout denable] dclock div_and
.model div_and d_and(rise_delay=1p fall_delay=1p)
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [dzero] dclock dzero [q3 q2 q1 q0] div_seq
.model div_seq d_state(clk_delay={lag/fin} reset_delay=1p state_file="div_pseq.txt" reset_state=0)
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

.include div_ratio_save.inc

.control
set num_threads=1
if listonly > 0.5
  listing e > div_ratio_list.txt
  quit
end
save inp inn out p0 p1 p2 p3 xd.o1p xd.o1n xd.o2p xd.o2n xd.ck3 xd.ck4 xd.mo4 vdd25#branch vdd#branch
tran $&tstep $&tstop 0 $&tstep uic
wrdata div_ratio.dat v(inp)-v(inn) v(out) v(p0) v(p1) v(p2) v(p3) v(xd.o1p)-v(xd.o1n) v(xd.o2p)-v(xd.o2n) v(xd.ck3) v(xd.ck4) v(xd.mo4) i(vdd25) i(vdd)
.endc

.include div_ratio_check.inc
.end
