# Cancellation that adds jitter

The first random jitter estimate at typical (`characterise blocks` at tt, run S7 on commit 1d8f463) gave 21.3 ps
in the low mode and 24.7 ps in the high mode, against 1.8 ps. Device noise gave only 1.22 and 1.53 ps. The rest
was the modulator's residue, which the cancellation DAC made larger than without it (4.85 and 3.83 ps
uncancelled), so the model printed -12.8 and -16.2 dB of cancellation.

The cause was the DAC code's timing. The logic launches the code on the falling divider edge, and the divider
output is high for only about 8 oscillator cycles (2.4 to 3.2 ns), while qwin was 3.4 ns wide at typical. The
divider fell again inside the window in 74% of the low mode's windows and in every high-mode window, so the DAC
delivered the next residue's code for the rest of the window. The sign-LMS then saw an error that did not belong
to the code it adapted and drove the gain up (rms code 7.6 and 9.6, against 6.7 and 5.0 with the code held).

The first two rows below are from S7. The others are from `build/bin/cancel_study` on the parameters of a typical
blocks run at commit 9845155, before the pump changes, where the first two rows came out within 0.2 dB of S7's:

| Variant | Low mode (dB) | High mode (dB) |
|---|---|---|
| As timed then | -12.8 | -16.2 |
| Code held through qwin | 7.1 | 7.3 |
| Code held, qwin a seventh as wide with the same charge a code | 12.1 | 12.5 |
| The same with half the DAC unit | 12.5 (gain at its ±30 unit limit) | 16.7 |

## Attempts

Each attempt below names its commit and its runs. The study runs are `build/bin/cancel_study PARAMETERS N
[WINDOW_SCALE CHARGE_SCALE]...` at N = 20.0 and 27.2, each variant over 2^16 reference cycles, on the committed
typical parameter set `tests/cases/model_parameters_tt.txt` (from commit d38c958) unless said otherwise. A scale
pair multiplies qwin and the DAC's charge a code, and the gain starts from its ideal value through the mode's
GAIN_START register. All figures are model estimates.

### 1. Narrow window, finer and wider DAC code, finer residue (logic and model)

The window was made short enough to close before the divider falls, rather than adding a register in the pump.
A register clocked by the end of qwin would need the next code ready before the window ends, which the falling
edge gives only when the window is wider than the divider's high time, and such a window cancels poorly. With
the code launched on the falling edge as before, the code stays put through any window that closes within
1.7 ns of the reference edge (8 cycles at 3.48 GHz less two periods of modulator lead).

The code grew to 7 bits (res[5:0] magnitude, res[6] sign, limit ±62), so that half the charge a code fits the
low mode's gain. The MASH residue grew from 6 to 9 fraction bits, because its own rounding error is white at the
detector and neither the error feedback nor the DAC removes it. The start gain became the mode's GAIN_START
register (0x08 low, 0x0A high, per pump code step) times the pump code.

Commit a976ef6, with the model counting DAC code changes while qwin is open:

| Variant (low / high mode) | Residue 6 fraction bits (ps) | Residue 9 fraction bits (ps) | Code changes in qwin |
|---|---|---|---|
| uncancelled | 4.851 / 3.828 | 4.851 / 3.828 | 0 |
| qwin 3.42 ns as timed | 20.950 / 24.570 | 20.935 / 24.553 | 35278 / 65536 |
| code held through qwin | 2.126 / 1.644 | 1.939 / 1.629 (8.0 / 7.4 dB) | 0 (held) |
| qwin × 0.25, charge × 1 | 1.261 / 0.940 | 0.981 / 0.907 (13.9 / 12.5 dB) | 0 |
| qwin × 0.25, charge × 0.5 | 1.092 / 0.626 | 0.808 / 0.584 (15.6 / 16.3 dB) | 0 |
| qwin × 0.143, charge × 0.5 | 1.104 / 0.559 | 0.719 / — (16.6 dB low) | 0 |
| qwin 0.575 ns, 43.1 fC a code (× 0.168, × 0.504) | | 0.726 / 0.530 (16.5 / 17.2 dB) | 0 |

The last row is the pump design that followed: 75 µA units in a 0.58 ns window. The Icarus test
(tb_thudra_cancel) counts no code change in 4000 windows of 0.8 ns, qwin at slow, at each mode's shortest high
time (3.13 ns at 20.48, 2.30 ns at 27.84) with every divider edge moved by its own phase error. `make rtl-test`,
`make unit` and `make logic-bench` passed.

### 2. The pump built to it, and the DAC measured (circuits)

Commit c6bfe73 narrowed the window in circuits/pfd.sp to 10 squares of rppd and a 4 × 4 µm cap_cmim and gave
circuits/cp.sp a 7-bit DAC of 75 µA units, bit buffers, window switches of 96/48 µm with inv_8 drivers, and a
trim leg five times as large, because every DAC unit outside its window runs into the dummy node. A new DAC charge
run (benches/pfdcp_dac.cir) in the pump bench sets one code a reference cycle, with reference and divider edges
together, and takes the charge a code of each sign. `characterise pfdcp` one corner at a time (tt, slow and fast,
281, 294 and 265 s of ngspice CPU) gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| pfd_qwin_ps | 586 | 829 | 427 |
| cp_dac_source_fc (charge a code, sourcing) | 32.9 | 45.7 | 24.6 |
| cp_dac_sink_fc | 29.7 | 40.0 | 22.7 |
| cp_dac_design_fc (75 µA × qwin) | 43.9 | 62.2 | 32.0 |
| cp_dac_source_sink_pct | +10.9 | +14.3 | +8.5 |
| cp_dac_linearity_pct (one code's charge a code against its sign's mean, codes 4, 16, 48) | 9.1 | 20.4 | 9.9 |

The DAC gives about 30% less charge than its design, because its current takes about 0.25 ns to follow qwin
through the window drivers and the switches, and it gives it unevenly: the sources deliver 11% more than the
sinks at typical, and the charge a code falls from code 16 to code 48 by 13% (source) and 7% (sink). Hand runs
of the same deck at typical on the way there gave about 11 fC a code at +16 with nand2_1 and inv_1 window
drivers and 32/16 µm window switches, and 33.5, 30.3, 23.5 and 28.0 fC a code at +16, -16, +48 and -48 with the
inv_8 drivers on those switches.

With one gain for both signs, the model on the committed parameter set with the measured window (0.58 ns), the
sink's 49.1 µA a code and the source-over-sink ratio (`dac_source_ratio`) gives at N = 20.0 (commit 4753e95):

| Source over sink | Modulator (ps) | Cancellation (dB) |
|---|---|---|
| 1.00 | 0.704 | 16.8 |
| 1.03 | 1.907 | 8.1 |
| 1.06 | 3.521 | 2.8 |
| 1.15 | 8.301 | -4.7 |

An unequal source and sink leaves charge in proportion to |residue|, which the loop sees at low frequency, so
the DAC must match within about 1% for the 15 dB. Two ways of adapting the imbalance in the logic were tried in
the model and dropped:

- A gain for each sign (commit c6bfe73) gave 8.86 and 3.56 ps with the wide window (as timed and held, against
  20.9 and 1.94 ps with one gain) and 11.66 ps with a matched narrow DAC, against 0.70 ps. The loop's own static
  phase takes up most of a wrong imbalance, so the comparator sees it only through the difference between the
  mean and the median of |residue|, and each sign's step noise makes the gains wander.
- A common gain with an imbalance adapted at a sixteenth of its step (not committed) gave 3.59 ps at a ratio of
  1.15 and 5.66 ps at 1.00.

Static phase error (9.7, 13.8 and 22.3 ps), reference spur (-77.6, -78.3 and -76.9 dBc) and the pump's other
figures stay within their limits. The pump's power rose from 4.2 to 10.1 mW at typical, because the DAC's
4.7 mA of sources and sinks now run all the time through the dummy node, and the trim leg takes 1 mA more.

The DAC charge run is a transient with logic edges, so it was checked once at typical against the same deck at
half its step ceiling (50 ps) and half its guide spacing (7.5 ps), run by hand in the pfdcp run folder with the
bench's sources and guide written again by a script. The full-step copy reproduced the bench's charges within
0.03 fC. The half-step run moved no cycle's charge by more than 0.38 fC, the source's charge a code by 0.01% and
the sink's by 0.06%, against a tolerance of 0.2% of the charge a code.

### 3. The blocks bench with sign and magnitude

`characterise blocks` at tt on commit 4753e95 (THUDRA_VCO_THREADS=1, 13.8 minutes and 1160 s of ngspice CPU),
with the model taking the DAC's measured sink current a code (50.7 µA over 0.586 ns) and source-over-sink ratio
(1.109) from the new charge run:

| Figure | Low mode, N = 20.0 | High mode, N = 27.2 | S7 low | S7 high |
|---|---|---|---|---|
| model_jitter_MODE_ps | 6.25 | 3.38 | 21.3 | 24.7 |
| modulator, as timed (ps) | 6.13 | 3.01 | 21.2 | 24.6 |
| modulator, uncancelled (ps) | 4.85 | 3.83 | 4.85 | 3.83 |
| model_cancellation_MODE_db | -2.0 | +2.1 | -12.8 | -16.2 |
| device sources together (ps) | 1.24 | 1.53 | 1.22 | 1.53 |
| rms DAC code | 18.4 | 13.6 | 7.6 | 9.6 |

model_qwin_code_changes is 0 over both modes' 2^16 cycles, and no window sees the divider fall. The modulator's
share falls by 10.8 and 18.3 dB from S7, but the cancellation itself still takes little, because of the DAC's
imbalance: the same model with the imbalance removed gives 16.8 dB (attempt 2).

### 4. Source and sink in every window

A study DAC (`cancel_study`, commit 2cf7b25) that sources 31 + ceil(c/2) units and sinks that less c in every
window, on the parameters of attempt 3's run (measured ratio 1.109, with its charge curve), gave 0.832 ps
(15.3 dB) at N = 20.0 and 0.491 ps (17.8 dB) at N = 27.2, against 6.13 and 3.01 ps with sign and magnitude. The
source's excess then adds a fixed charge to every window, which the loop's static phase takes up, rather than one
that follows |residue|.

Commit 212958a builds it. The logic sends source units res[5:0] = 31 - floor(c/2) and sink units
res[11:6] = 31 + ceil(c/2), so the two add up to 62 or 63 and differ by the code. The pump takes 6 source and 6
sink bits (src0..src5, snk0..snk5) and opens both window switches in every window. The DAC charge run now sets
the logic's own pairs of units ((31, 31), (39, 23) and (23, 39), (55, 7) and (7, 55), (33, 29) and (29, 33), and
the DAC off), so that it measures the DAC as it runs. The model takes the source and sink charge a unit from it.
On attempt 3's parameters the product gives 0.720 ps (16.6 dB) and 0.492 ps (17.8 dB) in `cancel_study`.

`characterise pfdcp` one corner at a time (355, 361 and 307 s of ngspice CPU):

| Figure | tt | slow | fast |
|---|---|---|---|
| cp_dac_source_fc / cp_dac_sink_fc (a unit, both running) | 30.3 / 23.0 | 39.2 / 30.7 | 22.4 / 16.7 |
| cp_dac_source_sink_pct | +32.0 | +27.4 | +33.8 |
| cp_dac_linearity_pct (mirrored pairs against their mean) | 8.7 | 11.9 | 1.9 |
| charge of the (31, 31) window less the DAC off (fC) | 228 | 261 | 175 |
| static_phase_error_ps (DAC off) | 24.7 | 16.1 | 40.4 |
| ref_spur_dbc (DAC off) | -76.6 | -73.5 | -80.9 |

Both window switches now toggle in every window, and the static phase error at fast rose from 22.3 to 40.4 ps,
still within the 50 ps limit.

The changed charge run was checked again at typical against half its step ceiling and guide spacing, as in
attempt 2: the full-step copy reproduced the bench's charges within 0.33 fC, and the half-step run moved the
source's charge a unit by 0.04% and the sink's by 0.11%, against 0.2%.

With both halves running, the sources give a third more than the sinks, so the window carries a fixed 228 fC at
typical. The loop takes that up with its static phase, about 160 ps at the charge run's 1.44 fC/ps, which the
pfdcp lock runs (DAC off) do not see. Neither that offset nor the reference spur with the DAC running has been
simulated.

`characterise blocks` at tt on commit 212958a (THUDRA_VCO_THREADS=1, 10.6 minutes and 1301 s of ngspice CPU),
with the model taking 38.8 µA a sink unit over the 0.592 ns window and a source-over-sink ratio of 1.320 from the
run's own DAC charge run:

| Figure | Low mode, N = 20.0 | High mode, N = 27.2 |
|---|---|---|
| model_jitter_MODE_ps | 1.51 | 1.67 |
| modulator (ps) | 0.770 | 0.530 |
| modulator, uncancelled (ps) | 4.85 | 3.83 |
| model_cancellation_MODE_db | 16.0 | 17.2 |
| device sources together (ps) | 1.30 | 1.58 |
| pump share (ps), of it the DAC's own noise | 0.368, 0.269 | 0.341, 0.248 |
| rms DAC code | 21.3 | 15.9 |
| mean divider lag (ps) | 259 | 193 |

model_qwin_code_changes is 0. Both rows come within the specification's 1.8 ps, not within the 1.4 ps stretch.
The device sources are now the larger part, most of it the oscillator's bias line (finding 25). The DAC's own
noise grew with its current, since both halves run in every window. The model leaves out the DAC's 8.7%
departure from a line, and the pump's lock runs do not see the fixed charge of the running DAC.

## State

The code no longer changes inside qwin (0 changes in the model's jitter runs and in the Icarus test), the LMS
starts from the mode and pump code, the rounding keeps its error feedback, and the model cancels 16.0 and 17.2 dB
at typical, so the jitter estimate is 1.51 and 1.67 ps. The DAC's sources and sinks run together in every window,
which turns their imbalance into a fixed charge. That charge (228 fC at typical, 261 fC at slow) moves the loop's
static phase by about 160 ps while the cancellation runs, and neither that nor the reference spur it brings has
been simulated. A trim of the source against the sink is the next step for it. The model leaves out the DAC's
departure from a line (8.7% at typical, 11.9% at slow).
