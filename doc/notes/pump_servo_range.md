# Servo range at the top of the out range

With ff transistors at 125 °C and vdd at 1.14 V, the pump's up current at code 31 ran 3.8% above its down current
with out at 0.9 V, while it matched within 0.6% at 0.6 V. The servo had lost its grip on the replica there. Its
amplifier's NMOS input pair works alone at that input level, and the PMOS diode loads (2 µm wide) dropped
0.46 V, which left the pair's drains 0.04 to 0.08 V above its tail. In triode the pair needs unequal gate
voltages to carry equal currents, so the replica midpoint settled 18 mV above out instead of about 5 mV. The
replica's up source then worked with less drain voltage than the group sources, and with 0.16 V across them a few
mV moved the group current by several percent.

The four PMOS loads of the servo amplifier (XDA, XOP, XDD, XMD in cp_ota_servo) are now 8 µm wide. Their drop
falls by about 0.1 V, the input pair stays in saturation, and the midpoint sits within 2.5 mV of out from 0.6 to
0.9 V at that crossing. The replica's PMOS switch had been drawn 10% wider than a unit's to cancel the old
offset (see pump_detector_drive.md). With the offset gone it overcompensated and pulled every code 1 to 2% low,
so it is back to a unit's 4 µm.

Up/down mismatch in percent from the DC deck of the pump bench, run by hand with the crossing's header
(mos_ff, 125 °C, 1.14 V, bcs passives), out 0.3 / 0.6 / 0.9 V:

| Code | Before | After |
|---|---|---|
| 8 | −1.01 / −1.31 / +1.52 | −1.68 / −1.84 / −1.73 |
| 16 | +0.01 / −0.09 / +2.66 | −0.60 / −0.56 / −0.35 |
| 20 | +0.25 / +0.18 / +3.04 | −0.35 / −0.28 / −0.01 |
| 31 | +0.63 / +0.59 / +3.80 | +0.04 / +0.14 / +0.58 |

The offset that is left at low codes grows with the number of groups that are switched off, about 0.6 µA for each
off unit. The off groups' sinks leak more than their sources at 125 °C, and that leakage reaches out through the
shared down switches during every dn pulse. At code 8 it takes 1.7 to 2.0% of the 2% budget. Widening the up
sources and down sinks to twice their width was tried for more headroom at the same crossing. It doubled that
leakage (−3.1% at code 8) and did not lower the mismatch at 0.9 V, so it was not kept.

The bench now takes cp_mismatch_max_pct over every measured code (8, 16, 20 and 31, code 8 included) and over out
from 0.3 to 0.9 V in 0.1 V steps. The crossing itself is not one of the bench's corners.
