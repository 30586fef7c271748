# Bias: tail-start operating point at slow

## What failed

After the preset levels raised V_BG from 0.80 to 0.90 V, the blocks bench stopped at slow in
benches/bias_tail_start.cir. Neither the operating point with en high nor the transient's own operating point
with en low was found (dynamic and true gmin stepping and source stepping failed, "Transient op failed,
timestep too small" on the bias block's junctions). The oscillator side of the same run had already been
changed (the ladder reference with its always-on start current, `doc/notes/vco_span_corners.md`).

## Cause

The bench holds the tail at code 7 from the start, so the oscillator's tail mirror loads ibias_vco while the
bandgap core is solved. From an all-zero start at slow the Newton iteration does not find the core's operating
point. The bias block alone converges, and so does the same bench with the tail codes low.

## Fix

The bench sets `.nodeset v(x1.vbg)=0.9`, the bandgap output's own level. A nodeset only seeds the first
iteration, so the en-low operating point of the transient still settles where the circuit puts it. Hand runs of
the failing deck at slow (commit f79e5c6's circuits) converged with the nodeset on vbg alone, and did not with
nodesets on the core's junction nodes a and b alone.
