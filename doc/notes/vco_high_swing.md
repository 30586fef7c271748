# High-mode swing

The divider needs about 0.8 V peak-to-peak differential on tank 1. With the 4.5 mA tail the high mode gave only
0.29 V at typical and 0.23 V at the fast corner.

## Cause

Pair B drives tank 1 alone, and that current splits between the two modes of the coupled tanks. At the high-mode
peak tank 1 shows 57.7 Ω differential, against 111 Ω at the low-mode peak (.ac into tank 1 with the tail off,
typical, code 7, vctrl 0.6 V). The oscillator runs current-limited, so the swing follows the tail: 0.29 V at
4.6 mA, 0.60 V at 8.8 mA and 0.83 V at 12.0 mA. The PTAT reference also gives the cold fast corner 22% less tail
than typical.

## Fix

The tail at code 7 is now about 12 mA (29.7 mW at typical). The whole loop took 40.3 mW with the former 11.4 mW
oscillator, so it should come to about 58.6 mW, under the 60 mW limit. The loop bench has not been rerun to
confirm it. tail0 and tail1 keep their former currents, so code 3
still starts the low mode inside its gm window, and tail2 carries the rest. The mirror reference mixes the PTAT
ibias with about 55 µA from vdd25 through 22.5 kΩ. A first mix with 13.5 kΩ favoured the fast corner too much and
left the slow corner at 0.74 V, because the hot tank loses most. The present mix gives each corner about the same
margin.

## Rejected: unequal tanks

Making tank 1's fixed capacitor smaller and tank 2's larger (37.6 µm and 40.4 µm sides) moves the high mode onto
tank 1 and raised its swing to 1.10 V at the same tail. Pair A then sees almost the same tank 1 impedance in both
modes. At the slow corner pair A, started from a high-mode state, stayed in the high mode, which reopens the
mode-start risk the design review closed. The tanks stay matched.

## Coverage at the slow corner

The larger swing spreads the varactor's edges and, with the split varactor, the low mode lost range at its top. At
the slow corner its highest frequency fell to 2537.7 MHz against the 2560 MHz limit. Both fixed capacitors were
trimmed by 2.65% in side to raise both modes, and a 0.14 pF cap_cmim now joins t1p to t2p and t1n to t2n. Those
two capacitors carry no current in the low mode, where the tanks swing in phase, and add capacitance only in the
high mode, so they pull the high mode back to where it was.
