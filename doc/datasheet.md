# Thudra datasheet

Thudra makes a 2.44 to 2.56 GHz or 3.32 to 3.48 GHz clock from a 125 MHz reference on IHP SG13G2. This sheet
gives what has been simulated so far. Every figure is from the schematic, with estimated wire loads and no
extracted parasitics, unless a row says otherwise. Nothing here comes from the loop model, which is not built.
The control logic exists in SystemVerilog and is simulated in Icarus on its own, not in the loop.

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
| Pump and detector | 4.0 mW |
| Bias (own) | 0.25 mW, plus 2.0 mW sourced into the 2.5 V users |
| Output buffer, 150 fF a side | 9.5 mW |
| Whole loop in lock, both supplies, no output divider (run S3 in the README, with the former 11.4 mW oscillator) | 40.3 mW |

## What was not simulated

- Phase noise and random jitter. ngspice's devices are silent in transient, and the ISF runs and the loop model
  that would turn device noise into jitter are not built.
- The spread profile, the band search, the calibration and lock detection, and the cancellation DAC at any code
  other than zero, in the loop. The logic that does them is simulated in its own Icarus testbenches only.
- The output divider (divide by 1, 2 and 4) and its six clock windows.
- The drawn bank, so no bank Q over the tuning range from an extracted layout. The bank switches are simulated
  from the schematic only.
- Mismatch, except the pump's static phase error samples and the bias block's own runs.
- The whole loop's settling on transistors. It is estimated at about two hours of CPU, so the loop settles with a
  fitted oscillator and divider, and ten reference cycles then run with every block on transistors
  (`doc/loop.md`).
- The loop with an even oscillator gain. The varactor's gain at lock is about 3.3 times the average the filter
  was sized for (440 against 132 MHz/V at typical, schematic, run S3 in the README), so the loop's bandwidth and margin are not the planned ones.
