# Divider input swing from the tank

The feedback divider takes tank 1 through its own coupler, a 0.30 capacitive divider on cap_cmim biased at
0.98 vdd25 (circuits/levels/divider.sp). The ratio run drives that input with 1 V peak a side, far above what the
tank gives in the high mode, so the blocks bench also finds the least tank swing at which the chain still counts.

## Swing search

benches/div_swing.cir drives the divider level, coupler included, from a sine source at the tank's common mode
(vdd25) behind half the tank's merged resistance a side. The resistance is the peak of the tank 1 differential
impedance from benches/vco_tank.cir at typical, bank code 8 and vctrl 0.6 V.

| Mode | Input | Tank resistance (differential) |
|---|---|---|
| high | 3.48 GHz | 53.5 Ω |
| low | 2.56 GHz | 101.5 Ω |

The P sequence is 16 from reset, then 16, 31 and 23, changed 12 input cycles after each `out` edge as in the ratio
run. A swing passes when the three intervals after the first each hold exactly their N. A run whose chain gives
too few edges or no hop from the input to `out` counts as a failure, while an ngspice error stops the bench.

The swings lie on a grid of 32 steps of equal ratio from 0.05 to 1.6 V differential peak-to-peak (11% a step),
and the result is the least grid swing that passes, with 0.05 V taken as failing and 1.6 V as passing until
tried. The search starts at the grid swing where run S7 ended at that corner and mode, steps away from it in
doubling strides until a failing and a passing swing bracket the result, and bisects the bracket. When the
start is right it takes two runs (the start passes and the swing below it fails), against the five of a
bisection from 0.28 V. Both give the same swing wherever the chain counts at every swing above its least one
and at none below, which the bisection assumed too. Only the number of runs depends on the start.

The least swing is printed per mode (`div_swing_least_high_v`, `div_swing_least_low_v`) and as the worse of the two (`div_swing_least_v`). The swing is
the source's open-circuit value. The swing at the tank nodes is within 0.1% of it and is printed in the log.

The blocks bench divides each mode's least tank 1 swing over every code and vctrl point by the divider's least
swing at the top of that mode (`div_swing_margin_low`, `div_swing_margin_high`), and prints the smaller of the two
as `div_swing_margin`. A first version divided the smaller of the two modes' swings by the larger of the two
needs. That compared the high mode's swing with the low mode's 2.56 GHz, a case the chain never meets, and gave
1.69 at slow where the per-mode figures are 2.95 (low) and 2.34 (high).

## Step ceiling

The runs use trap with a 10 ps ceiling (29 steps an input cycle at 3.48 GHz). `characterise div-swing-check` runs
the high-mode search at that ceiling and then repeats the two swings that bracket its result at 5 ps. The check
passes when the least swing still counts, the largest failing swing still fails, and the chain delay at the least
swing agrees within 3 ps.

At typical (commit 38ed3c6, `source tools/dev_env.sh tt DIR` then `build/bin/characterise div-swing-check`, schematic)
the check passed: 0.1325 V counted and 0.1189 V miscounted two of three intervals at both ceilings, and the chain
delay at 0.1325 V was 824.6 ps at 10 ps and 823.5 ps at 5 ps. The search took 374 s of ngspice CPU and the two runs
at 5 ps 258 s.
