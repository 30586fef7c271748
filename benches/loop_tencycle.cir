* Ten reference cycles of the whole loop on transistors, started in lock
* The bench writes loop_hold.inc (the divider state as .ic, the guess as .nodeset) and loop_vce.inc (the Vce
* lines) into its run folder, and builds mash_cosim.vvp there with tools/build_cosim.sh.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/vco.sp
.include levels/divider.sp
.include levels/pll.sp

* tplace is the pause at which the reference is placed, tphase the reference edge after the divider edge, and tmax
* the step ceiling. With fitonly 1 the run stops under preset at tfit and writes the tank and vctrl for the
* oscillator stand-in's fit.
.param fref=125e6 tref=2e-9 trelease=1e-6 vpre=0.617 bandcode=7 pumpcode=20 lowmode=0
.param tplace=46.5e-9 tphase=0.5e-9 cycles=10 nchannel=27.2 tmax=5e-12 listonly=0 fitonly=0 tfit=14e-9 klu=1
.csparam fref={fref} tplace={tplace} tphase={tphase} cycles={cycles} nchannel={nchannel} tmax={tmax}
.csparam listonly={listonly} fitonly={fitonly} tfit={tfit} klu={klu}
.csparam vsupply={vdd}
.include inc/loop_stimulus.cir
.include inc/mash_cosim.cir
Xmash div rstn p0 p1 p2 p3 vbench 0 mash_cosim

* Whole loop: the mode of lowmode, full tail, preset codes
Xpll ref div p0 p1 p2 p3 bc0 bc1 bc2 bc3 modea modeb vdd vdd vdd pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0
+ preset 0 0 vpreset vpreset_ref vdd perr clk_outp clk_outn vctrl t1p t1n t2p t2n vdd vdd25 0 pll

.include loop_hold.inc

* Hold the detector's two latches clear while the operating point is solved
* The detector's netlist no longer seeds them. Without this hold the operating point needed dynamic and then true
* gmin stepping at typical, where with it KLU solves it directly.
.ic v(xpll.xpfd.hold)=0 v(xpll.xpfd.perrq)=0

* 1 Tohm from every node to ground, so that no node that only junctions reach is singular in the first Newton
* steps. Without it the operating point at fast failed in CI run S10. With it the same deck's operating point
* converged at every corner in hand runs (doc/notes/bias_tail_start_op.md). It leaks 0.6 pA from vctrl.
.option rshunt=1e12

* The run pauses once the modulator sends its sequence, predicts the time of the second divider edge from the
* last period and the moduli in flight, moves the reference and the release to it and resumes, so that the
* start-up is simulated once. The old reference is low at the pause and the new one is low or gated off there, so
* the move adds no edge. When the last divider edge lies too near the pause, or so early that the predicted edge
* leaves no reference edge before it after the pause, the run gates the old reference off while it is low and
* pauses again 0.5 ns after the next divider edge, where both conditions hold in either mode.
.control
set num_threads=1
if listonly > 0.5
  listing e > loop_tencycle_hbts.txt
  quit
end
option method=trap

* Solve with KLU where klu is 1. At typical it found the held operating point without gmin stepping (9 s of CPU
* instead of about 200 s) and took 6% less CPU a time point. At fast its gmin stepping failed with a singular
* matrix at the oscillator's tail, so the bench keeps the default solver there.
if klu > 0.5
  option klu
end
if fitonly > 0.5
  tran $&tmax $&tfit 0 $&tmax
  wrdata loop_standin_fit.txt v(t1p)-v(t1n) v(vctrl)
  quit
end
let level = vsupply / 2
let period = 1 / fref
let latest = tplace + 3 * 31 / (nchannel * fref) + (cycles + 3) * period
let pause = tplace
let tries = 0
let placed = 0
stop when time > $&pause
tran $&tmax $&latest 0 $&tmax

while tries < 2
  * Read the last two divider edges and the moduli around them
  meas tran ref_source when v(refsrc)=$&level rise=1
  meas tran ref_pfd when v(ref)=$&level rise=1
  meas tran div_last when v(div)=$&level rise=last
  let div_cut = div_last - 1n
  meas tran div_prev when v(div)=$&level rise=last to=$&div_cut
  let at_prev = div_prev - 0.1n
  let at_last = div_last - 0.1n
  let at_next = pause - 50p
  meas tran p0_prev find v(p0) at=$&at_prev
  meas tran p1_prev find v(p1) at=$&at_prev
  meas tran p2_prev find v(p2) at=$&at_prev
  meas tran p3_prev find v(p3) at=$&at_prev
  meas tran p0_last find v(p0) at=$&at_last
  meas tran p1_last find v(p1) at=$&at_last
  meas tran p2_last find v(p2) at=$&at_last
  meas tran p3_last find v(p3) at=$&at_last
  meas tran p0_next find v(p0) at=$&at_next
  meas tran p1_next find v(p1) at=$&at_next
  meas tran p2_next find v(p2) at=$&at_next
  meas tran p3_next find v(p3) at=$&at_next
  let modulus_prev = 16 + (p0_prev gt level) + 2 * (p1_prev gt level) + 4 * (p2_prev gt level) + 8 * (p3_prev gt level)
  let modulus_last = 16 + (p0_last gt level) + 2 * (p1_last gt level) + 4 * (p2_last gt level) + 8 * (p3_last gt level)
  let modulus_next = 16 + (p0_next gt level) + 2 * (p1_next gt level) + 4 * (p2_next gt level) + 8 * (p3_next gt level)

  * Predict the divider edge and place the reference and the release
  let cycle = (div_last - div_prev) / modulus_prev
  let div_edge = div_last + (modulus_last + modulus_next) * cycle
  let ref_first = div_edge - (period - tphase) - (ref_pfd - ref_source)
  let release = div_edge - (period - tphase - 3n)
  let release_end = release + 50p
  let run_end = div_edge + (cycles + 1) * period
  let placed = (ref_first gt (pause + 0.1n)) * (div_last lt (pause - 0.3n))
  if placed > 0.5
    break
  end
  if tries > 0.5
    break
  end

  * Gate the old reference off and pause just after the next divider edge
  let pause = div_last + modulus_last * cycle + 0.5n
  alter vrefgate dc = 1
  delete all
  stop when time > $&pause
  resume
  let tries = tries + 1
end
echo $&div_edge $&release $&ref_first $&placed $&pause > loop_tencycle_place.txt
if placed < 0.5
  quit
end
let shift = ref_first + 25p
let gate = shift - period / 4
alter vrefshift dc = $&shift
alter vrefgate dc = $&gate
alter @vpre[pwl] = [ 0 $&vsupply $&release $&vsupply $&release_end 0 ]
delete all
stop when time > $&run_end
resume

wrdata loop_tencycle_edges.txt v(refsrc) v(ref) v(div) v(t1p)-v(t1n) v(vctrl)
wrdata loop_tencycle_bits.txt v(p0) v(p1) v(p2) v(p3)
wrdata loop_tencycle_supply.txt i(vvdd) i(vvdd25)
.endc

.include loop_vce.inc
.end
