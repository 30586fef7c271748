# Low-mode saturation at full tail

With about 12 mA at code 7 in both modes, the low mode swung tank 1 by about 1.65 V peak-to-peak differential at
typical, because tank 1 shows it twice the high mode's impedance. The active pair's Vce then fell to 0.15 V in
every cycle (code 7, vctrl 0.6 V), so pair A saturated. The frequency then followed temperature through the
saturated junctions, and in tools/vco_drift.sh at typical the low mode fell by 39 to 55 MHz (1.6 to 2.2 bank
steps) from -40 to 125 °C at fixed vctrl, against 4 to 20 MHz in the high mode. The coverage, the local Kvco and the
starts still passed, so the blocks bench did not show it.

## Cause

Both modes share one tail and the sequencer ends both at code 7. The high mode needs more current than the low
mode for the same swing, so a tail sized for the high mode overdrives pair A.

## Fix

The tail now differs by mode at code 7 without any change to the logic. tail2 adds 3.6 mA to the common tail, so
pair A carries 5.4 mA at code 7. A boost leg of 1.5 mA goes straight into pair B's emitters (tail_b) through two
series switches gated by tail2 and mb, so the high mode gets 6.9 mA. In the low mode mb is low and the boost leg
carries nothing. Code 0 still turns both pairs off, and codes 1 to 3 are unchanged for the low-mode start.

A first try with a common tail of 6.9 mA in both modes (tail2 at 5.1 mA) still took pair A's Vce down to 0.24 V at
the slow corner, with 1.18 V of swing at code 0 and vctrl 0.9 V (hand run of benches/vco_tune.cir on the schematic
of commit b862583 with three of the six tail2 legs). The hot corner gets the most tail from the mixed reference and
has the smallest Vbe.

| Figure, low mode, every code and vctrl point | tt | slow | fast |
|---|---|---|---|
| least tank 1 swing (V) | 0.709 | 0.672 | 0.713 |
| pair A Vce, least / largest (V) | 0.408 / 0.870 | 0.327 / 0.809 | 0.470 / 0.908 |
| supply current at code 8, vctrl 0.6 V (mA) | 5.45 | 5.89 | 5.00 |

The figures come from the tuning files of the `characterise blocks` runs at commit adfe91e (schematic, run folders
build/osc_tt, osc_slow and osc_fast). The Vce is taken over the measured window of every point. The drift at
typical with this tail is in vco_code_drift.md.
