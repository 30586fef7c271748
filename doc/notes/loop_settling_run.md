# Loop settling run

The settling run went through several failures before it ran to the end.

## Co-simulated divider

The first stand-in was a behavioural divider and the modulator in one Verilog module under d_cosim, counting the
edges of an XSPICE oscillator (d_osc). ngspice stopped with "time reversal in Icarus Shim VPI" whenever it
rejected a time step after the Verilog had already moved on, which happened on most oscillator edges, and d_cosim
needs a step ceiling of 10 ps, which made 120 ns cost 150 s of CPU. The modulator's output does not depend on any
analog timing, so the run now takes the modulator's sequence from `rtl/mash111.sv` in Icarus before the run
(`benches/models/mash_sequence.sv`) and places the divider edges where the oscillator phase passes the running sum
of that sequence.

## XSPICE stand-ins

The phase was first integrated by the XSPICE `int` model and the divider edges came from the XSPICE `pwl` model.
Both stopped the run with "timestep too small" on a reference driver node at points that moved with small changes
of the deck (173 ns, 1.48 us, 1.63 us, 30 ns). Replacing the `pwl` model by a B-source table left the failures,
and replacing the `int` model by a current into a capacitor removed them. ngspice also cuts the truncation
tolerance to 1 when any XSPICE device is present, which had doubled the number of time steps.

## Stops on the time step

Even with every XSPICE model gone, ngspice stopped the settling run now and then with "timestep too small", at
points that moved with the step settings (30 ns, 414 ns, 478 ns, 743 ns, 2.0 us in different runs). Gear, a shunt
on every node (rshunt) and a tighter reltol did not cure it. A deck that stopped at 21.5 ns ran through once the
reference's pulse source was replaced by a smooth source (a tanh of a sine with the same 50 ps edges), so the pulse
source's breakpoints were the cause. The reference, reset and preset drivers see 100 ohm source resistors.

Those runs used a 1 ns step ceiling, which stepped across the detector's edges, so their figures were numerical.
The settling run now uses a 50 ps ceiling with trtol 1 and is never repeated with another setting
(`loop_step_ceiling.md`).

## Preset operating point

The transient's operating point settled with the preset buffer's output at 1.15 V while its input was at 0.65 V.
The pump's servo had latched against a node that preset ties to the filter. The pump now compares against the
buffer's input instead, and the operating point is unique.

## Start from the supplies

The settling run started from an operating point that two seeds steered: `.nodeset v(vctrl)` at the preset
voltage, because the operating point could settle with the preset buffer at a rail, and the detector's `.ic` and
`.nodeset` on its hold and flag latches. Both are gone. Every source of the deck (supplies, preset, code lines,
the preset level and the oscillator's bias loads) now starts at 0 V and ramps to its level over 0.1 µs, and the
transient runs with `uic`, so its first point is all nodes at zero and no operating point is solved. The bias
block's en is tied to vdd, so the block starts as the supply comes up. Preset is high from the start, the
modulator's phase is held at zero and the reference is gated off until `tpower`, 9 µs, and the release order after
`tpower` is the one the bench placed before. The deck shifts the time axis of its output files by `tpower`, so
`tref`, `trelease`, `tstop` and the waveforms still count from the modulator's start and the bench and the model
comparison read them as before.

Runs SR6 to SR8 are the deck's start alone (10 µs, no reference, the step set by the truncation test under a 200 ns
ceiling) at slow, fast and tt on the stand-ins of the tt fit, which the start does not use. The bias block is quick: ibias_cp is within 0.2% of its final value after 0.41
to 0.58 µs. The pump under preset is slow. The servo's integrating capacitor sits between vgp and vdd, so the
supply ramp carries vgp to the rail and turns the up sources off, and cpout stays near 20 mV while the servo's
5 µA tails slew vgp down. Only then can the preset buffer lift the filter, after which the dummy-node trim
integrates to its level.

| Settled within 0.1 mV of its end value (µs) | fast | tt | slow |
|---|---|---|---|
| vctrl | 3.33 | 4.93 | 7.27 |
| filter's zero node | 3.73 | 5.33 | 7.67 |
| servo gate vgp | 3.04 | 4.33 | 6.47 |
| trim gate vbd | 3.16 | 4.93 | 7.47 |
| vctrl at 10 µs (V) | 0.59672 | 0.59744 | 0.59801 |

A tenth of a millivolt on vctrl is 15 kHz on the oscillator's 147 MHz/V slope at tt, 4 ppm before the loop
takes it up in the first cycles after the release, well under what the lock figures resolve. The 9 µs of `tpower`
leave 1.3 µs over the slowest corner. The preset path from cold therefore needs up to about 8 µs, four times
the sequencer's 2 µs bias step. In the chip the release follows the band calibration, which is longer, but that
order was not simulated here.

The start has no edges, and at the settling run's 50 ps ceiling it cost as much CPU a nanosecond as the edges
did (run SR4, stopped after 558 ns: 182 s of CPU). ngspice takes its step ceiling from the `tran` line when an
analysis starts or resumes, so the deck stops at `tpower` (a `stop when time =` breakpoint lands on it exactly),
runs the start with `set nostepsizelimit`, where the truncation test alone sets the step under a ceiling of
(tend - tpower)/50, about 33 ns, and unsets it before `resume`, which then takes the `tran` line's step, 50 ps, as
its ceiling for the rest. A step check at half the ceiling halves only that second ceiling.

On the stand-ins of the same tt fit, the present deck (run SR9, commit d000399) holds vctrl at 0.597147 V at the
release, as the old deck's operating point did (run SR1, commit 951a796), and its reference and divider edges lie
within 1.3 and 6.1 ps of SR1's over all 192 cycles. The lock figures are 21.1 ppm and 4.28 ps against 23.6 ppm and
4.61 ps, and the start error −482.7 against −481.9 ps. The runs and their CPU are in `ci_time.md`, "Settling run".

Two faults of the first version of this deck (runs SR2 and SR3) are mended in the present one:

- ngspice writes each parameter of a braced expression into a B-source as its own bracketed number, without
  grouping the whole expression, so `time - {tpower+tref+25e-12}` became time - tpower + tref + 25 ps. The
  reference of SR2 came 225 ps later than the bench placed it (a start error of -711 ps instead of -482 ps). The
  old deck had the same expansion for `{tref+25e-12}`, which puts the edge's centre 25 ps before tref, and the
  present deck spells out that phase term by term.
- The stop at `tpower` lands on a point that already counts as later than `tpower`, so a phase gate that opened
  at `tpower` let trap add half of the start's last step of phase. That step depends on the ceiling, so SR2 (50 ps)
  and its half-ceiling run SR3 started with divider edges 431 ps apart, and SR3 failed the step check on its edges
  (434.6 ps against 10 ps) while the last window's mean vctrl (0.083 mV) and mean offset (0.27 ps) agreed. The
  gate now opens 1 fs after `tpower`, and a test deck with a constant frequency then gives a phase within 1e-10
  cycles of zero at the start.
