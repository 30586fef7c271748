# Varactor span over corners

The band search, the spread and the temperature drift need the varactor to tune at least 2.2 bank steps over
vctrl 0.3 to 0.9 V in both modes at every corner. The span is the blocks bench's figure: for each pair of
adjacent codes, the mean of the two codes' tuning from 0.3 to 0.9 V over their step at 0.6 V, least over the
codes. Run S8 (commit e403f48, schematic) gave 2.08 and 2.26 steps (low and high mode) at tt, 1.69 and 1.85 at
slow and 2.41 and 2.58 at fast.

## What set the span

The figures below come from copies of benches/vco_tune.cir run by hand in build/an (schematic, one ngspice process
a deck, the decks and reduction scripts not kept). Each point is measured as in the blocks bench.

### The bank step at code 7 to 8

At commit 8934d41 (the circuit of S8) every code pair was tuned at 0.3, 0.6 and 0.9 V at the three corners. The
least span sat at the code 7 to 8 pair in every mode and corner, and the 3 to 4 and 11 to 12 pairs came next.
Those steps were 13% to 17% larger than the steps beside them. In units of the local LSB step, bit 1 weighed
2.014 to 2.021, bit 2 4.07 to 4.10 and bit 3 8.22 to 8.29, with little change over corners. An off bit keeps its
switch's drain junctions and wiring in series with its cap_cmim, and that load does not grow eight times from
bit 0 to bit 3, so the upper bits switch more than their share. The other pairs spanned:

| Pairs that switch bit 0 only | tt | slow | fast |
|---|---|---|---|
| span, low / high mode (steps) | 2.41 / 2.57 | 1.95 / 2.09 | 2.82 / 2.96 |

So the bank cost about 13% of the least span at every corner, and the fall from tt to slow (19%) and the rise to
fast (16%) lay in the varactor.

### The varactor over corners

Code 8 tuned from vctrl -0.2 to 1.6 V in 0.1 V steps shows the whole tuning of the varactor and how much of it
lies inside 0.3 to 0.9 V.

| Code 8, low mode | tt | slow | fast |
|---|---|---|---|
| tuning from -0.2 to 1.6 V (MHz, % of the 0.6 V frequency) | 77.2, 3.11% | 66.7, 2.81% | 90.2, 3.46% |
| share inside 0.3 to 0.9 V | 76% | 68% | 79% |
| share above 0.9 V | 11% | 21% | 9% |
| tank 1 swing at 0.6 V (V peak-to-peak differential) | 0.781 | 0.765 | 0.766 |

The high mode gave the same picture (78%, 69% and 81% inside the range). The swing hardly moves over corners,
so it does not set the difference. Three causes do.

1. **Ladder steps.** The ladder's current was mirrored from the tail reference, which is PTAT plus a share from
   vdd25, and it flows through rppd. At the slow corner the current rises with temperature and rppd is 10%
   high, so the tap steps grew by 11.6% (0.954 V from the diode to the top tap at tt, 1.065 V at slow, 0.915 V at
   fast, operating point). The top tap reached 1.79 V, which put the top slice's C-V edge near 1.06 V.
2. **Varactor capacitance.** A small-signal C-V of one 40.8 µm slice with its gate at 1.2 V changes by 132.7 fF
   from vctrl -0.2 to 1.8 V at tt, 123.5 fF at slow (-7%) and 142 fF at fast (+7%), because of the MOS corners.
   The edge (half the change) lies 0.747 V below the gate at tt and 0.734 V at slow and fast, so the threshold
   itself moves little at these corners. Its slope falls from 608 fF/V at tt to 413 fF/V at slow, since the edge
   widens with temperature.
3. **Capacitor corner.** cap_wcs makes every cap_cmim 10% larger. The bank step grows with it, while the
   varactor's share grows only by about 3.7% through its coupler, which is six times the slice.

The diode at the ladder's foot tracked the edge well enough (0.744, 0.726 and 0.734 V against the edge's
0.747, 0.734 and 0.734 V below the gate). Holding the four tap offsets at their tt values with ideal sources at
the slow corner raised the span of the 8 to 9 pair there from 1.95 to 2.12 steps (low) and from 2.09 to 2.30
(high). The rest of the shortfall at slow follows from causes 2 and 3, which no bias tracking removes.

## Fix

The circuit at commit 5c5ae3d carries four changes.

- The bank's bits 1 to 3 are 0.9%, 1.9% and 2.8% narrower than binary (17.05, 33.75 and 66.9 µm against 17.2,
  34.4 and 68.8 µm), which makes every step equal within about 1%.
- The ladder current is the threshold of an hv NMOS (20 µm, L = 1 µm) over a 68.9 µm rppd resistor, in a
  two-transistor loop with a PMOS mirror. The tap steps then follow that threshold and not rppd, and shrink by
  about 4.5% at slow. A 1.5 µA current mirrored from the tail reference starts the loop. From a supply ramp of
  200 ns with every node at zero, the top tap reached 1.5 V after 178 ns (tt) and 184 ns (slow) and settled at
  its operating point.
- The ladder's diode is 8 µm in two fingers instead of 20 µm in four. At that density its drop moves with the C-V
  edge (17 mV down at slow and at fast against the edge's 13 mV), where the wider diode fell 34 mV at slow. The
  bottom resistor is 19 µm, so the taps at tt stay within 2 mV of their former values (1.041, 1.278, 1.483 and
  1.700 V).
- Every varactor slice and its coupler are 3.5% larger (48.4 and 42.2 µm slices, couplers of 19.75 and 18.3 µm a
  side). This covers the 7% loss of MOS capacitance and the larger cap_cmim at slow, and it raises the tuning at
  tt by about 3.5%.

### Attempts

Every attempt was tuned at the slow corner, where the span is least. Row runs tune every code at 0.3, 0.6 and
0.9 V, and pair runs tune code 8 at 0.3, 0.55, 0.6, 0.65 and 0.9 V and code 9 at 0.3, 0.6 and 0.9 V.

| Attempt | Change | Run | Span, low / high (steps) |
|---|---|---|---|
| 1 | bank trim, ladder current from the threshold over rppd | rows at slow | 2.121 / 2.364 |
| 2 | attempt 1 with the 8 µm diode | pairs 8 to 9 at slow | 2.169 / 2.383 (attempt 1's pair: 2.152 / 2.364) |
| 3 | attempt 2 with slices and couplers 3.5% larger, bit 3 at 66.9 µm (commit 5c5ae3d) | rows at tt, slow, fast | see below |

In the pair runs at tt, attempts 1 and 2 left the local Kvco near 0.6 V within 0.2% of the former circuit (100.5
and 135.6 MHz/V in the low and high mode against 100.6 and 134.4), so the ladder's change alone does not move
the loop at tt.

Attempt 3's rows at commit 5c5ae3d:

| Figure | tt | slow | fast |
|---|---|---|---|
| span, low / high (steps) | 2.467 / 2.621 | 2.224 / 2.446 | 2.805 / 2.939 |
| least overlap, low / high (% of step) | 146 / 163 | 122 / 144 | 180 / 194 |
| low mode, lowest / highest (MHz) | 2308.0 / 2750.6 | 2210.6 / 2631.4 | 2421.8 / 2889.4 |
| high mode, lowest / highest (MHz) | 3126.3 / 3698.9 | 2998.5 / 3538.2 | 3279.2 / 3886.4 |

The least pair in the low mode is still 7 to 8 at tt, slow and fast, less than 1% under its neighbours. The slow
corner holds the 2.2 steps by 1.1% in the low mode. The blocks runs on this commit are below.
