# DAC source and sink ratio

The dummy-node trim used to integrate the dummy node's error onto the gates of the DAC's sink units. Every idle
pump group runs into the dummy node, so the trim moved the DAC's sinks by whatever the pump's own up and down
currents differ. The DAC's sink and source then differed by that error (1.1% at typical and 14% in one mismatch
sample), and the part of the cancellation that this leaves is not noise-shaped.

The trim now drives a leg of its own into the dummy node: a fixed 200 µA PMOS source mirrored from ibias against
an NMOS sink on the trim's output, which covers about ±200 µA of imbalance. The DAC's sinks take vbn like the
pump's sinks, and its sources take vgp, so both follow the replica.

With the trim moved, the DC deck showed the DAC's own error. At typical the sinks delivered 3.3% less than the
sources at out 0.6 V, and the sources fell 7.2% below the sinks at 0.9 V. A DAC unit passes two switches in
series (the bit switch and the window switch), and both ran at the current density of a pump switch, so the DAC's
sources and sinks saw about twice the replica's switch drop.

Every switch of the DAC was then made wider, the bit switches twice and the window switches four times, with
nand2_2 and inv_2 window gates. That held the ratio within 0.85% over out 0.3 to 0.9 V at typical. The wide
window switches, however, put their channel charge on out at the end of every window, whatever the DAC code.
The static phase error at vctrl 0.9 V moved from −26 to −46 ps at typical and the reference spur rose from −71 to
−59 dBc. The window switches and their gates are back to their first size, and only the bit switches stay twice
as wide.

The pump bench measures the ratio in its DC deck on a fifth pump instance, with the switches idle, the window
held open and the DAC at full scale (31 units), sourcing in the first sweep and sinking in the second. The
figure cp_dac_ratio_pct is the source over the sink less one, in percent, with the largest magnitude over out
0.3 to 0.9 V.

| DAC switches, typical corner | Out 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| all at a pump switch's density | +4.29% | +3.26% | −7.24% |
| bit switches ×2, window switches ×4 | −0.15% | −0.08% | +0.85% |
| bit switches ×2 (kept) | +2.15% | +2.22% | −3.88% |

The remaining error is the window switch's drop. A window switch sized for the DAC's full current without
adding charge to out (for example with half-size dummy switches on out that take back its channel charge) is
left open.

The figures at each corner are in pump_design.md.
