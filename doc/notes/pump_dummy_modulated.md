# Dummy node through modulated pulses

With the modulator running, each detector cycle gives a one-sided pulse whose width follows the divider's lag.
An up pulse takes its source away from the dummy node while the sinks still pull on it, and a down pulse the
reverse, so the dummy node receives the pump's current for the pulse's width with the opposite sign to out.
While the loop pulls in, the pulses lean one way and the mean of that current changes from block to block. The
buffer takes the change at first and the trim then takes it off the buffer, and until it does the dummy node
sits off out by the buffer's share. The charge shared at every switch change follows that offset (about 1 fC a
mV).

No change to the pump was kept. A faster trim brought the 16-cycle means within 10 mV at tt and slow, but it
raised the DAC's charge a unit and the loop model's low-mode jitter estimate (below), so the pump is as landed and
the error stands on the pending list.

## Modulated run

benches/pfdcp_modulated.cir holds the detector, the pump at code 25 (the low mode's trimmed code with
PUMP_BASE_LOW at 25) with the DAC off, the filter of circuits/lf.sp and a behavioural oscillator and divider at
N = 20.0713, whose MASH 1-1-1 sequence does not repeat within the run. The pump bench writes the divider's lag,
the running sum of N_k − N from the Verilated modulator less its trend, and the divider edge moves by that many
oscillator periods. The filter starts 20 mV above the lock point, so the loop pulls in through the pulse train,
as after a release. The oscillator gain is the high mode's gain that the pump bench measures, since the run
concerns the pump. The run is 48 reference cycles at trap with a 100 ps ceiling, and it prints the mean of
dmy − out over each 16-cycle block from the start (dummy_error_mv is the one of largest magnitude) and the
trim line's peak-to-peak swing (trim_swing_mv). Every reference edge must find its divider edge within 2 ns.

| Figure | tt | slow | fast |
|---|---|---|---|
| 16-cycle means of dmy − out (mV) | +8.6, −3.4, −13.0 | +17.7, +3.1, −12.0 | +2.9, −4.4, −11.3 |
| dummy_error_mv | −13.0 | +17.7 | −11.3 |
| trim_swing_mv | 10.5 | 11.0 | 11.8 |
| run's CPU (s) | 98.3 | 92.8 | 92.6 |

These come from `source tools/dev_env.sh CORNER DIR; build/bin/characterise pfdcp` on commit e684e7d (schematic,
estimated wire loads, the landed pump). The dummy-node error misses the 10 mV aim at every corner. The added runs
took 102 to 108 s of CPU a corner, over the 90 s they may take, while the machine was loaded (the DC deck took 28 s
against 20 s in the earlier runs, where the same runs took 85 to 86 s). Within each cycle dmy − out swings by about
±200 mV, most of it the pump node's own step on C1, which no buffer of this kind follows.

The run was checked once at tt against a run at half its step ceiling (50 ps, characterise pfdcp-step-check,
commit 6d7df81, with the 2.5 pF trim of the last attempt below): the block means there were +0.9, −2.0 and
−8.0 mV against +0.2, +0.2 and −8.6 mV, up to 2.15 mV apart against the bench's 1 mV tolerance, so the check
fails. The half-ceiling run cost 93 s against 86 s, so a 50 ps ceiling fits the bench's 90 s only with the preset
run shortened, and that run would need its own check at 25 ps. Until then the figures carry about 2 mV of step
error. The check was not repeated on the landed pump.

## Attempts

Hand runs at slow of the same deck (four blocks, the lag from a model of the 20-bit MASH 1-1-1 rather than the
Verilated one), each with one change in a copy of the cell file:

| Change | 16-cycle means of dmy − out (mV) |
|---|---|
| none (10 pF trim capacitor, 1 µm bin gates) | +14.2, +4.3, −1.8, −5.2 |
| filter started at the lock point instead, none changed | +2.9, +2.0 (two blocks; tt −0.9, −3.7; fast −4.9, −5.5) |
| buffer four times as wide | +14.1, +9.4, −0.7, −6.6 |
| dummy-node capacitor 40 pF instead of 10 pF | +15.1, +5.7, −5.1, −4.0 |
| 20 pF between dmy and out | +14.1, +2.6, −15.7, +6.4, and the loop rings (out 0.589 to 0.610 V) |
| trim capacitor 20 pF | +16.2, +12.3, +3.2, −8.0 |
| trim capacitor 5 pF | +11.5, −1.9, −0.3, −2.2 |
| trim capacitor 5 pF, bin gates four times wider | +8.9, −4.2, −2.0, −5.3 |
| trim capacitor 2.5 pF, bin gates four times wider | +5.3, −3.9, −1.6, −4.4 |

A stronger buffer and a larger dummy capacitor leave the block means where they were, because the mean offset
is set by how fast the trim takes a changed mean current, not by the buffer's gain. A capacitor from dmy to out
cuts the in-cycle swing to about ±50 mV but acts as part of C1 above the buffer's bandwidth and upsets the loop.

## The faster trim and the pump figures

The last attempt (2.5 pF trim capacitor, bin gates of 4 µm NMOS and 8 µm PMOS) was run through the whole pump
bench. Its modulated run gave block means of +0.2, +0.2 and −8.6 mV at tt, +7.1, −4.4 and −6.2 mV at slow and
−0.8, −0.5 and −10.8 mV at fast, with the trim line swinging 19 to 22 mV. The narrow bin gates and the buffer's
input gates low-pass the pump node's 150 mV steps unevenly, which left bin some 3 mV above out on average, and
the smaller capacitor lets the trim take a changed mean current within a few cycles.

tools/bench_pump.cpp at each corner on commit 6d7df81, against S8 (commit e403f48, whose circuits are those of
the parent commit 8934d41):

| Figure | tt | slow | fast |
|---|---|---|---|
| static_phase_error_ps | 24.46 (24.7) | 15.86 (16.1) | 40.26 (40.4) |
| ref_spur_dbc | −76.84 (−76.6) | −73.88 (−73.5) | −80.35 (−80.9) |
| cp_linearity_pct | 4.66 (5.39) | 7.92 (8.67) | 3.97 (4.16) |
| cp_iup_ua / cp_idn_ua (code 16) | 1620.5 / 1619.4 (1620 / 1619) | 1562.1 / 1562.3 (1562 / 1562) | 1696.5 / 1694.5 (1697 / 1695) |
| cp_mismatch_max_pct | 0.45 (0.45) | 1.07 (1.07) | 0.32 (0.32) |
| cp_dac_source_fc / cp_dac_sink_fc | 31.98 / 24.68 (30.3 / 23.0) | 39.10 / 30.80 (39.2 / 30.7) | 23.22 / 17.60 (22.4 / 16.7) |
| pfd_overlap_ps / pfd_qwin_ps | 421 / 592 (421 / 592) | 605 / 833 (605 / 833) | 309 / 431 (309 / 431) |

The DC currents, the mismatch, the static phase error and the spur stay where they were. The DAC's charge a unit
rose by 1.7 fC at tt and 0.8 to 0.9 fC at fast, and stayed within 0.1 fC at slow. A hand run of the tt DAC deck
with the 10 pF trim capacitor and the wide bin gates gave 30.68 / 23.37 fC, so most of the rise comes from the
faster trim, which now takes each code step's change of the DAC's idle current off the dummy node before the
next window. The charge runs' departure from a line fell by 0.2 to 0.8 points.

The blocks bench at tt on that pump (characterise blocks, commit e6fa248) then gave a low-mode jitter estimate of
1.51 ps against S8's 1.32 ps, because the model's cancellation fell from 12.2 to 10.5 dB with the larger DAC
charge (residue 1.33 against 1.11 ps). The high mode gave 1.62 ps (1.63). That misses the 1.4 ps stretch aim
that S8 met, and the DAC figures were to stay where they were, so the change was taken back. A trim that is fast
for the dummy node's mean but does not follow the DAC's code steps within a cycle (for example a 5 pF capacitor,
which gave 8.9 mV at slow with the wide bin gates in a hand run) was not run through the benches.
