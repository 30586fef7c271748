* Detector and pump into the filter, cancellation DAC charge against code
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_dac_codes.inc there: the DAC
* code sources, one code a reference cycle, each changed halfway between windows, and a step guide
* through every edge. Reference and divider edges coincide, so each cycle's charge is the pump's
* charge at zero phase plus the DAC's.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vlock=0.6 tmax=100p tstop=112n
.csparam tmax={tmax} tstop={tstop}

* supplies and bias
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u

* reference and divider at 62.5 MHz, 50 ps edges, through kit inverters
vrs refs 0 pulse({vdd} 0 {16n-25p} 50p 50p {8n-50p} 16n)
xir ref refs vdd 0 sg13g2_inv_2
xid div refs vdd 0 sg13g2_inv_2

* DAC codes and step guide
.include pfdcp_dac_codes.inc

* detector, pump at code 20, filter, varactor stand-in for C3
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd s0 s1 s2 s3 s4 s5 k0 k1 k2 k3 k4 k5 0 vpre ib vdd 0 cp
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
wrdata pfdcp_dac.dat v(ref) v(qwin) i(vm) v(s2) v(s4) v(s5) v(k2) v(k4) v(k5)
.endc
.end
