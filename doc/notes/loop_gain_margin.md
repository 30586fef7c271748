# Bandwidth margin on the cancellation's pump

The pump bases were set to 25 on the pump before the cancellation's changes, where the blocks bench's model took
a charge gain of 1.564 fC/ps at code 20 at typical and left the bandwidth at least 9% inside 1.875 to 3.125 MHz at
every corner (run G1, `characterise blocks` at commit 4509e9e).

The cancellation then narrowed qwin to 0.59 ns and made the DAC's sources and sinks switch onto out in every
window, with 96 and 48 µm window switches. The charge run at vctrl 0.6 V now gives 1.439, 1.429 and 1.470 fC/ps at
tt, slow and fast, about 8% less. The blocks bench's model follows the measured gain, so the least bandwidth at
slow fell to 1.886 MHz in the high mode and 1.918 MHz in the low mode, 0.6% and 2.3% above the specification's
1.875 MHz, while the largest at fast fell to 2.654 MHz (run S8, `.ci/run` at commit e403f48, schematic, model).

The rows still pass, but the margin at slow is too slim for a loop that must hold over corners. The fix is to set
both pump bases to 27, which the same scaling puts about 8% inside both limits (2.04 MHz at slow, 2.87 MHz at fast,
an estimate from the bandwidth's proportion to the pump current, not a run). It has not been made, because the
bases reach the logic's reset values, its testbenches, the model's defaults and the committed parameter set, and
every corner's blocks run must confirm it. The miss stands on the pending list as `loop_gain_margin`.
