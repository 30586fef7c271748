* Detector, pump and filter pulling in through the modulator's divider lag, low mode
* Run in a folder made by tools/dev_env.sh. The pump bench writes pfdcp_modulated_lag.inc there: the divider's lag
* in oscillator cycles, a MASH 1-1-1 sequence that changes a quarter period before each rising reference edge.
* The filter starts at vstart, above the lock point at vlock, so the loop pulls in through the pulse train.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vlock=0.6 vstart=0.62 fref=125e6 ndiv=20.0713 kvco=132e6 sharp=56 tstop=385n tmax=100p
.param pumpcode=25
.param code0v={vdd*(pumpcode-2*floor(pumpcode/2))}
.param code1v={vdd*(floor(pumpcode/2)-2*floor(pumpcode/4))}
.param code2v={vdd*(floor(pumpcode/4)-2*floor(pumpcode/8))}
.param code3v={vdd*(floor(pumpcode/8)-2*floor(pumpcode/16))}
.param code4v={vdd*floor(pumpcode/16)}
.csparam tstop={tstop} tmax={tmax}

* supplies and bias
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u
vc0 pc0 0 {code0v}
vc1 pc1 0 {code1v}
vc2 pc2 0 {code2v}
vc3 pc3 0 {code3v}
vc4 pc4 0 {code4v}

* reference, 50 ps edges, through a kit inverter
brs refs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time-0.25))))
xir ref refs vdd 0 sg13g2_inv_2

* bench stand-in for the oscillator and divider: phase deviation in cycles, less the modulator's lag
.include pfdcp_modulated_lag.inc
cph ph 0 1n
bph 0 ph i=1n*{kvco}*(v(vctrl)-{vlock})
bds divs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time+(v(ph)-v(lag))/{ndiv}-0.25))))
xid div divs vdd 0 sg13g2_inv_2

* blocks, pump at the low mode's trimmed code with the DAC off, varactor stand-in for C3
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vddp 0 cp
xlf out vctrl 0 lf
c3 vctrl 0 2.26p
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ic v(ph)=0 v(out)={vstart} v(vctrl)={vstart} v(xlf.zero)={vstart}

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

.control
set num_threads=1
option method=trap
tran 20p $&tstop 0 $&tmax
wrdata pfdcp_modulated.dat v(ref) v(div) v(out) v(xcp.dmy) v(xcp.vbd) v(lag)
.endc
.end
