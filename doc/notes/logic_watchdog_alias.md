# Reference watchdog flagged a running reference

## What failed

In the logic bench on the fast parameter set of run S8, the worst-placed low-mode channel (N = 20.0628, spread
on) lost lock once, at 62.1 µs, although vctrl stayed between 0.58 and 0.82 V, no window counted outside 255 to
257 (LAST_COUNT read 255) and phase_error never rose. STATUS read back ref_lost set, with the reference running.

## Cause

The watchdog toggled a flop on every reference edge and watched it on clk_div through two flops. In lock clk_div
runs at the reference's rate, so the toggle is sampled once a period. The triangle had just taken the modulator's
word through 20.000, where the MASH left the divider edges alternately about 0.3 ns before and 0.5 ns after the
reference edges. A sample just before edge k and the next one just after edge k + 1 read the toggle after edges
k − 1 and k + 1, which is the same value, and so on for as long as the pattern lasted. After 27 quiet samples the
watchdog set ref_lost, which clears lock and the pump code at once.

## Fix

The toggle now changes on every second reference edge. Sampled once a period with edges anywhere within half a
period of the reference, it changes at least every third sample, so no locked pattern can hold it. The limit of
27 quiet cycles stays, and the flag now comes 30 to 32 clk_div cycles after the last reference edge (30 and 31 in
tb_thudra_ref_watchdog, 240 ns in the logic bench). tb_thudra_ref_watchdog gained a case with the divider edges
alternately 0.3 ns early and 0.5 ns late over 2000 cycles. It counted one false flag on the earlier watchdog and
none on this one. The bench case passes on the fixed logic.
