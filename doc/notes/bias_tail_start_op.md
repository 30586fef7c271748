# Bias: operating points at slow with a 0.9 V bandgap output

## What failed

The preset levels first raised V_BG from 0.80 to 0.90 V, with R3 as three equal segments tapped at 0.6 and
0.3 V. On the merged tree the blocks bench then stopped at slow in benches/bias_tail_start.cir. Neither the
operating point with en high nor the transient's own operating point with en low was found (gmin and source
stepping failed, "Transient op failed, timestep too small" on the bias block's junctions). The loop bench's
first-guess deck (loop_guess) failed at slow in the same way, where it had converged in 6 s in run S8.

## Cause

At 0.90 V the output branch's PMOS sources keep only 0.24 V at slow. With the oscillator's tail mirror loading
ibias_vco, the Newton iteration from zero no longer finds the bandgap core's operating point. Hand runs of the
failing deck at slow showed that the bias block alone converges, the same deck with the tail codes low
converges, the deck with the former bias block converges, and the deck with a four-segment R3 at 0.80 V
converges. A nodeset on vbg alone also made it converge, but that would only hide the smaller headroom.

## Fix

V_BG is back at 0.80 V, with R3 as four equal segments (66.3 µm each), so the preset taps are 0.4, 0.6 and
0.8 V. The low and high levels still lie symmetric about the middle, and the search still takes the middle of
a code's range from their mean. The step between them is 0.4 V instead of 0.6 V.

That alone was not enough. With a 5 fF wire load on the new joint between the two lower segments the same deck
failed again, and without it the deck converged, so at slow the operating point turned on the element order
alone. Hand runs pointed at the oscillator's ladder reference, a self-biased loop that also holds at zero
current: a nodeset on its vref node (1.8 V) made the deck converge with the wire load, and a nodeset on vbg did
not. benches/bias_tail_start.cir therefore seeds x2.vref. A nodeset only seeds the first iteration, so the
en-low operating point of the transient still settles where the circuit puts it. A start-up for the ladder
reference that makes the zero-current state impossible, rather than unlikely, would remove the need for it.
