# Varactor slices for an even Kvco

Each tank node carries four AC-coupled sg13_hv_nmos varactors (slices) instead of one. Every slice has its own
gate bias, so the C-V edges of the four slices are spread over vctrl and their sum tunes evenly from 0.3 to 0.9 V.
The gate biases come from an rppd ladder on top of a diode-connected sg13_hv_nmos, so the whole ladder moves with
the hv threshold. The ladder current (21 µA at typical) is the threshold of another hv NMOS over a 69.25 µm rppd
resistor, so the tap steps do not follow rppd's corners (vco_span_corners.md).

| Slice | Gate bias at typical (V) | Varactor (W x L) | Coupler |
|---|---|---|---|
| 1 | 1.04 | 48.4 µm x 1 µm | 0.58 pF |
| 2 | 1.28 | 42.2 µm x 1 µm | 0.50 pF |
| 3 | 1.48 | 42.2 µm x 1 µm | 0.50 pF |
| 4 | 1.70 | 48.4 µm x 1 µm | 0.58 pF |

The diode sits at 0.84 V at typical. The gate biases are from an operating point at commit 5c5ae3d, and they
are 1.01, 1.24, 1.44 and 1.64 V at slow and 1.02, 1.26, 1.46 and 1.68 V at fast. The bench figures (local Kvco,
its spread and the span in bank steps) are listed in vco_oscillator.md with the run that made them.

## Failures on the way

**Ladder fed from vdd25.** The first ladder took its current from vdd25 through an rppd resistor. Its current then
followed vdd25 - 1.7 V, so the taps rose by 0.02 V (bottom) to 0.07 V (top) at the fast corner and fell by 0.05 to
0.09 V at the slow one. At the fast corner the low-mode local Kvco dropped to 57.5 MHz/V over 0.30 to 0.35 V
against a mean of 84.9 MHz/V (32% spread). The ladder current was then mirrored from the tail reference, which does
not follow vdd25. It grew with temperature and rppd's corner instead, which cost span at the slow corner
(vco_span_corners.md).

**Equal slices and equal steps.** With four equal slices and taps 0.20 V apart the local Kvco fell off at both ends
of the range. At typical and code 5 it was 65 MHz/V over 0.30 to 0.35 V and 94 MHz/V in the middle of the low
mode, because the 1.7 V low-mode swing spreads every edge and the outer edges lie partly outside 0.3 to 0.9 V.
The outer steps were widened to 0.25 V and the outer slices made 1.67 times the inner ones, which brought the
spread below 17% at typical.

**Span at the slow corner.** With 166 µm of varactor a node, as before the split, the low mode spanned only 41 MHz
over 0.3 to 0.9 V at the slow corner, about 1.5 bank steps. The outer slices tune partly outside the range, so the
split costs span. The varactor was raised to 217 µm a node, and the fixed capacitors were trimmed to bring the
0.6 V frequencies back.

**Outer slices too large for the smaller swing.** The slices above were first sized for the 12 mA tail, when the
high mode swung tank 1 by about 0.8 V and the low mode by 1.65 V, with 67.6 µm outer slices and taps 0.27, 0.25,
0.20 and 0.25 V apart. With the tail cut to 6.9 mA (high mode) and 5.4 mA (low mode) the edges spread less, so the
outer slices put their whole edge inside the range. The high-mode local Kvco at the search code then peaked at
0.30 to 0.35 V and 0.85 to 0.90 V and dipped between the slices, a spread of 36.7% at typical, 33.2% at slow and
48.5% at fast (`characterise blocks` at commit 51bbbfa, build/tail_CORNER). The outer slices became 46.8 µm and
the outer steps narrower, so the node carried 175 µm of varactor (181 µm since the span fix). Hand runs of the search code every 0.05 V in the
high mode then gave spreads of 11%, 22% and 18% at typical, slow and fast.
