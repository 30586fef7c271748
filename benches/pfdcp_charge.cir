* Detector and pump into the filter, charge against phase
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_charge_cases.inc there: the
* divider source with one phase case a reference cycle, and a step guide through each case's edges.
* The pump node is free, so each pulse moves it as in the loop, and the filter starts settled at vlock.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vlock=0.6 tmax=100p tstop=144n
.csparam tmax={tmax} tstop={tstop}

* supplies and bias
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u

* reference at 62.5 MHz, 50 ps edges, through a kit inverter
* The long period lets the pump node return to within about 40 mV of vctrl before the next case.
vrs refs 0 pulse({vdd} 0 {16n-25p} 50p 50p {8n-50p} 16n)
xir ref refs vdd 0 sg13g2_inv_2

* divider and step guide
.include pfdcp_charge_cases.inc
xid div divs vdd 0 sg13g2_inv_2

* detector, pump at code 20 (the filter's 2.0 mA), filter, varactor stand-in for C3
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vdd 0 cp
vm out lfin 0
xlf lfin vctrl 0 lf
c3 vctrl 0 2.26p
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ic v(out)={vlock} v(lfin)={vlock} v(vctrl)={vlock} v(xlf.zero)={vlock}

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

.control
set num_threads=1
option method=trap
* Skip the direct Newton try, which fails on the detector and pump, and go straight to gmin stepping
option noopiter
tran 10p $&tstop 0 $&tmax
wrdata pfdcp_charge.dat v(ref) v(div) v(up) v(dn) v(qwin) v(early) i(vm) v(out)
.endc
.end
