# Model divider takes the modulus one period early

## What failed

The first model runs of the cancellation made the modulator's jitter worse at every DAC gain. With the code held
through qwin and the gain fixed, 27.2 on the test case gave 3.24 ps without the DAC and 4.55 ps at the gain of
6.72 units a period that the pump's currents call for, rising steadily with the gain.

## Cause

The event model counted the next divider period with the `p` that the logic shows just after a divider edge. The
transistor divider registers P on its own output edge, so that word sets the period after the next one
(`doc/notes/div_modulus_window.md`), and the logic's residue alignment assumes that latency. A correlation of the
detector's lag with the DAC code showed the code lining up one window late in the model (-0.90 against the code
at the close of the same window, +0.60 against the code at its opening).

## Fix

`RunOptions::registered_modulus` makes the model's divider take `p` with the transistor divider's latency. The
jitter runs set it (`ModulatorOptions::registered_modulus` is on by default). The other model figures keep the
earlier timing, since a one-period delay of the modulus changes neither lock nor spread. With the option, the same
held-code run gave 1.38 ps.
