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
| Pump and detector (pfdcp bench, run S7) | 4.2 mW |
| Whole loop in lock, both supplies, no output divider (run S7 in the README) | 46.3 mW |

| Loop figure (run S7, model) | tt | slow | fast |
|---|---|---|---|
| Bandwidth over both windows (MHz) | 2.24 to 2.54 | 2.27 to 2.47 | 2.34 to 2.65 |
| Least phase margin (°) | 59.9 | 59.5 | 58.5 |
| Peak down-spread (%) | 0.499 to 0.500 | 0.498 to 0.499 | 0.499 to 0.500 |
| Cold-start lock, later mode (µs) | 24.3 | 24.2 | 24.2 |
| Random jitter, low / high mode (ps, estimate) | 21.3 / 24.7 | | |
| Model against the settling run on its phase step (%) | 6.2 | 5.0 | 7.5 |

The bandwidths take the pump's DC current at an ideal bias, which is about a quarter above its gain on short
pulses, so they read high (finding 23 in `doc/design_review.rst`). The jitter is a model estimate from .noise and
the oscillator's impulse sensitivity. Device noise gives 1.22 and 1.53 ps. The rest is the modulator's residue,
which the cancellation DAC made larger, not smaller, while its code changed inside qwin. With the narrow qwin and
the 7-bit DAC whose sources and sinks run together, the model gives 1.51 and 1.67 ps at typical (commit
212958a).

## What was not simulated

- Phase noise and random jitter in a transient. ngspice's devices are silent there, so the jitter is a model
  estimate from .noise runs and the oscillator's impulse sensitivity, at typical only. Flicker upconversion in the
  oscillator and the detector's own noise are left out.
- The spread profile, the band search, the calibration and lock detection, and the cancellation DAC at any code
  other than zero, in the transistor loop. The logic that does them runs in its Icarus testbenches and, Verilated,
  in the loop model and the logic bench.
- The output divider (divide by 1, 2 and 4) and its six clock windows.
- The drawn bank, so no bank Q over the tuning range from an extracted layout. The bank switches are simulated
  from the schematic only.
- Mismatch, except the pump's static phase error samples and the bias block's own runs.
- The whole loop's settling on transistors. It is estimated at about two hours of CPU, so the loop settles with a
  fitted oscillator and divider, and ten reference cycles then run with every block on transistors
  (`doc/loop.md`).
- The crossings of the corners (slow and cold, fast and hot at low supplies, transistors against passives) on the
  repaired oscillator, pump and filter.
