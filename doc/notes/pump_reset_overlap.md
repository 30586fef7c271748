# Detector reset overlap

Up and dn both stay high for the detector's reset time after every comparison. During that overlap the pump's
up/down mismatch flows into the filter, and the loop locks at the phase that cancels it, so the static phase
error scales with the overlap. With a delay cell (sg13g2_dlygate4sd1_1) after the reset nand2 the overlap was
496 ps at typical and 706 ps at slow, and a mismatch sample reached 51.9 ps of static phase error.

The delay cell was removed, and the nand2 now drives the flops' RESET_B directly. The overlap that is left comes
from the flops' reset-to-Q delay and the buf_8 drivers into the switch gates. Three versions were compared in a
short open-loop deck (benches/pfdcp_open.cir, out held at 0.6 V, tt, 15 ps step ceiling), with the widths taken
at the drivers' outputs:

| Reset path | up width at zero phase | dn width | early at −100 / 0 / +100 ps |
|---|---|---|---|
| nand2 and buf_1 | 427 ps | 432 ps | 1 / 0 / 0 |
| nand2 only | 417 ps | 422 ps | 1 / 0 / 0 |
| nand2 only, dfrbp_2 flops | 415 ps | 420 ps | 1 |

The delay cell itself cost about 80 ps. The stronger flop did not help, so the dfrbp_1 flops were kept. A shorter
overlap needs a different detector (for example drivers gated by the reset nand2 ahead of the flops' own reset),
and it must then be shown that the narrowest pulses still turn the switches fully on.

The early flag's clock path had the same delay cell to cover the flop's setup time. That cell is longer than
the new reset path, so dn would fall before the sampling edge, and it is now a buf_1. The flag still reads
right at ±100 ps in every charge run of the pump bench (pfd_early_errors counts each wrong reading at 100 ps and
more).
