* Detector, pump and filter in integer lock around a behavioural oscillator
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_lock_guide.inc there: a step guide through
* every reference edge and the pulses after it. Without the guide, drop its .include and set tmax to 10p, which is
* several times slower.
* phase0 is the oscillator's phase deviation in cycles at the start, which puts the divider edge at the pump's
* zero-charge phase, so the run starts settled with the filter at vlock.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
* kvco is the high mode's gain near 3.40 GHz, as the pump bench measures it at each corner
.param vlock=0.6 fref=125e6 ndiv=27 kvco=132e6 sharp=56 phase0=0
.param tmax=100p tstop=76n
.csparam tmax={tmax} tstop={tstop}

* supplies, the pump's own for its power
vdd vdd 0 {vdd}
vpr vpre 0 0.6
vddp vddp 0 {vdd}

* reference, 50 ps edges, through a kit inverter
brs refs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time-0.25))))
xir ref refs vdd 0 sg13g2_inv_2

* bench stand-in for the oscillator and divider: phase deviation in cycles
cph ph 0 1n
bph 0 ph i=1n*{kvco}*(v(vctrl)-{vlock})
bds divs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time+v(ph)/{ndiv}-0.25))))
xid div divs vdd 0 sg13g2_inv_2

* blocks, pump at code 20 (the filter's 2.0 mA) with the DAC off, varactor stand-in for C3
c3 vctrl 0 2p
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vddp 0 cp
iref ib 0 50u
xlf out vctrl 0 lf
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ic v(ph)={phase0} v(out)={vlock} v(vctrl)={vlock} v(xlf.zero)={vlock}

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

* step guide
.include pfdcp_lock_guide.inc

.control
set num_threads=1
* Skip the direct Newton try, which fails on the detector and pump, and go straight to gmin stepping
option noopiter
tran 20p $&tstop 0 $&tmax
wrdata pfdcp_lock.dat v(ref) v(div) v(vctrl) i(vddp) v(perr)
.endc
.end
