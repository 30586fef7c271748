* Pump and filter under preset and across its release
* Run in a folder made by tools/dev_env.sh.
* Add a nodeset of dmy (0, 0.6 or 1.2 V) and drop the method option to check that every start
* finds the same point, with dmy and vctrl at vpreset. Set vpre to 0.3, 0.6 or 0.9 V.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.param vpre=0.6

* supplies and bias, pump at code 20 with the detector idle
vdd vdd 0 {vdd}
vpre vpreset 0 {vpre}
ib ibias_cp 0 50u
* preset falls at 50 ns
vps preset 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xcp 0 vdd 0 vdd 0 cpout 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 preset vpreset ibias_cp vdd 0 cp
xlf cpout vctrl 0 lf
* varactor stand-in for C3
cv vctrl 0 2.26p

.control
set num_threads=1
option method=trap

* operating point under preset
op
print v(vctrl) v(xcp.dmy) v(xcp.bin) v(xcp.vgp) v(xcp.vbd) v(xcp.rm)

* release at 50 ns, step over the 100 ns after it
tran 20p 250n
let vrel = -1
let vhigh = -1
let vlow = -1
let vend = -1
let vbn_span = -1
let vgp_span = -1
meas tran vrel find v(vctrl) at=50n
meas tran vhigh max v(vctrl) from=50n to=150n
meas tran vlow min v(vctrl) from=50n to=150n
meas tran vend find v(vctrl) at=250n
meas tran vbn_span pp v(xcp.vbn) from=50n to=150n
meas tran vgp_span pp v(xcp.vgp) from=50n to=150n
if vrel < 0 or vhigh < 0 or vlow < 0 or vend < 0 or vbn_span < 0 or vgp_span < 0
  echo release_step_mv failed
else
  let step_mv = 1000 * (vhigh - vrel)
  if vrel - vlow > vhigh - vrel
    let step_mv = 1000 * (vrel - vlow)
  end
  echo release_step_mv $&step_mv
  let vbn_mv = 1000 * vbn_span
  let vgp_mv = 1000 * vgp_span
  echo bias_span_mv vbn $&vbn_mv vgp $&vgp_mv
end
print vrel vhigh vlow vend
.endc
.end
