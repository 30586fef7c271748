* Detector's hold and phase-error latches from a set and a clear start, in integer lock
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_latch_guide.inc there: a step guide through
* every reference edge and the pulses after it. Without the guide, drop its .include and set tmax to 10p.
* Two copies of detector, pump and filter share the reference and divider sources, one with the hold and the flag
* latches clear (xclr) and one with both set (xset). Neither latch reads the other, so the mixed states need no copy
* of their own. The .ic on both nodes of each latch is the stimulus, since the detector itself starts with no seed.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vlock=0.6 tfirst=2n tmax=100p tstop=20n
.csparam tmax={tmax} tstop={tstop}

* supplies
vdd vdd 0 {vdd}
vpr vpre 0 0.6

* reference and divider in lock at 125 MHz, 50 ps edges, the first rising edge at tfirst
vrs refs 0 pulse({vdd} 0 {tfirst-25p} 50p 50p {4n-50p} 8n)
vds divs 0 pulse({vdd} 0 {tfirst-25p} 50p 50p {4n-50p} 8n)

* step guide
.include pfdcp_latch_guide.inc

* One copy: kit inverters on the sources, detector, pump at code 20 with the DAC off, filter and the varactor
* stand-in for C3, loaded as in the lock runs
.subckt latchstart refs divs vdd vpre
xir ref refs vdd 0 sg13g2_inv_2
xid div divs vdd 0 sg13g2_inv_2
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vdd 0 cp
iref ib 0 50u
xlf out vctrl 0 lf
c3 vctrl 0 2p
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ends latchstart

* start states, the filters at vlock
xclr refs divs vdd vpre latchstart
.ic v(xclr.out)={vlock} v(xclr.vctrl)={vlock} v(xclr.xlf.zero)={vlock}
.ic v(xclr.xpfd.hold)=0 v(xclr.xpfd.holdq)={vdd} v(xclr.xpfd.perrq)=0 v(xclr.xpfd.perrqb)={vdd}
xset refs divs vdd vpre latchstart
.ic v(xset.out)={vlock} v(xset.vctrl)={vlock} v(xset.xlf.zero)={vlock}
.ic v(xset.xpfd.hold)={vdd} v(xset.xpfd.holdq)=0 v(xset.xpfd.perrq)={vdd} v(xset.xpfd.perrqb)=0

.control
set num_threads=1
option method=trap
* Skip the direct Newton try, which fails on the detector and pump, and go straight to gmin stepping
option noopiter
tran 10p $&tstop 0 $&tmax
wrdata pfdcp_latch.dat v(xclr.ref) v(xclr.xpfd.hold) v(xclr.xpfd.perrq) v(xset.xpfd.hold) v(xset.xpfd.perrq)
.endc
.end
