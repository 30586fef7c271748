# Loop model pump gain

The first comparison of the loop model with the settling run (`characterise loop-agreement` on copies of the S6
loop folders) gave model_error_pct 14.3% at typical and 19.5% at slow. The model corrected the starting phase error
faster than the transistor loop, and its first pump pulse moved vctrl about 40% further. Two pump figures were
wrong in the model.

The model took the pump current from the DC run at out 0.6 V (2.03 mA at code 20, typical). The charge run at vctrl
0.6 V (`benches/pfdcp_charge.cir`, pump node free) gives 1.60 fC/ps, about a fifth less. The model now takes the
charge run's curve as its `charge` points, read from `pfdcp_charge.dat` and divided by the code.

The pump decks feed the pump an ideal 50 µA on ibias_cp, and the settling run feeds it from the bias block, which
gives 50.2 µA at typical, 44.0 µA at slow and 57.9 µA at fast (`bench_bias`). The model now scales the pump's
currents and charge curve by the bias block's current over 50 µA, because the pump mirrors it.

| Corner | DC current | With the charge curve | Scaled to ibias_cp |
|---|---|---|---|
| tt | 14.31% | 5.57% | 5.51% |
| slow | 19.48% | 10.76% | 5.60% |
| fast | | 12.07% | 7.12% |

These are model_error_pct against the S6 settling runs (commit 24b89ea). The second column is from commit 91cf130,
the first from the same code with the charge points left out before it was committed (fast was not run without
them), and the third from commit 41bb2d0. The blocks bench's model rows (bandwidth, margin, lock time) took the
DC current at the ideal bias until the change below, so their pump gain was too high by roughly a quarter.

## The blocks bench's model

The blocks bench and the loop bench's comparison now fill the model's parameters through one function. It scales
the pump's DC currents at a given code and the charge run's curve at vctrl 0.6 V by the bias block's ibias_cp over
50 µA. The blocks bench gives it code 20, the varactors at 0.6 V, the bias block's preset and the divider bench's
timing, and the comparison its settling run's own values. The comparison's parameters are the same numbers as
before, but it has not been run again on this code.

The event model keeps the DC currents for the shape of each pulse and makes each cycle's charge follow the curve.
The linear loop behind the bandwidth and margin rows now takes its pump current a code step from the curve, as
the least-squares slope of all seven cases (±0.7 ns, the fit of the pump bench's charge gain row). The whole
curve is used because the modulator's phase steps in lock reach its outer cases. The slope over ±0.1 ns alone is
4% steeper at typical.

| Corner | ibias_cp (µA) | DC current a code at the ideal bias (µA) | Charge gain a code at ibias_cp (µA) | Old gain over the new |
|---|---|---|---|---|
| tt | 50.2 | 101.3 | 78.5 | 1.29 |
| slow | 44.0 | 97.6 | 68.8 | 1.42 |
| fast | 57.9 | 106.0 | 91.1 | 1.16 |

The old pump gain was 29, 42 and 16% high, a little more than the 26, 39 and 14% first estimated from 1.60 fC/ps,
because the charge run now gives 1.564, 1.563 and 1.575 fC/ps at code 20.

## Pump bases

On the corrected gain, the reset bases of 20 leave the bandwidth below 1.875 MHz at slow in both modes and in the
high mode at typical. Both bases are now 25, in the register block's reset values, the model's defaults and the
logic testbenches. The corner spread of the bandwidth is set by the pump's current through ibias_cp and by Kvco,
not by the base, so the base only moves the whole spread. A base of 25 keeps the bandwidth furthest from both
limits in each mode. In the high mode it lies 9.0% above 1.875 MHz at slow and 10.7% below 3.125 MHz at fast,
where 24 leaves 4.9% and 26 leaves 6.9%. In the low mode the least distance is 10.8% at 25, 6.8% at 24 and 8.7%
at 26 (`loop_model` on the G1 parameters with the bases edited). At 27.2 in the high mode at typical, code 25 on
the charge gain gives 1.96 mA, close to the 2.0 mA that the filter was sized for.

| Corner | Base | Bandwidth, low mode (MHz) | Bandwidth, high mode (MHz) | Least margin, low / high (°) |
|---|---|---|---|---|
| tt | 20 | 1.92 to 2.01 | 1.79 to 2.02 | 59.1 / 58.6 |
| tt | 25 | 2.32 to 2.48 | 2.17 to 2.49 | 59.9 / 59.7 |
| slow | 20 | 1.70 to 1.75 | 1.66 to 1.80 | 59.6 / 59.5 |
| slow | 25 | 2.08 to 2.16 | 2.04 to 2.18 | 60.0 / 59.9 |
| fast | 20 | 2.06 to 2.28 | 2.15 to 2.32 | 57.4 / 57.8 |
| fast | 25 | 2.52 to 2.78 | 2.59 to 2.82 | 58.9 / 59.1 |

The rows at base 25 are the figures of run G1, which is `source tools/dev_env.sh CORNER RUN_DIR;
build/bin/characterise blocks` at tt, slow and fast on commit 4509e9e (schematic, model). The rows at base 20 are
`build/bin/loop_model` on each G1 run's `model_parameters.txt` with both bases set to 20, which leaves the
tables and lock codes unchanged because the search does not depend on the pump. The same runs gave a peak
down-spread of 0.4986 to 0.5007% and a cold-start lock of 24.04 to 24.25 µs at every corner. The runs took 1342,
979 and 1081 s of CPU at tt, slow and fast, the jitter estimate at typical included.

The charge curve is taken at vctrl 0.6 V only, while the lock points lie between 0.46 and 0.74 V. The pump's
charge against phase departs from a line most at 0.9 V (the note on the pump's charge linearity), which no lock
point reaches.

Two settings follow the pump code and were left as they were. The cancellation's ideal starting gain is
Icp·T0/(dac_unit·qwin), which was 7.0 at code 20 on the DC current and is 6.8 at code 25 on the charge gain in
the high mode at typical, so GAIN_START stays at 6.75. The loop bench's settling run holds code 20 by its own
constant, so it runs at a lower loop gain than the logic now sets at 27.2 (code 25). Its comparison with the
model runs both at that code and is not affected.
