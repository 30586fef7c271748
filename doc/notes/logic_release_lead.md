# Modulator lead before the preset's release too short

## What failed

With the sequencer starting the modulator 12 reference cycles before the preset fell, the logic bench's release
check counted only 5 (low mode) and 7 (high mode) reference cycles between the divider's first modulus other than
16 and the preset's fall, against the 8 that the release order asks for.

## Cause

The run control crosses to clk_div through two flops, the modulator waits for the settings handshake and then
for its own two-flop reset synchroniser, and its integer pipeline holds P at 0 for four more clk_div cycles while
it fills. Together these take 5 to 7 of the 12 cycles.

## Fix

The lead is now 20 reference cycles (LEAD_CYCLES). The bench counts 12 to 15 cycles at the channel before the
preset falls on the three parameter sets, and tb_thudra_ctrl counts 14. The cold start grows by 64 ns.
