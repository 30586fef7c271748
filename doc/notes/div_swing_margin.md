# Divider swing margin in the high mode

## What failed

At typical the chain counts from 0.1325 V tank swing (differential peak-to-peak) at 3.48 GHz but needs 0.1646 V at
2.56 GHz. Against the oscillator's tank 1 swing at code 8 and vctrl 0.6 V, 0.274 V in the high mode at typical,
the margin is 1.66, short of the factor 2 that the blocks bench asks for.

## Cause

The high mode's swing is limited by its 53.5 Ω merged tank resistance. The divider's coupler passes 0.30 of the
tank swing, so the first CML cell sees about 40 mV at 0.13 V. Why the chain needs more swing at the low mode's top
than at the high mode's was not investigated. A slower sine of the same size gives slower input edges, which is
the likely reason.

## Fix

None in the divider. The oscillator's high-mode tail was raised to 6.9 mA, for a least high-mode swing of 0.446 V
at typical and 0.386 V at slow (schematic, commit adfe91e). Each mode is now held against the divider's need at
that mode's own top frequency (`div_tank_swing.md`).
