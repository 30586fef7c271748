* Pump currents with out held, code 16
* Run in a folder made by tools/dev_env.sh.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vpr vpre 0 0.6
vout vo 0 0.6

* up steered to out
vmu vo ou 0
xup vdd 0 0 vdd 0 ou 0 0 0 0 vdd 0 0 0 0 0 0 0 vpre ibu vdd 0 cp
iu ibu 0 50u

* down steered to out
vmd vo od 0
xdn 0 vdd vdd 0 0 od 0 0 0 0 vdd 0 0 0 0 0 0 0 vpre ibd vdd 0 cp
id ibd 0 50u

.control
set num_threads=1
dc vout 0.3 0.9 0.3
let iup_ua = -1e6*i(vmu)
let idn_ua = 1e6*i(vmd)
let mismatch_pct = 200*(iup_ua-idn_ua)/(iup_ua+idn_ua)
print iup_ua idn_ua mismatch_pct v(xup.rm) v(xup.vgp)
.endc
.end
