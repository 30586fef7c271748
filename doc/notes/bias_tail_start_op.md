# Bias and loop: operating points at their edge

## What failed

With the preset levels, V_BG rose from 0.80 to 0.90 V (R3 in three equal segments). On the merged tree the blocks
bench then stopped at slow in benches/bias_tail_start.cir: neither the operating point with en high nor the
transient's own operating point with en low was found (gmin and source stepping failed, "Transient op failed,
timestep too small" on the bias block's junctions). The loop bench's first-guess deck (loop_guess) also failed at
slow, where it had converged in 6 s in run S8, and the bench then went on without a guess.

## What was tried

Hand runs of the failing decks, each a copy of a run folder with one change:

| Change | bias_tail_start at slow | loop_tencycle operating point at fast |
|---|---|---|
| V_BG 0.90 V, three segments, no seed | fails | converges |
| V_BG 0.90 V, `.nodeset v(x1.vbg)=0.9` | converges (also at tt and fast) | |
| V_BG 0.90 V, nodesets on vbg and on the oscillator's ladder reference | fails | |
| V_BG 0.80 V, four segments of 66.3 µm, no seed | converges without a 5 fF wire load on the lowest joint, fails with it | fails |
| V_BG 0.80 V, four segments, nodeset on the ladder reference (vref) | converges | fails |
| V_BG 0.80 V, four segments, nodeset on vbg | fails | fails |
| The former bias block | converges | |

The four-segment version ran as CI run S9 (commit b7cfd79), whose loop bench at fast lost the ten-cycle run's
operating point, so S9 was stopped. The table shows that at slow and fast these operating points sit at the edge
of what Newton iteration finds from the guesses it is given: a 5 fF load or the element order decides. The bias
block's bandgap core and the oscillator's ladder reference both have a zero-current state.

## Fix

The bias block is back at 0.90 V with three segments, which converged in every loop deck of the hand runs and in
run V1. The tail-start bench seeds vbg at 0.9 V, and the detector seeds its two latches
(`pump_phase_error_timer.md`). Seeds only start the first iteration, so each operating point still settles where
the circuit puts it. Start-up circuits that make the zero-current states of the bandgap core and of the ladder
reference impossible, rather than unlikely, would remove the need for seeds. They were not designed.

The vbg seed is gone, because the tail-start run is now part of the start bench, whose operating point comes
from a supply sweep (see "Bias and oscillator start-up from the supplies").

## Run S10

With V_BG back at 0.90 V and both seeds in place, CI run S10 (commit 74fcd40) lost the ten-cycle run's operating
point at fast once more (the guess at 27 °C and the loaded run both converged). A hand run at fast that retried the
ten-cycle run with the guess solved at −40 °C failed the same way, so the retry was not kept. The hand run of
the same deck on S9's holds had converged, so the ten-cycle operating point at fast is still at its edge. This
is open: the fast loop rows have no figures until the operating point holds, and the start-ups named above are
the fix to try first.

## Shunt on every node

The failing operating point was taken from run S10's fast run folder and solved again in hand runs, each a copy
of the folder whose ten-cycle deck stops after 20 ps:

| Change | Operating point at fast |
|---|---|
| None | fails (as in S10: singular matrix at a bandgap junction's inner collector, then NaN in the stepping) |
| `.option itl1=500 gminsteps=50 srcsteps=50` | no result after 5 minutes in gmin stepping, stopped |
| The guess's nodesets on the bias block left out | dynamic gmin stepping failed, stopped in true gmin stepping |
| The same deck at 27 °C | dynamic gmin stepping failed, stopped in true gmin stepping |
| Every nodeset left out | converges in 90 s |
| `.option rshunt=1e10` | converges |
| `.option rshunt=1e12` | converges in 78 s |
| `.option rshunt=1e12` and KLU | converges in 55 s |

With `rshunt=1e12` the same deck also converged at typical (12 s) and slow (91 s). KLU was then tried in the
loop bench at fast and lost the stand-in fit's operating point (gmin and source stepping failed with a singular
matrix at the oscillator's tail), and a hand run of that deck with KLU was still in gmin stepping after three
minutes, where the deck with the shunt alone converged in 113 s. The loop decks kept the default solver then. The ten-cycle deck and the stand-in fit later moved to KLU, with the
divider's ckbias no longer held ("CI time of the blocks and pump benches", section "Ten-cycle run"). A node that only
junctions reach has no conductance while those junctions are off, and the guess's nodesets, solved on the loop
without its divider, start some of them there. The ten-cycle deck now carries the 1 TΩ shunt, which leaks
0.6 pA from vctrl. It does not remove the zero-current states, so the start-up circuits named above remain the
proper fix.
