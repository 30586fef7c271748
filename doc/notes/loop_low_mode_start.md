# Low-mode start of the loop's transistor runs at fast

The loop bench's transistor runs (the loaded oscillator fit and the ten-cycle run) start from an operating point
of the whole loop, with the divider's state held and a first guess from the loop without its divider
(`doc/notes/loop_transistor_start.md`). The guess was solved at 27 °C at every corner.

## Failure

In the low mode at fast (N = 20.013, code 13, vpreset 0.697 V), the loop's operating point was not found from the
27 °C guess. Dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating
point stopped at its first time point ("timestep too small", on an HBT of the bias block). It cost 407 s of
ngspice CPU before it stopped. This was `make loop-low` at commit 1094c4b, whose fast run is kept outside the run
folders. The high mode at fast starts from the same 27 °C guess in every CI run.

## Fix

The low mode solves its guess at the corner's own temperature where that is below 27 °C. On a copy of the failed
run folder, the guess solved at −40 °C (with dynamic gmin stepping) and the loaded oscillator run's operating
point then converged after dynamic gmin stepping alone. At 125 °C the guess's own operating point still fails, so
slow keeps 27 °C. The guess deck now sets its temperature with `option temp` from the bench, which gives the same
guess as the former `.temp 27` line to the last digit at 27 °C (checked on the fast folder's guess).

If the loop's operating point still fails from the guess, the bench solves the guess at the other temperature
(27 °C or the corner's) and tries the loop once more before it stops. That path was not exercised by a run.

The cause was not isolated further. The 27 °C and −40 °C guesses differ by up to 1.26 V on some node, and the low
mode's pair A and tail start differ from the high mode's, but which node held the solver back was not found.
