# Detector drivers and static phase error

The PMOS steering switches have twice the gate area of the NMOS ones. With the same buf_4 on every detector
output the up edge reached the pump 105 ps after the dn edge at zero phase, so the loop would have locked with
that offset. Dummy NMOS gates on dn and dnb inside the pump now give all four lines the same load. The
dummy on dng was later made lighter to centre the static phase error over vctrl (see
pump_static_phase_mismatch.md).

With equal loads the net charge at zero phase still grew with the control voltage, from 12 fC of up charge at
0.3 V to 90 fC at 0.9 V at typical (open loop, out held, 1.6 mA). A steering switch conducts only when its
gate passes the threshold above its source, and that source follows out, so the PMOS and NMOS switches turn
on and off at different points of their gate edges, by an amount that depends on vctrl. The timing error
scales with the edge time, so the four drivers became buf_8, which brought the charge to between −19 and
+15 fC.

Doubling the switch widths for more headroom at slow, with buf_16 drivers, made it worse again (−100 fC at
0.9 V), because the wider switches and their larger junctions shift the turn-on points further apart.

The switches are 4 µm (PMOS) and 2 µm (NMOS) a unit. At slow with out at 0.9 V this leaves the up source
0.14 V, and the up/down mismatch there was 2.2%, above the 2% budget. 6 µm PMOS switches bring that mismatch to
1.8%, but move the open-loop charge at slow to between −26 and −60 fC, and a lock at slow reached
−51 ps after 60 cycles with lock at vctrl 0.9 V, still drifting, against the specification's 50 ps. The narrower
switch was kept, because the static phase error is the binding row and the mismatch budget only serves it.

## Replica switch

The mismatch at slow and 0.9 V came from the servo rather than the switches. The servo's amplifier leaves the
replica midpoint 4 to 7 mV above out (7.3 mV at slow and 0.9 V, where only its NMOS pair conducts), so the
replica source works with less drain voltage than the group sources. With 0.14 V across the up sources, 5 mV
moves their current by about 2%. The replica's PMOS switch was then drawn 4.4 µm, 10% wider than a unit's, so
it dropped about 5 mV less and the replica source saw the group sources' drain voltage. The servo amplifier
has since been fixed to hold the midpoint within a few mV of out, and the switch is back to 4 µm (see
pump_servo_range.md). The up current at 0.9 V
falls by 1.9% at slow and by less than 0.3% everywhere else.

| Corner | Mismatch at code 31 before (0.3 / 0.6 / 0.9 V) | After |
|---|---|---|
| tt | +0.41 / +0.44 / +0.67% | +0.30 / +0.31 / +0.40% |
| slow | +0.64 / +0.52 / +2.18% | +0.49 / +0.32 / +0.30% |
| fast | +0.39 / +0.43 / +0.53% | +0.29 / +0.32 / +0.41% |
