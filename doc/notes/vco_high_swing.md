# High-mode swing

The high mode must swing tank 1 enough for the divider chain, which is fed through its own coupler. The divider
counts every ratio from about 0.13 V peak-to-peak differential tank swing at typical, and the design keeps a swing
margin of at least 2, taken as the least tank 1 swing over every code and vctrl point of the mode divided by that
0.13 V. The oscillator has 12.5 mW of the 50 mW power budget at typical, and the whole loop must stay within 60 mW
at typical with the divide-by-1 output running.

## Cause of the small swing

Pair B drives tank 1 alone, and that current splits between the two modes of the coupled tanks. At the high-mode
peak tank 1 shows 57.7 Ω differential, against 111 Ω at the low-mode peak (.ac into tank 1 with the tail off,
typical, code 7, vctrl 0.6 V). The oscillator runs current-limited, so the swing follows the tail. With a 4.5 mA
tail the high mode gave only 0.29 V at typical and 0.23 V at the fast corner.

## Chosen tail

Code 7 gives 6.9 mA at typical in the high mode and 5.4 mA in the low mode. The extra 1.5 mA of the high mode comes
from a boost leg that is switched by tail2 and mb straight into pair B's emitters (vco_low_mode_saturation.md).

| Figure | tt | slow | fast |
|---|---|---|---|
| least tank 1 swing, high mode (V) | 0.446 | 0.386 | 0.461 |
| margin on the 0.13 V divider need | 3.4 | 3.0 | 3.5 |
| oscillator power, high mode, code 8, vctrl 0.6 V (mW) | 17.3 | 17.7 | 16.6 |
| oscillator power, low mode, the same point (mW) | 13.6 | 14.0 | 13.1 |

The figures come from `characterise blocks` on the schematic at commit adfe91e (run folders build/osc_tt,
osc_slow and osc_fast). The least swing is at code 15 and vctrl 0.3 V at every corner.

The oscillator takes 17.3 mW at typical in the high mode, 4.8 mW over its share of the budget. The loop took
40.3 mW without the output divider with the former 11.4 mW oscillator, so this tail should bring it to about
46 mW and leave about 14 mW under the 60 mW limit for the output divider (about 10 mW in the budget). The loop bench has not been
rerun with this tail.

The bench feeds ibias from an ideal PTAT source, 132.6 µA at the slow corner, while the bias block gives 118.5 µA
there. A hand run of benches/vco_tune.cir at slow, code 15 and vctrl 0.3 V in the high mode, with tc = 82.4 so that
the source gives 118.5 µA, swung tank 1 by 0.352 V at commit adfe91e, a margin of 2.7.

## Rejected: 12 mA at code 7

The tail was first raised to about 12 mA at code 7 for a divider need of 0.8 V, taken before the divider was
measured. It gave 0.77 V at typical but took 29.7 mW, which would have put the loop near 59 mW with nothing left
for the output divider, and it drove pair A into saturation in the low mode.

## Rejected: unequal tanks

Making tank 1's fixed capacitor smaller and tank 2's larger (37.6 µm and 40.4 µm sides) moves the high mode onto
tank 1 and raised its swing to 1.10 V at the 12 mA tail. Pair A then sees almost the same tank 1 impedance in both
modes. At the slow corner pair A, started from a high-mode state, stayed in the high mode, which reopens the
mode-start risk the design review closed. The tanks stay matched.

## Coverage at the slow corner

At the 12 mA tail the larger swing spread the varactor's edges and, with the split varactor, the low mode lost
range at its top. At the slow corner its highest frequency fell to 2537.7 MHz against the 2560 MHz limit. Both
fixed capacitors were trimmed by 2.65% in side to raise both modes, and a 0.14 pF cap_cmim now joins t1p to t2p and
t1n to t2n. Those two capacitors carry no current in the low mode, where the tanks swing in phase, and add
capacitance only in the high mode, so they pull the high mode back to where it was. The smaller swing of the
present tail raises the low mode's top at slow to 2624.1 MHz, and the trim was kept.
