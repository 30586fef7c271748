* Detector and pump, open-loop charge at one phase
* Run in a folder made by tools/dev_env.sh.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vout=0.6 theta=0

* supplies and bias
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 50u

* reference and divider, 50 ps edges through kit inverters
vrs refs 0 pulse({vdd} 0 {8n-25p} 50p 50p {4n-50p} 8n)
xir ref refs vdd 0 sg13g2_inv_2
vds divs 0 pulse({vdd} 0 {8n-25p+theta} 50p 50p {4n-50p} 8n)
xid div divs vdd 0 sg13g2_inv_2

* detector, pump at code 20 with out held
xpfd ref div up upb dn dnb qwin early perr vdd 0 pfd
xcp up upb dn dnb qwin out 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib vdd 0 cp
vm vo out 0
vo vo 0 {vout}
xel earlyload early vdd 0 sg13g2_buf_1
xpl perrload perr vdd 0 sg13g2_buf_1

* Start the detector's hold and flag latches clear, as in lock. The operating point otherwise settles the hold
* half-way, and it falls set and takes the first reference edge (pfdcp_latch.cir starts both set).
.ic v(xpfd.hold)=0 v(xpfd.perrq)=0

.control
set num_threads=1
tran 10p 32n 0 20p
meas tran charge integ i(vm) from=23n to=31n
meas tran dummy_min min v(xcp.dmy) from=23n to=31n
meas tran dummy_max max v(xcp.dmy) from=23n to=31n
.endc
.end
