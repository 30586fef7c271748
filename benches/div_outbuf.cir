outbuf swing testbench
* Run in a folder prepared by tools/dev_env.sh, which holds header.spice and cells.spice. The blocks bench writes
* div_outbuf_check.inc (Vce and lv terminal lines); for a run by hand an empty file will do.
.include header.spice
.include cells.spice

* Input frequency, tank differential peak-to-peak swing, tank resistance (differential, high mode)
.param fin=3.48e9 swing=0.6 rtank=53.5 listonly=0
.csparam listonly={listonly}

Vdd25 vdd25 0 {vdd25}
Vbias vb 0 {vdd25}
Ib vb ib 100u

* Tank at the centre-tap level, half its resistance a side
Vcm cm 0 {vdd25}
Vi ip0 cm sin(0 {swing/4} {fin})
Ei in0 cm cm ip0 1
R1 ip0 inp {rtank/2}
R2 in0 inn {rtank/2}
X1 inp inn outp outn ib vdd25 0 outbuf
CL1 outp 0 150f
CL2 outn 0 150f

.control
set num_threads=1
if listonly > 0.5
  listing e > div_outbuf_list.txt
  quit
end
tran 2p 6n 0 2p
let vdiff = v(outp) - v(outn)
meas tran swing_p pp v(outp) from=3n to=6n
meas tran swing_diff pp vdiff from=3n to=6n
meas tran i_avg avg i(vdd25) from=3n to=6n
wrdata div_outbuf.dat v(inp)-v(inn) v(outp) v(outn) i(vdd25)
.endc

.include div_outbuf_check.inc
.end
