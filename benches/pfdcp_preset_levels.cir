* Pump and filter held at each preset level from the bias block
* Run in a folder made by tools/dev_env.sh. The pump sits at code 20 with the detector idle and preset high
* throughout. The operating point starts at the low level, the level steps to high at tstep and back to the
* middle at tmid.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.option klu
.param tstep=50n tmid=3.55u tstop=4.55u tmax=8n
.csparam tstop={tstop} tmax={tmax}

* supplies, preset and the level selects
vdd vdd 0 {vdd}
vdd25 vdd25 0 {vdd25}
vps preset 0 {vdd}
vpl plow 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} 0)
vph phigh 0 pwl(0 0 {tstep+200p} 0 {tstep+300p} {vdd} {tmid} {vdd} {tmid+100p} 0)

* bias block, its other outputs into their mirror voltage
xbias vdd vdd25 0 vdd ibias_cp ibias_vco ibias_cml ibias_out vpreset plow phigh bias
vload_vco ibias_vco 0 0.8
vload_cml ibias_cml 0 0.8
vload_out ibias_out 0 0.8

* pump at code 20 with up and dn low, filter, varactor stand-in for C3
xcp 0 vdd 0 vdd 0 cpout 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 preset vpreset ibias_cp vdd 0 cp
xlf cpout vctrl 0 lf
cv vctrl 0 2.26p

.control
set num_threads=1
option method=trap
tran 1n $&tstop 0 $&tmax
wrdata pfdcp_preset_levels.dat v(vctrl) v(vpreset) v(xcp.dmy) v(xcp.vbd) v(xcp.vgp)
.endc
.end
