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
them), and the third from commit 41bb2d0. The blocks bench's model rows (bandwidth, margin, lock time) still take
the DC current at the ideal bias, so their pump gain is about 26% high at typical, 39% at slow and 14% at fast.
