# Step check of the pump bench

The charge and lock runs of the pump bench have detector edges. Each forces a time point every 15 ps from
150 ps before each reference edge to 700 ps after the later of the two edges (the zig-zag guide source of
pump_time_step.md), and runs at a 100 ps step ceiling elsewhere, with trap. `characterise pfdcp-step-check`
repeats the charge run and the lock run at vctrl 0.6 V with 7.5 ps guide spacing and a 50 ps ceiling, and
compares them. The tolerances are set by the figures they protect:

| Compared | Tolerance | Reason |
|---|---|---|
| charge of every phase case | 0.2% of the line's charge at 0.7 ns | a fifth of the 1% linearity target |
| overlap at zero phase | 2 ps | about 0.5% of the overlap |
| lock offset | 1 ps | 2% of the 50 ps static phase error limit |

The command fails when any difference is larger.

## Runs

| Commit | Charge | Overlap | Lock offset | Result |
|---|---|---|---|---|
| 23da9cc (window switches four times wide) | 0.53% | 2.34 ps | 0.06 ps | fail |

In the failed check every case agreed within 2.5 fC except zero phase (24.3 against 30.2 fC), and the
zero-charge phase moved from −15.0 to −18.3 ps. The lock offset (−15.3 and −15.2 ps) and its 125 MHz ripple
(1.282 and 1.272 mV) agreed. The difference came from the closing edge of the cancellation window, which no guide
covers. The four times wider window switches of that commit put about 30 fC of channel charge on out at that
edge, and its share depended on the step there. The window switches are back to their first size (see
pump_dac_ratio.md).

A 200 ps ceiling outside the guides was tried first for the charge runs, to save time. The charge run at
vctrl 0.3 V then stopped with "timestep too small" at the window's closing edge (node ib, 147 ns, typical), and the
same deck at 100 ps ran through. The ceiling is 100 ps.
