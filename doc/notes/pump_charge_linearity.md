# Charge linearity

The modulator's largest phase error (two periods at 3.4 GHz, about 0.59 ns) puts up to 1.2 pC on the pump node at
code 20, and with C1 at 6.78 pF the node moves by about 0.17 V before R2 takes the charge away. The pump's up
sources and down sinks then work at a different drain voltage at the end of a long pulse than at its start, so
the charge bends with the phase and folds modulator noise in-band. The pump bench now measures that curve with the
pump node free (benches/pfdcp_charge.cir, see pump_design.md) at vctrl 0.3, 0.6 and 0.9 V. The target is a
departure from the fitted line of at most 1% of the line's charge at 0.7 ns, at every corner.

## Measured curve

Schematic, typical corner. The run at 0.6 V is from `characterise pfdcp-step-check`, and the run at 0.3 V is the
same bench's charge deck run by hand at a 100 ps step ceiling, both at commit 3d977bd (ten phase cases).

| Phase (ps) | Charge at 0.3 V (fC) | Residual (fC) |
|---|---|---|
| −700 | −1064.8 | +27.4 |
| −450 | −703.7 | −2.9 |
| −250 | −403.2 | −15.6 |
| −100 | −168.6 | −15.8 |
| 0 | −8.2 | −12.0 |
| +100 | +157.7 | −2.6 |
| +250 | +397.3 | +2.2 |
| +450 | +714.4 | +6.1 |
| +700 | +1113.0 | +13.3 |

The line's slope is 1.566 fC/ps, so the −700 ps case departs by 2.5%. The curve is flat at the top and bends
at the bottom. The −700 ps pulse pulls out from 0.3 V to about 0.16 V, where the down sinks and their switches
leave saturation. At 0.9 V the same happens on the up side. The pump node rises to about 1.04 V at typical and
the up sources lose their headroom. At 0.6 V the node stays within 0.43 to 0.77 V, and the departure is about
0.5%.

The figures of the final runs at each corner are in pump_design.md.

## What was tried

A filter with three times the C1 (20.3 pF, three of the present cap_cmim in parallel) was run by hand on the same
deck at typical, with the pump as at commit d8cb667 and thirteen phase cases. It cut the step to about a third.

| vctrl | C1 6.78 pF | C1 20.3 pF |
|---|---|---|
| 0.3 V | 2.93% | 0.99% |
| 0.9 V | 4.53% | 2.64% |

At 0.9 V the larger C1 left the up charge 7.6% steeper than the down charge (1.72 against 1.60 fC/ps), so the step
is not the whole cause there, and a smaller step alone does not reach 1%. The larger C1 also moves the filter's
first pole down and costs phase margin at the present R2 and C2, so lf.sp was not changed.

The up source at slow has 0.14 V left at vctrl 0.9 V before any pulse, so no pump sizing gives it room for a
0.17 V step. A pump node that does not follow vctrl (an active filter that holds it near mid-supply) or a
narrower vctrl range would remove the cause. That choice belongs to the loop and is not made here.
