* Detector, pump and filter in integer lock around a behavioural oscillator
* Run in a folder made by tools/dev_env.sh.
* The bench program places time points through every edge window instead of the fine step
* ceiling used here, which makes this deck several times slower.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
* kvco is the high mode's gain near 3.40 GHz at tt, as bench_pump measures it at each corner
.param vlock=0.6 fref=125e6 ndiv=27 kvco=132e6 sharp=56 phase0=0

* supplies and bias
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u

* reference, 50 ps edges, through a kit inverter
brs refs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time-0.25))))
xir ref refs vdd 0 sg13g2_inv_2

* bench stand-in for the oscillator and divider: phase deviation in cycles
cph ph 0 1n
bph 0 ph i=1n*{kvco}*(v(vctrl)-{vlock})
bds divs 0 v={vdd}/2*(1-tanh({sharp}*sin(2*pi*({fref}*time+v(ph)/{ndiv}-0.25))))
xid div divs vdd 0 sg13g2_inv_2

* blocks, pump at code 20 (the filter's 2.0 mA), varactor stand-in for C3
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vdd 0 cp
xlf out vctrl 0 lf
c3 vctrl 0 2p
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1
.ic v(ph)={phase0} v(out)={vlock} v(vctrl)={vlock} v(xlf.zero)={vlock}

.control
set num_threads=1
tran 10p 204n 0 10p
wrdata pfdcp_lock.dat v(ref) v(div) v(vctrl) v(out)
.endc
.end
