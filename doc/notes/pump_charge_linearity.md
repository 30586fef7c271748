# Charge linearity

The modulator's largest phase error (two periods at 3.4 GHz, about 0.59 ns) puts up to 1.2 pC on the pump node at
code 20, and with C1 at 6.78 pF the node moves by about 0.17 V before R2 takes the charge away. The pump's up
sources and down sinks then work at a different drain voltage at the end of a long pulse than at its start, so
the charge bends with the phase and folds modulator noise in-band. The pump bench now measures that curve with the
pump node free (benches/pfdcp_charge.cir, see pump_design.md) at vctrl 0.3, 0.6 and 0.9 V. The target is a
departure from the fitted line of at most 1% of the line's charge at 0.7 ns, at every corner.

## Measured curve

Schematic, typical corner, `characterise pfdcp` at commit ccf6cc3. Charge in fC, and out's move from before the
earlier edge to 0.6 ns after the later one in mV.

| Phase (ps) | 0.3 V charge | out move | 0.6 V charge | out move | 0.9 V charge | out move |
|---|---|---|---|---|---|---|
| −700 | −1067.3 | −139.9 | −1123.9 | −162.8 | −997.6 | −148.1 |
| −400 | −633.4 | −81.5 | −642.9 | −95.1 | −554.1 | −88.0 |
| −100 | −170.6 | −16.3 | −155.3 | −21.4 | −112.2 | −22.9 |
| 0 | −9.8 | +8.7 | +11.1 | +7.8 | +39.4 | +2.7 |
| +100 | +156.5 | +39.2 | +182.7 | +38.3 | +188.8 | +25.8 |
| +400 | +633.4 | +109.1 | +665.4 | +105.5 | +604.0 | +84.2 |
| +700 | +1114.8 | +173.0 | +1144.5 | +167.5 | +977.5 | +133.8 |
| Slope (fC/ps) | 1.566 | | 1.625 | | 1.421 | |
| Departure | 2.32% | | 0.75% | | 3.83% | |

At 0.3 V the −700 ps pulse pulls out to about 0.16 V, where the down sinks and their switches leave saturation,
and the down side bends. At 0.9 V the up side bends the same way as out rises towards 1.04 V. At 0.6 V out stays
within 0.43 to 0.77 V and the curve is within 0.75%. At slow (1.14 V, 125 °C) the departures are 3.7, 1.9 and
7.1%, and the figures at every corner are in pump_design.md.

## What was tried

A filter with three times the C1 (20.3 pF, three of the present cap_cmim in parallel) was run by hand on the same
deck at typical, with a pump between commits d8cb667 and 3d977bd (trim leg, wider DAC switches, the servo not yet
changed) and thirteen phase cases. It cut the step to about a third.

| vctrl | C1 6.78 pF | C1 20.3 pF |
|---|---|---|
| 0.3 V | 2.93% | 0.99% |
| 0.9 V | 4.53% | 2.64% |

At 0.9 V the larger C1 left the up charge 7.6% steeper than the down charge (1.72 against 1.60 fC/ps), so the step
is not the whole cause there, and a smaller step alone does not reach 1%. The curve at 0.9 V also moved with the
size of the DAC's window switches (1.8% with them four times wide, 3.8% at their first size, same deck, typical),
although the DAC was at code zero, so part of the bend there comes from charge that those switches share with out
as the pump node moves. The larger C1 also moves the filter's
first pole down and costs phase margin at the present R2 and C2, so lf.sp was not changed.

The up source at slow has 0.14 V left at vctrl 0.9 V before any pulse, so no pump sizing gives it room for a
0.17 V step. A pump node that does not follow vctrl (an active filter that holds it near mid-supply) or a
narrower vctrl range would remove the cause. That choice belongs to the loop and is not made here.

## Dummy-node tracking

The dummy node follows out through bin, which reaches the buffer, the servo and the trim through the preset
transmission gate from out (XIN1 and XIP1, 1 and 2 µm). dmy therefore lags out during a long pulse, and each
switch change shares charge with a node some mV away from out, more at the end of a long pulse than at its
start. The larger input pairs of the servo and trim amplifiers (see pump_static_phase_mismatch.md) added to
that lag. A gate of 8 and 16 µm was tried (commit 5ca7069). Schematic, typical corner, `characterise pfdcp`:

| Commit | cp_linearity_03_pct | _06_pct | _09_pct | cp_charge_gain_fc_per_ps |
|---|---|---|---|---|
| 59f3aa9 (before the amplifier change) | 3.35 | 0.87 | 4.81 | 1.602 |
| 5e13c51 (larger amplifier input pairs, kept) | 3.43 | 0.74 | 4.53 | 1.564 |
| 5ca7069 (and the wider gate, not kept) | 2.98 | 0.73 | 3.77 | 1.597 |

At slow the wider gate gave 4.44, 2.33 and 7.83% (S6 at commit 24b89ea: 4.94, 2.04 and 8.20%) and at fast 2.76,
1.43 and 1.15% (3.20, 1.42 and 1.24%). The DC deck of the pump bench, however, found no operating point in
mismatch sample 6 with it, so the gate is back at 1 and 2 µm. The part of the departure at vctrl 0.9 V that the
lag does not explain, the up source's headroom, is as described above.
