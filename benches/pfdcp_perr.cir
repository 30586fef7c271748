* Detector alone, phase-error threshold against lag and lead
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_perr_cases.inc there: the divider source
* with one phase case a reference cycle, each high for 0.6 ns so that a case can follow a wide one closely, and a
* step guide through every edge. In a sweep, run in order of width, the first case that raises perr gives the
* threshold.
* The pump is left out because it costs about three times the detector's simulation time. Each driver output sees
* the pump's load instead: its pass gate's junctions, then about 40 ohm into the switch gates.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param period=4n tmax=100p tstop=28n
.csparam tmax={tmax} tstop={tstop}

* supply
vdd vdd 0 {vdd}

* reference, 50 ps edges, through a kit inverter
* The sweeps run at 4 ns, which keeps them cheap, and their widest pulse still ends well inside its cycle.
vrs refs 0 pulse({vdd} 0 {period-25p} 50p 50p {period/2-50p} {period})
xir ref refs vdd 0 sg13g2_inv_2

* divider and step guide
.include pfdcp_perr_cases.inc
xid div divs vdd 0 sg13g2_inv_2

* detector, pump's load on each driver, perr into a logic input
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
cju up 0 50f
rsu up upg 40
csu upg 0 250f
cjub upb 0 50f
rsub upb upbg 40
csub upbg 0 250f
cjd dn 0 50f
rsd dn dng 40
csd dng 0 250f
cjdb dnb 0 50f
rsdb dnb dnbg 40
csdb dnbg 0 250f
* the pump's two window gates
cqw qwin 0 12f
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

.control
set num_threads=1
option method=trap
* Skip the direct Newton try, which fails on the detector and pump, and go straight to gmin stepping
option noopiter
tran 10p $&tstop 0 $&tmax
wrdata pfdcp_perr.dat v(ref) v(div) v(up) v(dn) v(perr)
.endc
.end
