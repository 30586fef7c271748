# Charge lost when the reference stops

## What failed

The logic bench's reference-stop case moves vctrl by −27.6, −30.2 and −27.8 mV (typical, slow, fast parameter
sets of run S8) by the time ref_lost rises, against the review's bound of 20 mV, although the detector holds the
pump 0.31 divider cycles after the first missing reference edge.

## Cause

The divider edge that finds no reference starts a dn pulse that runs for the detector's timer before the hold.
The sets give that timer (phase_error_threshold) as 2.5 ns. At pump code 25 the pulse takes 2.5 mA out of the
filter's 158 pF, 15.8 mV a nanosecond, until the pump node reaches ground about 1.4 ns in, and then some 3.9 mV a
nanosecond through R2 and R3. With the timer set by hand on the typical set, the shift was −23.6 mV at 1.5 ns,
−20.4 mV at 1.3 ns and −18.8 mV at 1.2 ns, but at 1.2 ns the low-mode cold starts no longer locked, because their
largest pulses in lock outlast the timer and raise phase_error, and at 1.3 ns the worst-placed low-mode channel
lost lock.

## Fix

Not fixed. No timer meets both bounds on this filter at pump code 25. The shift scales with the pump current and
the timer, so a fix needs a smaller pump current for the pulse that the hold cuts, a filter with more capacitance
at the pump node, or a shorter largest pulse in lock. The case stays in the bench and prints its figure, and it
must be run again on the detector's measured timer.
