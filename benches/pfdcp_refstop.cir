* Detector, pump and filter in integer lock, then the reference stops
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_refstop_guide.inc there: a step guide
* through every reference edge up to the stop, and through the divider edge and dn pulse at the first missing
* reference edge. The reference source holds its level from tcut on, so the rising edge after tcut never comes.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
* kvco is the high mode's gain near 3.40 GHz, as the pump bench measures it at each corner; pumpcode is the code
* that the logic's trim gives at N = 27.2 with its reset bases
.param vlock=0.6 fref=125e6 ndiv=27 kvco=132e6 sharp=56 phase0=0 pumpcode=25 tcut=30.4n
.param tmax=100p tstop=236n
.csparam tmax={tmax} tstop={tstop}
.param code0v={vdd*(pumpcode-2*floor(pumpcode/2))}
.param code1v={vdd*(floor(pumpcode/2)-2*floor(pumpcode/4))}
.param code2v={vdd*(floor(pumpcode/4)-2*floor(pumpcode/8))}
.param code3v={vdd*(floor(pumpcode/8)-2*floor(pumpcode/16))}
.param code4v={vdd*floor(pumpcode/16)}

* supplies, bias and pump code
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u
vc0 pc0 0 {code0v}
vc1 pc1 0 {code1v}
vc2 pc2 0 {code2v}
vc3 pc3 0 {code3v}
vc4 pc4 0 {code4v}

* reference, 50 ps edges, through a kit inverter, held high (ref low) from tcut
brs refs 0 v=(time < {tcut}) ? {vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time-0.25)))) : {vdd}
xir ref refs vdd 0 sg13g2_inv_2

* bench stand-in for the oscillator and divider: phase deviation in cycles
cph ph 0 1n
bph 0 ph i=1n*{kvco}*(v(vctrl)-{vlock})
bds divs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time+v(ph)/{ndiv}-0.25))))
xid div divs vdd 0 sg13g2_inv_2

* step guide
.include pfdcp_refstop_guide.inc

* blocks, real filter, varactor stand-in for C3
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vdd 0 cp
xlf out vctrl 0 lf
c3 vctrl 0 2p
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ic v(ph)={phase0} v(out)={vlock} v(vctrl)={vlock} v(xlf.zero)={vlock}

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

.control
set num_threads=1
option method=trap
tran 20p $&tstop 0 $&tmax
wrdata pfdcp_refstop.dat v(ref) v(div) v(up) v(dn) v(vctrl) v(perr) v(out)
.endc
.end
