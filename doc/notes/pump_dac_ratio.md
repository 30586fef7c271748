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
sources and sinks saw about twice the replica's switch drop. Every DAC switch is now twice as wide, so each runs
at half a pump switch's density and the pair drops about what the replica's one switch drops. The window gates
became nand2_2 and inv_2 for the larger switches.

The pump bench measures the ratio in its DC deck on a fifth pump instance, with the switches idle, the window
held open and the DAC at full scale (31 units), sourcing in the first sweep and sinking in the second. The
figure cp_dac_ratio_pct is the source over the sink less one, in percent, with the largest magnitude over out
0.3 to 0.9 V.

| Run | Out 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| Trim on its own leg, DAC switches at pump density (tt) | +4.29% | +3.26% | −7.24% |
| DAC switches at half the density (ff, 125 °C, 1.14 V) | +0.85% | +0.73% | +3.99% |

The figures at each corner are in pump_design.md.
