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

The circuit at commit 6c237f9 carries four changes.

- The bank's bits 1 to 3 are 0.9%, 1.9% and 2.8% narrower than binary (17.05, 33.75 and 66.9 µm against 17.2,
  34.4 and 68.8 µm), which makes every step equal within about 1%.
- The ladder current is the threshold of an hv NMOS (20 µm, L = 1 µm) over a 69.25 µm rppd resistor, in a
  two-transistor loop with a PMOS mirror. The ladder carries 21.0 µA at tt, 17.9 µA at slow and 23.4 µA at fast,
  and its steps follow that threshold and not rppd, 4.7% smaller at slow than at tt. The loop also holds at zero
  current, so two small currents start it: 1.4 to 1.8 µA mirrored from the tail reference and 0.5 to 1.5 µA from
  a long PMOS whose gate is on vss (operating points at the three corners). With the mirrored current alone, the
  operating point of the bias block's tail start bench (benches/bias_tail_start.cir) failed to converge at slow.
  The always-on current keeps the reference and the ladder running, about 63 µA from vdd25 at tt, while the tail
  reference has no input. From a 200 ns
  supply ramp with every node at zero, the top tap passed 1.5 V after 177 ns (tt), 183 ns (slow) and 171 ns
  (fast) and settled at its operating point.
- The ladder's diode is 8 µm in two fingers instead of 20 µm in four. At that density its drop moves with the C-V
  edge (17 mV down at slow and at fast against the edge's 13 mV), where the wider diode fell 34 mV at slow. The
  bottom resistor is 19 µm, so the taps at tt stay within 2 mV of their former values (1.041, 1.277, 1.483 and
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

Attempt 3's rows at commit 5c5ae3d. Commit 6c237f9 adds only the always-on start current, with the reference
resistor lengthened from 68.9 to 69.25 µm, and its taps lie within 1.5 mV of these at all three corners.

| Figure | tt | slow | fast |
|---|---|---|---|
| span, low / high (steps) | 2.467 / 2.621 | 2.224 / 2.446 | 2.805 / 2.939 |
| least overlap, low / high (% of step) | 146 / 163 | 122 / 144 | 180 / 194 |
| low mode, lowest / highest (MHz) | 2308.0 / 2750.6 | 2210.6 / 2631.4 | 2421.8 / 2889.4 |
| high mode, lowest / highest (MHz) | 3126.3 / 3698.9 | 2998.5 / 3538.2 | 3279.2 / 3886.4 |

The least pair in the low mode is still 7 to 8 at tt, slow and fast, less than 1% under its neighbours. The slow
corner holds the 2.2 steps by 1.1% in the low mode.

## Blocks runs

The table compares `characterise blocks` on the schematic at commit 6c237f9 (run folders build/blocks_CORNER,
THUDRA_VCO_THREADS=1, tt and slow side by side, then fast) with run S8. The span, overlap and coverage agree with
attempt 3's rows within 0.005 step, 0.4% and 0.1 MHz.

| Figure | tt, S8 / now | slow, S8 / now | fast, S8 / now |
|---|---|---|---|
| span, low mode (steps) | 2.08 / 2.468 | 1.69 / 2.224 | 2.41 / 2.802 |
| span, high mode (steps) | 2.26 / 2.622 | 1.85 / 2.447 | 2.58 / 2.935 |
| least overlap (% of step) | 108 / 146 | 69 / 122 | 141 / 180 |
| low mode, lowest / highest (MHz) | 2303.8 / 2752.6, 2308.0 / 2750.6 | 2204.2 / 2622.8, 2210.7 / 2631.5 | 2418.1 / 2894.3, 2421.7 / 2889.3 |
| high mode, lowest / highest (MHz) | 3120.8 / 3701.2, 3126.3 / 3699.0 | 2990.5 / 3524.5, 2998.6 / 3538.3 | 3274.2 / 3893.3, 3279.2 / 3886.2 |
| search code, low / high | 8 / 7, 8 / 7 | 3 / 3, 4 / 3 | 13 / 12, 13 / 12 |
| local Kvco, low mode, least / largest (MHz/V) | 90.1 / 104.9, 93.6 / 108.1 | 72.6 / 95.2, 77.7 / 107.8 | 89.9 / 112.2, 100.0 / 115.4 |
| local Kvco, low mode, mean (MHz/V) and spread (%) | 97.6, 7.6 / 101.3, 7.6 | 88.7, 18.1 / 99.3, 21.7 | 102.6, 12.4 / 104.2, 10.7 |
| local Kvco, high mode, least / largest (MHz/V) | 123.0 / 149.1, 126.1 / 153.8 | 94.6 / 130.2, 124.6 / 149.9 | 119.0 / 161.4, 118.2 / 167.9 |
| local Kvco, high mode, mean (MHz/V) and spread (%) | 137.9, 10.8 / 142.0, 11.2 | 120.7, 21.7 / 141.9, 12.2 | 144.8, 17.9 / 145.2, 18.6 |
| least tank 1 swing, low / high (V) | 0.709 / 0.446, 0.710 / 0.446 | 0.672 / 0.386, 0.677 / 0.389 | 0.713 / 0.461, 0.713 / 0.461 |
| divider swing margin, low / high | 4.31 / 3.36, 4.32 / 3.37 | 2.95 / 2.34, 2.97 / 2.37 | 6.00 / 4.32, 6.00 / 4.32 |
| vctrl capacitance at 0.6 V (pF) | 2.06 / 2.13 | 2.27 / 2.05 | 2.04 / 2.15 |
| largest HBT Vce in the oscillator (V) | 0.99 / 0.99 | 0.92 / 0.92 | 1.04 / 1.04 |
| pair A least Vce, low mode (V) | 0.41 / 0.41 | 0.33 / 0.33 | 0.47 / 0.47 |
| start from rest, low / high (MHz), both in their mode | 2485.3 / 3357.2, 2489.0 / 3362.0 | 2373.5 / 3208.8, 2383.7 / 3222.3 | 2610.7 / 3525.9, 2612.5 / 3528.8 |
| oscillator power, high mode (mW) | 17.3 / 17.3 | 17.7 / 17.7 | 16.6 / 16.7 |
| model bandwidth, low mode, least / largest (MHz) | 2.15 / 2.30, 2.23 / 2.39 | 1.92 / 1.99, 2.23 / 2.31 | 2.37 / 2.61, 2.36 / 2.60 |
| model bandwidth, high mode, least / largest (MHz) | 2.01 / 2.31, 2.33 / 2.37 | 1.89 / 2.02, 2.22 / 2.30 | 2.43 / 2.65, 2.28 / 2.66 |
| model phase margin, low / high, least (°) | 59.7 / 59.4, 59.6 / 59.7 | 60.0 / 59.9, 60.5 / 60.5 | 58.6 / 58.8, 58.3 / 58.0 |
| model jitter estimate, low / high (ps) | 1.32 / 1.63, 1.32 / 1.63 | | |
| model cold-start lock (µs) | 24.3 / 24.25 | 24.2 / 24.25 | 24.3 / 24.24 |

Every oscillator row stays met, with the local Kvco spread within ±30% at every corner. The tightest coverage end is the bottom of the low mode at fast, 18.3 MHz
below 2440 MHz (0.87 of the 21.1 MHz step there, against 21.8 MHz in S8), because the trimmed bank switches about
0.35 LSB less at code 15, which the larger varactor partly returns. The bottom of the high mode at fast is 40.8 MHz
below 3320 MHz (1.48 steps). The slow corner's larger local Kvco lifts its bandwidth from 1.89 to 2.22 MHz in the
high mode and from 1.92 to 2.23 MHz in the low mode, 0.35 MHz above the 1.875 MHz that the specification allows at
the least, where S8 had 0.01 MHz. The smaller vctrl capacitance at slow (2.05 pF against 2.27 pF) adds to that.

### Kvco at typical

The loop filter is sized from the local Kvco at typical. The search codes at tt (8 low, 7 high, as in S8) were
tuned every 0.05 V on the circuit of S8 (commit 8934d41, hand runs of benches/vco_tune.cir, which reproduce S8's
least, largest and mean) and compared with the blocks run at tt. Every 0.05 V segment rose by 2.8% to 4.8% in the
low mode and 2.6% to 3.3% in the high mode, so the local Kvco at any lock point on these codes moves by under 5%.
The model's lock points at tt are 95.1, 108.1 and 116.8 MHz/V (N = 19.52, 20.00 and 20.48) and 135.9, 146.0 and
157.4 MHz/V (N = 26.56, 27.20 and 27.84). The bandwidth rows move by more than that (high mode least 2.01 to
2.33 MHz). The bank trim moves codes 1 to 15 against the channels, so a channel can now lock on another part of
its code's curve, where the curve ripples by about ±10%. S8's lock points are not in this worktree and were not
rerun, so that cause is not shown.

## The slow_cold crossing

The crossing with ss transistors, wcs passives and low supplies at -40 °C was tuned by hand at every code at 0.3,
0.6 and 0.9 V (build/an, `tools/dev_env.sh slow_cold`), on the circuit of S8 (commit 8934d41) and on commit
6c237f9. The least span went from 2.029 to 2.148 steps in the low mode and from 2.224 to 2.206 steps in the high
mode, so the low mode stays under 2.2 steps there. The bank trim lifts the code 7 to 8 pair, but the ladder's steps
follow the hv threshold, which is highest at ss and -40 °C. The taps there lie 9.4% further apart than at tt
(0.945 V from the diode to the top tap, against 0.864 V), where the former PTAT current gave cold corners narrower
steps, and the pairs that switch bit 0 only fell from 2.34 and 2.49 steps to about 2.16 and 2.22. No other
crossing was run.

## Not run

The loop bench, pfdcp and the crossings other than slow_cold were not run on this circuit. The loop bench's first
operating point (benches/loop_guess.cir with the modulator replaced by grounded P inputs, by hand in build/) found
a solution at the tt and slow supplies on commit 6c237f9, with the taps at their blocks-run values. The same hand
deck found none with the circuit of S8 at the slow supplies, so it is not exactly the bench's deck.
