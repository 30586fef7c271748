# Cancellation that adds jitter

The first random jitter estimate at typical (`characterise blocks` at tt, run S7 on commit 1d8f463) gave 21.3 ps
in the low mode and 24.7 ps in the high mode, against 1.8 ps. Device noise gave only 1.22 and 1.53 ps. The rest
was the modulator's residue, which the cancellation DAC made larger than without it (4.85 and 3.83 ps
uncancelled), so the model printed -12.8 and -16.2 dB of cancellation.

The cause is the DAC code's timing. The logic launches res0..res5 on the falling divider edge, and the divider
output is high for only about 8 oscillator cycles (2.4 to 3.2 ns), while qwin is 3.4 ns wide at typical. The
divider falls again inside the window in 74% of the low mode's windows and in every high-mode window, so the DAC
delivers the next residue's code for the rest of the window. The sign-LMS then sees an error that does not belong
to the code it adapts and drives the gain up (rms code 7.6 and 9.6, against 6.7 and 5.0 with the code held).

The first two rows below are from S7. The others are from `build/bin/cancel_study` on the parameters of a typical
blocks run at commit 9845155, before the pump changes, where the first two rows came out within 0.2 dB of S7's:

| Variant | Low mode (dB) | High mode (dB) |
|---|---|---|
| As timed now | -12.8 | -16.2 |
| Code held through qwin | 7.1 | 7.3 |
| Code held, qwin a seventh as wide with the same charge a code | 12.1 | 12.5 |
| The same with half the DAC unit | 12.5 (gain at its ±30 unit limit) | 16.7 |

The fix is not in the tree yet. The code must be held through qwin, either by a divider output that stays high
longer than qwin plus the modulator's phase error, or by a register in the pump that the end of qwin clocks. The
narrower window and the finer DAC unit are needed on top of that to reach the 15 dB that the jitter budget takes.
Until then the jitter rows stay on the pending list.
