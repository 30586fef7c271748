# Thudra datasheet

Thudra makes a 2.44 to 2.56 GHz or 3.32 to 3.48 GHz clock from a 125 MHz reference on IHP SG13G2. This sheet
gives what has been simulated so far. Every figure is from the schematic, with estimated wire loads and no
extracted parasitics, unless a row says otherwise. The bandwidth, margin, spread and cold-start figures come from
the event-driven loop model, which runs the Verilated control logic around parameters measured on the blocks of
each corner (`doc/model.md`).

## Operating conditions

| Condition | Value |
|---|---|
| Supplies | 2.5 V (oscillator, CML divider cells, output buffer) and 1.2 V (the rest), both ±5% |
| Temperature | -40 to 125 °C |
| Reference | 125 MHz, 1.2 V CMOS |
| Corners simulated | tt (27 °C, nominal supplies); slow (ss MOS, worst-case R, C and HBT, 125 °C, low supplies); fast (ff MOS, best-case R, C and HBT, -40 °C, high supplies) |

## Results

The results table, with the run behind every figure, is in the README. The loop's own figures and how they are
measured are in `doc/loop.md`, and each block's design notes are in `doc/notes/`.

| Block | Power at typical (schematic) |
|---|---|
| Oscillator, high mode, full tail | 17.3 mW |
| Oscillator, low mode, full tail | 13.6 mW |
| Feedback divider | 13.0 mW |
| Bias (own) | 0.25 mW, plus 2.0 mW sourced into the 2.5 V users |
| Output buffer, 150 fF a side | 9.5 mW |
| Pump and detector, the cancellation DAC running (pfdcp bench, run S8) | 10.1 mW |
| Whole loop in lock, both supplies, no output divider (run S8 in the README) | 52.3 mW |

| Loop figure (model) | tt | slow | fast |
|---|---|---|---|
| Bandwidth over both windows (MHz, run S8) | 2.01 to 2.31 | 1.89 to 2.02 | 2.37 to 2.65 |
| Least phase margin (°, run S8) | 59.4 | 59.9 | 58.6 |
| Peak down-spread (%, run S8) | 0.499 to 0.501 | 0.499 to 0.500 | 0.499 to 0.501 |
| Cold-start lock, later mode (µs, run S8) | 24.3 | 24.2 | 24.3 |
| Random jitter, low / high mode (ps, estimate, run S8) | 1.32 / 1.63 | | |
| Model against the settling run on its phase step (%, run S8) | 6.7 | 8.6 | 7.3 |

The bandwidths take the pump's charge gain at the bias block's current, with both pump bases at 25, and the least
of them at slow sits 0.6% inside its limit. The jitter is a model estimate from .noise and the oscillator's
impulse sensitivity. In S8 the modulator's residue after cancellation gives 1.11 and 1.49 ps, the bias lines 0.55
and 0.50 ps (almost all of it ibias_cp into the pump) and the pump 0.42 and 0.39 ps. The cancellation DAC holds its
code through a 0.59 ns window and runs its sources and sinks together in every window. The fixed charge that this
leaves in every window (228 fC at typical, schematic, characterise pfdcp at commit 212958a) moves the static phase
error past the specification's 50 ps, to about 160 ps by the project's hand estimate at the pump's 1.44 fC/ps, so
that row fails with the DAC running.

## What was not simulated

- Phase noise and random jitter in a transient. ngspice's devices are silent there, so the jitter is a model
  estimate from .noise runs and the oscillator's impulse sensitivity, at typical only. Flicker upconversion in the
  oscillator and the detector's own noise are left out.
- The spread profile, the band search at its two preset levels, the calibration and lock detection, and the
  cancellation DAC in the transistor loop, where the DAC is held off. The logic that does them runs in its Icarus
  testbenches and, Verilated, in the loop model and the logic bench on the parameter sets of all three corners. The
  preset levels and their settling, the detector's phase-error timer and its stop on a missing reference edge are
  simulated on transistors with the real filter but without the oscillator and divider, the timer in the pump
  bench and the rest in the pump review runs outside CI (`make pump-review`, doc/pump_review.md).
- The loop in the low mode at every corner on the present circuits. `make loop-low` ran at slow on the oscillator
  with the span fix (run L4, 51.0 ppm against the 50 ppm lock row), and at all three corners on the earlier
  oscillator at the former pump base (`doc/loop.md`).
- The output divider (divide by 1, 2 and 4) and its six clock windows.
- The drawn bank, so no bank Q over the tuning range from an extracted layout. The bank switches are simulated
  from the schematic only.
- Mismatch, except the pump's static phase error samples and the bias block's own runs.
- The whole loop's settling on transistors. It is estimated at about two hours of CPU, so the loop settles with a
  fitted oscillator and divider, and ten reference cycles then run with every block on transistors
  (`doc/loop.md`).
- The loop bench at the crossings of the corners. The blocks and pfdcp benches ran once at four crossings (slow
  and cold, fast and hot at low supplies, and transistors against passives both ways, run X1 in Corner
  crossings). Every specification row that they print is met there, and the review aims that they miss (local
  Kvco spread, high-mode swing, sg13_lv ratings, pump linearity, DAC ratio and, at ff and 125 °C, pump
  mismatch) are on the pending list.
