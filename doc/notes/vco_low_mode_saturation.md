# Low-mode saturation at full tail

The tail at code 7 was raised to about 12 mA so that the high mode swings tank 1 by 0.8 V (vco_high_swing.md).
The low mode shares the tail, and tank 1 shows it twice the high mode's impedance, so it now swings about 1.65 V
peak-to-peak differential at typical. The active pair's Vce then falls to 0.15 V in every cycle (code 7, vctrl
0.6 V, build/final_tt), so pair A saturates. The frequency of the low mode then follows temperature through the
saturated junctions. In the rerun of tools/vco_drift.sh at typical it fell by 39 to 55 MHz (1.6 to 2.2 bank
steps) from -40 to 125 °C at fixed vctrl, where the high mode moved by 4 to 20 MHz (vco_code_drift.md).

The coverage, the local Kvco and the starts of the low mode still pass at all three corners, so the blocks bench
does not show it. The loop would lose lock in the low mode over a full temperature swing without a new band
search.

This is not fixed. The fix must lower pair A's current at code 7 without the logic's help, since the sequencer sets
code 7 in both modes, and must leave code 3 alone for the start. One candidate is an rppd resistor from vdd25 with
a switch on tail2 into tail_a. In the low mode it supplies part of the tail current, so pair A carries less. In the
high mode tail_a is cut off from the tail and the branch carries nothing. Unequal tanks also lower the low-mode
swing, but they cost pair A its preference for the low mode (vco_high_swing.md).
