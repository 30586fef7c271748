# Jitter benches

## Kicks that ring

With kicks 10 cycles apart and lines fitted to 3 crossings from 6 periods after each kick, the oscillator's ISF
at 3.4 GHz changed by up to 0.4 rad/pC (against a peak of 0.8) when the fit started 4 periods after the kick
instead of 6. A kick also excites the other resonance, which beats with the running one and moves each period by
up to 0.25 ps for about 15 cycles. The kicks are now 24.1 cycles apart and the lines are fitted to 6 crossings from
14 periods on, which leaves the ISF of both tanks a smooth, nearly odd curve.

## Charge into the bias line

Kicks into the oscillator's ibias line did not settle within 30 cycles. The line's own filter (XRR and XCR in
vco_core) has a time constant of about 20 ns, so the frequency kept moving long after each kick, and the phase
step fell from 0.49 to 0.26 rad/pC as the fit moved from 10 to 24 periods. The oscillator's gain from its bias
line is now taken from two runs at 1% below and above the reference current, which is the gain that the bias
noise below some 8 MHz sees.

## Noise spectra from a swept run

After a swept `noise` analysis the current plot is the integrated one, so `wrdata` of onoise_spectrum fails. The
decks call `setplot previous` first. A one-frequency run gives a one-row file, which the reader refuses, so the
oscillator's noise points are read at f0 and 1% above it.

## Converter switching point

The first divider deck drove the CML-to-CMOS converter around 1.6 V, where it never switched. The CML cell's
loads hang from vdd25, so its output sits at vdd25 less half its 0.3 V swing. At the switching point the
converter's small-signal gain is about 2000, so its output noise integrated to 100 GHz came to volts. The output
noise is therefore referred to the input through the gain at 1 MHz, which keeps the stage's own roll-off, and
divided by the input's slope.

## Step checks

`benches/noise_div.cir` has logic edges in its transient, which only shows that the converter switches on the
CML cell's swing. Run by hand at tt with fin = 850 MHz, its six rising output edges at the deck's ceiling
(1/(400 fin), 2.9 ps) and at half of it agreed within 0.10 ps, against a tolerance of 1 ps (commit 9845155).
The ISF transient has no logic edges and runs at 200 steps a cycle, as the kit notes give for jitter work. It has
not been checked at a finer step.
