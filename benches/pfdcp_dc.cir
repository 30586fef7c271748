* Pump currents with out held, codes 8, 16, 20 and 31, and the DAC at full scale
* Run in a folder made by tools/dev_env.sh. The first sweep sources (up switches and the DAC's
* source bits to out), the second sinks. Under mismatch every instance is a different pump, so up and down are
* both taken from the instance of their own code. Keep the instances in this order, because the
* mismatch draws follow it.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param vout_lo=0.3 vout_hi=0.9 vout_step=0.1
.csparam vdd={vdd} vout_lo={vout_lo} vout_hi={vout_hi} vout_step={vout_step}

* supplies and the held output
vdd vdd 0 {vdd}
vpr vpre 0 0.6
vout vo 0 0.6

* shared switch drives, up steered to out
vsu su 0 {vdd}
vsub sub 0 0
vsd sd 0 0
vsdb sdb 0 {vdd}

* code 8
vm0 vo o0 0
xcp0 su sub sd sdb 0 o0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib0 vdd 0 cp
iref0 ib0 0 50u

* code 16
vm1 vo o1 0
xcp1 su sub sd sdb 0 o1 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib1 vdd 0 cp
iref1 ib1 0 50u

* code 20
vm2 vo o2 0
xcp2 su sub sd sdb 0 o2 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib2 vdd 0 cp
iref2 ib2 0 50u

* code 31
vm3 vo o3 0
xcp3 su sub sd sdb 0 o3 vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vpre ib3 vdd 0 cp
iref3 ib3 0 50u

* DAC at full scale with its window open, the pump idle at code 20
vsrc srcon 0 {vdd}
vsnk snkon 0 0
vmdac vo odac 0
xdac 0 vdd 0 vdd vdd odac 0 0 vdd 0 vdd srcon srcon srcon srcon srcon srcon
+ snkon snkon snkon snkon snkon snkon 0 vpre ibdac vdd 0 cp
irefdac ibdac 0 50u

.control
set num_threads=1
dc vout $&vout_lo $&vout_hi $&vout_step
wrdata pump_dc_up.dat i(vm0) i(vm1) i(vm2) i(vm3) i(vmdac)

* steer every pump down and the DAC to sink
alter vsu dc = 0
alter vsub dc = $&vdd
alter vsd dc = $&vdd
alter vsdb dc = 0
alter vsrc dc = 0
alter vsnk dc = $&vdd
dc vout $&vout_lo $&vout_hi $&vout_step
wrdata pump_dc_down.dat i(vm0) i(vm1) i(vm2) i(vm3) i(vmdac)
.endc
.end
