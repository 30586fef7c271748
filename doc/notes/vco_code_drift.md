# Bank code drift over temperature

The band search picks a bank code at the die temperature of the moment and the loop then holds lock with vctrl
while the die warms or cools. A code's frequency at fixed vctrl moves with temperature through the junction and
MOS capacitances, the bias and above all the threshold of the sg13_hv_nmos varactors. The span budget in
doc/design_review.rst gives the varactor ±0.9 step about the search point and spends 0.5 step on the search, 0.14
step on counting and 0.215 step on half the spread, so 0.045 step is left for this drift.

All figures are from the schematic (no extracted parasitics) and come from tools/vco_drift.sh with
benches/vco_drift.cir.

## Drift with the span fix

The ladder current is now a threshold over rppd and the varactor is 3.5% larger (vco_span_corners.md). The tables
come from `tools/vco_drift.sh build/drift_CORNER CORNER` at tt, slow and fast on the schematic of commit 6c237f9.
Each corner took about 4 minutes with two ngspice processes (395 to 424 s of CPU) on a shared machine.

| Corner | Mode | Code | Step (MHz) | vctrl (V) | -40 °C (MHz) | 125 °C (MHz) | Drift (MHz) | Drift (steps) | Local Kvco (MHz/V) | Drift (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 8 | 24.58 | 0.3 | 2456.2 | 2460.0 | +3.8 | +0.153 | 95.6 | +0.039 |
| | | | | 0.6 | 2486.0 | 2491.5 | +5.6 | +0.226 | 104.1 | +0.053 |
| | | | | 0.9 | 2516.7 | 2520.9 | +4.3 | +0.175 | 101.4 | +0.042 |
| tt | high | 7 | 32.25 | 0.3 | 3347.8 | 3355.7 | +7.9 | +0.245 | 148.0 | +0.053 |
| | | | | 0.6 | 3390.2 | 3400.4 | +10.2 | +0.318 | 144.3 | +0.071 |
| | | | | 0.9 | 3430.5 | 3443.0 | +12.5 | +0.388 | 143.9 | +0.087 |
| slow | low | 3 | 27.74 | 0.3 | 2476.3 | 2479.5 | +3.2 | +0.116 | 97.5 | +0.033 |
| | | | | 0.6 | 2506.3 | 2510.6 | +4.3 | +0.157 | 103.5 | +0.042 |
| | | | | 0.9 | 2536.3 | 2541.2 | +4.9 | +0.177 | 104.5 | +0.047 |
| slow | high | 2 | 36.23 | 0.3 | 3368.9 | 3373.8 | +4.9 | +0.136 | 150.8 | +0.033 |
| | | | | 0.6 | 3411.6 | 3417.9 | +6.3 | +0.174 | 142.6 | +0.044 |
| | | | | 0.9 | 3450.9 | 3461.7 | +10.8 | +0.298 | 136.9 | +0.079 |
| fast | low | 13 | 21.99 | 0.3 | 2462.9 | 2466.7 | +3.8 | +0.172 | 95.7 | +0.040 |
| | | | | 0.6 | 2493.5 | 2499.7 | +6.3 | +0.286 | 108.6 | +0.058 |
| | | | | 0.9 | 2525.6 | 2528.1 | +2.6 | +0.117 | 92.9 | +0.028 |
| fast | high | 12 | 29.33 | 0.3 | 3361.1 | 3369.7 | +8.6 | +0.293 | 149.1 | +0.058 |
| | | | | 0.6 | 3404.6 | 3416.8 | +12.2 | +0.417 | 151.3 | +0.081 |
| | | | | 0.9 | 3448.3 | 3458.3 | +10.0 | +0.341 | 143.4 | +0.070 |

Every point now rises with temperature, by 0.12 to 0.42 step. The tap steps follow the threshold of MN1, which
falls as the die warms, so every slice's edge moves down in vctrl and the varactor is more depleted at a given
vctrl when hot. The former ladder current grew with temperature instead, and the top of the range fell by up to
0.54 step at typical. The larger drift at the range ends is now 0.39 step (tt, high mode, 0.9 V), against 0.54
step before, and 0.42 step at the 0.6 V point (fast, high mode).

| Corner | Mode | Picked at (°C) | Code | Channel at pick | Channel after the swing | Reach from 0.6 V, down / up | Reach from the middle, down / up |
|---|---|---|---|---|---|---|---|
| tt | low | -40 | 7 | 0.492 V (96 MHz/V) | 0.454 V (113 MHz/V) | 1.061 / 1.418 | 1.082 / 1.397 |
| tt | low | 125 | 8 | 0.676 V (111 MHz/V) | 0.738 V (100 MHz/V) | 1.436 / 1.022 | 1.393 / 1.065 |
| tt | high | -40 | 7 | 0.679 V (124 MHz/V) | 0.597 V (154 MHz/V) | 1.069 / 1.640 | 1.038 / 1.671 |
| tt | high | 125 | 7 | 0.597 V (154 MHz/V) | 0.679 V (124 MHz/V) | 1.632 / 0.934 | 1.599 / 0.967 |
| slow | low | -40 | 3 | 0.539 V (103 MHz/V) | 0.502 V (109 MHz/V) | 0.964 / 1.258 | 0.964 / 1.258 |
| slow | low | 125 | 3 | 0.502 V (109 MHz/V) | 0.539 V (103 MHz/V) | 1.237 / 0.924 | 1.227 / 0.934 |
| slow | high | -40 | 2 | 0.524 V (153 MHz/V) | 0.482 V (148 MHz/V) | 1.042 / 1.383 | 0.995 / 1.429 |
| slow | high | 125 | 3 | 0.717 V (142 MHz/V) | 0.782 V (157 MHz/V) | 1.382 / 0.877 | 1.377 / 0.881 |
| fast | low | -40 | 13 | 0.659 V (111 MHz/V) | 0.602 V (115 MHz/V) | 1.216 / 1.577 | 1.251 / 1.541 |
| fast | low | 125 | 13 | 0.602 V (115 MHz/V) | 0.659 V (111 MHz/V) | 1.674 / 1.174 | 1.569 / 1.279 |
| fast | high | -40 | 12 | 0.570 V (153 MHz/V) | 0.497 V (162 MHz/V) | 1.189 / 1.830 | 1.192 / 1.826 |
| fast | high | 125 | 13 | 0.677 V (157 MHz/V) | 0.777 V (138 MHz/V) | 1.916 / 1.053 | 1.818 / 1.151 |

Every code still reaches its channel after the full swing. The least reach from the middle of the range is
0.877 step (slow, high mode, picked at 125 °C and run at -40 °C), 0.022 step over the 0.855 step that the search,
the counting and half the spread take.

## Drift with the present tail (typical only)

With the tail at 5.4 mA (low mode) and 6.9 mA (high mode) at code 7 and the trimmed varactor slices, the low mode
no longer saturates (vco_low_mode_saturation.md). The search code of each mode at typical was tuned at -40, 27 and
125 °C and vctrl 0.3, 0.6 and 0.9 V with benches/vco_drift.cir, in folders set up as tools/vco_drift.sh sets them
(schematic, commit adfe91e, run folder build/drift_hand_tt). The full script with its code pick and 0.1 V curves was
not rerun. The step is the mean step to the neighbouring codes at 27 °C and 0.6 V from the blocks run at typical.

| Mode | Code | Step (MHz) | vctrl (V) | -40 °C (MHz) | 27 °C (MHz) | 125 °C (MHz) | Drift (MHz) | Drift (steps) |
|---|---|---|---|---|---|---|---|---|
| low | 8 | 26.25 | 0.3 | 2455.8 | 2455.4 | 2453.2 | -2.7 | -0.102 |
|  |  |  | 0.6 | 2487.1 | 2484.2 | 2477.8 | -9.3 | -0.354 |
|  |  |  | 0.9 | 2518.4 | 2514.1 | 2504.2 | -14.3 | -0.543 |
| high | 7 | 34.45 | 0.3 | 3351.4 | 3351.9 | 3351.0 | -0.4 | -0.012 |
|  |  |  | 0.6 | 3395.6 | 3393.0 | 3385.8 | -9.8 | -0.286 |
|  |  |  | 0.9 | 3440.3 | 3434.7 | 3422.8 | -17.4 | -0.506 |

The low mode now drifts by 0.10 to 0.54 step at fixed vctrl, against 1.6 to 2.2 steps at the 12 mA tail, and
about as much as the high mode (0.01 to 0.51 step). Code 8 reaches 2.50 GHz over 0.3 to 0.9 V at both -40 and
125 °C, so the code picked at typical holds the channel over the full temperature swing. The drift of the range
ends still exceeds the 0.045 step the span budget leaves, as at the former tail (see below).

## At the 12 mA tail

With about 12 mA at code 7 the low mode swung 1.65 V and pair A saturated. In `tools/vco_drift.sh build/drift_tt
tt` at commit 90a6f65 (schematic) the low mode's code 7 then fell by 38.9, 48.0 and 55.1 MHz (1.57 to 2.23 steps)
from -40 to 125 °C at vctrl 0.3, 0.6 and 0.9 V, while the high mode's code 7 fell by 3.6 to 20.1 MHz (0.10 to 0.58
step). The tables further down are from the former single varactor and are kept for comparison.

## Running the check

You run `tools/vco_drift.sh RUN_DIR [CORNER...]` with CORNER one or more of tt, slow and fast (tt if you give
none). For each corner the script writes the tools/dev_env.sh header for -40, 27 and 125 °C with only `.temp`
changed, so the supplies stay at the corner's values. The reference current is 100 µA × T / 300.15 K, as the bias
block gives. Every code is tuned at vctrl 0.6 V in both modes, and the code nearest the channel (2.50 GHz low,
3.40 GHz high) is picked at each temperature. The picked codes are then tuned from 0.3 to 0.9 V in 0.1 V steps at
all three temperatures. A corner takes about 1.7 minutes with two ngspice processes.

Each point starts from a 10 mA, 150 ps kick as in tools/bench_vco.cpp, runs 12 ns (low mode) or 10 ns (high mode)
with trap integration at about 50 steps a cycle, and takes the frequency from rising zero crossings of the tank 1
differential voltage over the last 7 ns or 5.5 ns. The mode is told by the tanks' relative phase, as in the blocks
bench, from the correlation of the two tank differential voltages over whole cycles of that window (above +0.5 in
the low mode, below -0.5 in the high mode). A point with less than 0.05 V of swing or in the wrong mode prints nan. A 24 ns run of the same code agrees with the standard run within 0.02 MHz. The bank step is the mean
step to the two neighbouring codes at 27 °C and 0.6 V. The local Kvco is the slope of the 27 °C curve over the
0.1 V segment at the end points and over 0.5 to 0.7 V at 0.6 V.

## Drift at fixed vctrl

The code is the one picked at 27 °C at each corner.

| Corner | Mode | Code | Step (MHz) | vctrl (V) | -40 °C (MHz) | 125 °C (MHz) | Drift (MHz) | Drift (steps) | Local Kvco (MHz/V) | Drift (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 5 | 25.40 | 0.3 | 2482.5 | 2482.6 | +0.1 | +0.005 | 19.1 | +0.006 |
| | | | | 0.6 | 2517.2 | 2498.3 | -18.9 | -0.744 | 243.7 | -0.078 |
| | | | | 0.9 | 2557.7 | 2553.8 | -3.9 | -0.154 | 24.1 | -0.162 |
| tt | high | 7 | 35.04 | 0.3 | 3377.2 | 3380.2 | +3.0 | +0.085 | 13.1 | +0.228 |
| | | | | 0.6 | 3406.3 | 3390.3 | -16.0 | -0.456 | 291.4 | -0.055 |
| | | | | 0.9 | 3456.8 | 3458.2 | +1.4 | +0.040 | 8.5 | +0.166 |
| slow | low | 2 | 27.81 | 0.3 | 2456.0 | 2455.5 | -0.5 | -0.018 | 45.4 | -0.011 |
| | | | | 0.6 | 2519.0 | 2489.9 | -29.1 | -1.047 | 229.0 | -0.127 |
| | | | | 0.9 | 2527.3 | 2525.2 | -2.2 | -0.079 | 2.0 | -1.095 |
| slow | high | 4 | 36.68 | 0.3 | 3331.0 | 3332.1 | +1.1 | +0.031 | 29.8 | +0.038 |
| | | | | 0.6 | 3403.4 | 3364.4 | -39.0 | -1.064 | 297.2 | -0.131 |
| | | | | 0.9 | 3407.7 | 3408.2 | +0.6 | +0.015 | 1.7 | +0.324 |
| fast | low | 9 | 22.72 | 0.3 | 2503.1 | 2503.4 | +0.3 | +0.011 | 10.4 | +0.025 |
| | | | | 0.6 | 2511.1 | 2509.9 | -1.3 | -0.056 | 120.5 | -0.011 |
| | | | | 0.9 | 2580.1 | 2565.3 | -14.8 | -0.653 | 167.3 | -0.089 |
| fast | high | 12 | 30.20 | 0.3 | 3381.8 | 3386.0 | +4.2 | +0.140 | 6.4 | +0.662 |
| | | | | 0.6 | 3386.8 | 3390.1 | +3.3 | +0.109 | 83.3 | +0.039 |
| | | | | 0.9 | 3460.8 | 3454.7 | -6.1 | -0.203 | 154.4 | -0.040 |

Nearly all of the tuning lies in about 0.3 V around the varactor's C-V edge, where the local Kvco is 230 to
300 MHz/V, while the curve is almost flat at the plateaus (2 to 45 MHz/V). The edge sits near vctrl 1.40 V minus
the varactor threshold, and the threshold falls as the die warms, so the edge moves up in vctrl by about 0.1 V from
-40 to 125 °C. The ends of a code's range therefore hardly move (at most 0.15 step at tt and 0.08 step at slow),
while the 0.6 V point moves by 0.46 to 1.06 steps at tt and slow. At fast the edge lies near 0.75 V, so 0.9 V is
still on the edge and the top of the low-mode range falls by 0.65 step. The drift in volts at 0.3 and 0.9 V is large
only because the curve is flat there. The shift of the lock point below is the figure that matters for the loop.

## Code picked at one extreme, run at the other

The code is picked at 0.6 V at one extreme and run at the other. The channel columns give the vctrl at which the
code reaches the channel, interpolated along the 0.1 V curve. The reach columns give how far the code's range
extends from the search point at the run temperature, in bank steps. They are given for the 0.6 V point and for
the middle of the 0.3 and 0.9 V frequencies at the pick temperature. Each side needs 0.855 step (search, counting
and half the spread).

| Corner | Mode | Picked at (°C) | Code | Channel at pick (V) | Channel after the swing (V) | Reach from 0.6 V, down / up | Reach from the middle, down / up |
|---|---|---|---|---|---|---|---|
| tt | low | -40 | 6 | 0.626 | 0.721 | 1.354 / 1.454 | 1.469 / 1.339 |
| tt | low | 125 | 5 | 0.608 | 0.538 | 0.621 / 2.339 | 1.406 / 1.554 |
| tt | high | -40 | 7 | 0.574 | 0.638 | 0.747 / 1.481 | 1.051 / 1.176 |
| tt | high | 125 | 7 | 0.638 | 0.574 | 0.376 / 1.896 | 1.199 / 1.073 |
| slow | low | -40 | 3 | not reached, 0.7 MHz above 0.9 V | not reached, 2.5 MHz above 0.9 V | 2.238 / 0.219 | 1.266 / 1.191 |
| slow | low | 125 | 2 | 0.648 | 0.541 | 1.220 / 1.346 | 1.235 / 1.332 |
| slow | high | -40 | 4 | 0.593 | 0.726 | 1.944 / 0.131 | 1.014 / 1.061 |
| slow | high | 125 | 3 | 0.593 | 0.511 | 0.887 / 1.203 | 1.042 / 1.048 |
| fast | low | -40 | 9 | not reached, 3.1 MHz below 0.3 V | not reached, 3.4 MHz below 0.3 V | 0.341 / 2.383 | 1.683 / 1.041 |
| fast | low | 125 | 9 | not reached, 3.4 MHz below 0.3 V | not reached, 3.1 MHz below 0.3 V | 0.296 / 3.092 | 1.373 / 2.015 |
| fast | high | -40 | 12 | 0.655 | 0.713 | 0.026 / 2.248 | 1.169 / 1.106 |
| fast | high | 125 | 12 | 0.713 | 0.655 | 0.275 / 2.342 | 1.277 / 1.340 |

Every code that reaches the channel at its pick temperature still reaches it at the other extreme, with the lock
point moving by 0.06 to 0.13 V. The two failures happen at the pick temperature itself. At fast, code 9 is nearest
2.50 GHz at 0.6 V but its whole range lies above the channel, and at slow and -40 °C code 3 tops out 0.7 MHz short.
Without the temperature swing the reach from the 0.6 V point is also short, for example 0.135 step down in the high
mode at fast and 125 °C and 0.116 step up at slow and -40 °C.

## What it means for the design

The larger drift of the two range ends from -40 to 125 °C is 0.15 step at tt, 0.08 step at slow and 0.65 step at
fast, so it exceeds the 0.045 step the budget leaves at every corner. The budget fails earlier, though, because its
±0.9 step about the 0.6 V point does not exist. The 0.6 V frequency lies from 0.03 to 3.1 steps from either end of
the range, depending on corner and temperature, and a search at a fixed vctrl of 0.6 V cannot be made safe by a
wider varactor alone.

Measured from the middle of the range instead, the same codes keep at least 1.01 step on each side after the full
temperature swing (slow, high mode, picked at -40 °C). That leaves 0.16 step over the 0.855 step budget with the
drift already included. The changes that follow are:

- The band search must aim at the middle of each code's range, for example by counting the candidate code at
  vctrl 0.3 V and 0.9 V and comparing the channel with the mean of the two counts. The range ends drift little,
  so a code picked this way at one extreme holds the channel at the other.
- The varactor span need not grow for this case.
- No re-search is needed while the loop is locked.
- The pump current cannot follow the lock point from the channel word alone. Over the temperature swing the local
  Kvco at the lock point changes from 318 to 208 MHz/V at tt (low mode, picked at -40 °C) and from 467 to 98 MHz/V
  at slow (high mode, picked at -40 °C). These slopes come from 0.1 V segments, so take them as indicative. The
  loop must tolerate about a 5:1 change of Kvco at a fixed channel, or Icp must be set from a Kvco measured after
  the search.

A search aimed at 0.6 V stays possible only if the C-V edge is held at 0.6 V over corner and temperature, for
example with a varactor gate bias that tracks the hv threshold. That is a circuit change and has not been
simulated.
