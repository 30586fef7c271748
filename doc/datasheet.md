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

| Loop figure (model) | tt | slow | fast |
|---|---|---|---|
| Bandwidth over both windows (MHz, run G1) | 2.17 to 2.49 | 2.04 to 2.18 | 2.52 to 2.82 |
| Least phase margin (°, run G1) | 59.7 | 59.9 | 58.9 |
| Peak down-spread (%, run G1) | 0.499 to 0.500 | 0.499 | 0.499 to 0.501 |
| Cold-start lock, later mode (µs, run G1) | 24.3 | 24.2 | 24.2 |
| Random jitter, low / high mode (ps, estimate, run G1) | 21.2 / 25.0 | | |
| Model against the settling run on its phase step (%, run S7) | 6.2 | 5.0 | 7.5 |

The bandwidths take the pump's charge gain at the bias block's current, with both pump bases at 25. The jitter
is a model estimate from .noise and the oscillator's impulse sensitivity. Device noise gives 0.44 and 0.42 ps with
the oscillator's bias line filtered (commit c8df62f, 1.22 and 1.53 ps before). The rest is the modulator's residue,
which the cancellation DAC made larger, not smaller, while its code changed inside qwin. With the narrow qwin and
the 7-bit DAC whose sources and sinks run together, the model gives 1.51 and 1.67 ps at typical (commit
212958a, before the bias line's filter).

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
- The loop bench at the crossings of the corners. The blocks and pfdcp benches ran once at four crossings (slow
  and cold, fast and hot at low supplies, and transistors against passives both ways, run X1 in Corner
  crossings). Every specification row that they print is met there, and the review aims that they miss (local
  Kvco spread, high-mode swing, sg13_lv ratings, pump linearity, DAC ratio and, at ff and 125 °C, pump
  mismatch) are on the pending list.
