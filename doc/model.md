# Loop model

The loop model in `model/` runs the PLL as a sequence of events around the control logic, which is
`rtl/thudra_ctrl.sv` Verilated into the build. Reference edges come every 8 ns. Divider edges come where the
oscillator's phase reaches the running sum of the moduli that the logic sends on `p`. Between two events every
input to the filter is constant, so the filter's node voltages and the oscillator's phase are solved exactly, and
the oscillator is never stepped at its own rate. The logic sees the model's clk_ref and clk_div edges and the
detector's outputs, and drives the band, mode, tail, pump code, DAC code and preset back into the model.

The figures it gives are the bandwidth and phase margin after trim, the peak down-spread, the cold-start lock
time, the modulator's share of the jitter and, in the blocks bench at typical, an estimate of the random jitter.
Every figure is a model figure.

## Running it

You build the model with the rest of the C++ (`make cpp`). The build needs Verilator on the PATH and stops at the
configure step without it. You then run the command on a parameter file:

    build/bin/loop_model tests/cases/loop_model_synthetic.txt

It prints one `name = value` line a figure on standard output and its progress on standard error, and exits
non-zero with a message when the file is missing or wrong, a lock point cannot be found or a run does not lock.

| Figure | Meaning |
|---|---|
| model_bw_low_min_mhz, model_bw_low_max_mhz | least and largest unity-gain frequency of the open loop at 19.52, 20.0 and 20.48 |
| model_bw_high_min_mhz, model_bw_high_max_mhz | the same at 26.56, 27.2 and 27.84 |
| model_pm_low_min_deg, model_pm_high_min_deg | least phase margin over the same channels |
| model_spread_low_pct, model_spread_high_pct | peak down-spread at 20.0 (low) and 27.2 (high), spread at its register defaults |
| model_lock_time_us | cold start from reset release to a settled loop, the later of the two modes (see Cold start) |
| model_lock_time_low_us, model_lock_time_high_us | the same at 20.0 in the low mode and at 27.2 in the high mode, spread on |
| model_jitter_mash_low_ps, model_jitter_mash_high_ps | estimate of the uncancelled modulator's jitter at the oscillator, 10 kHz to 60 MHz, spread off, largest over the mode's three channels |

A run of the command takes about 3.5 s of CPU, most of it in the two cold starts of about 70 µs of loop time each.

To watch one cold start instead of taking its figures, you run the trace on a parameter file and plot it:

    build/bin/start_trace tests/cases/model_parameters_tt.txt build/quick
    tools/plot_start.sh build/quick build/quick/cold_start_tt.png

`make quick` runs the two. The trace runs from reset release at the register defaults to 32 µs after lock and
samples the loop once a reference period. It keeps a read of STATUS queued on the register port, so its
sequencer state lags by a reference cycle or two. It exits non-zero when the file is missing or wrong or the loop
does not lock within 40 µs.

| File | Columns |
|---|---|
| cold_start_trace.txt | time (s), frequency over the last period and over the last 64 (Hz, 0 before there are that many), vctrl (V), band, mode (0 off, 1 low, 2 high), pump code, preset, lock, sequencer state |
| cold_start_events.txt | time (s) and name of the first mode check, band search, release and lock, and of the trace's end |

## Parameter file

The file holds one `key value...` line a setting, in SI units, with `#` starting a comment. Every key below is
required except the pump bases, which default to the register reset values, and a key given twice, an unknown key
or a value that does not parse stops the read with the file name and line.

| Key | Unit | Meaning |
|---|---|---|
| c1, r2, c2, r3, c3 | F, Ω | filter: C1 pump node to ground, R2 + C2 pump node to ground, R3 pump node to vctrl, C3 vctrl to ground |
| reference_frequency | Hz | reference |
| pump_unit | A | pump's DC current a code step (Icp = pump_unit × code) |
| pump_mismatch | | (Iup − Idn)/Icp; up is Icp(1 + m/2) and down Icp(1 − m/2) |
| overlap | s | time both pump outputs stay on after the later edge |
| dac_unit, dac_window | A, s | DAC sink current a code step, and the qwin width after each reference edge |
| dac_source_ratio | | the DAC source's current a code over the sink's; optional, 1 when left out |
| preset_voltage | V | the preset's middle level, while preset is high and preset_low and preset_high are low |
| preset_low_voltage, preset_high_voltage | V | the preset's low and high levels, selected by preset_low and preset_high |
| preset_settle | s | time for vctrl to come within 2 mV of the high level after a step from the low level under preset, with the real filter |
| divider_delay | s | oscillator edge to clk_div edge |
| divider_high_cycles | cycles | oscillator cycles that clk_div stays high |
| phase_error_threshold | s | the detector's timer T_pe: a pulse that outlasts it raises phase_error, and a dn pulse is cut there |
| tail_settle | s | from en rising to the oscillator's tail current within 1% (`bias_tail_settle_us` of the bias bench) |
| pump_base_low, pump_base_high | code | optional, 25 each |
| vctrl MODE v0 v1 ... | V | vctrl points of the mode's table, increasing |
| frequency MODE CODE f0 f1 ... | Hz | frequency of the bank code at each vctrl point, every code 0 to 15 of both modes |
| charge LAG Q | s, C | optional, measured net charge of one detector cycle per pump code step against the divider's lag |
| noise NAME KIND f1 S1 f2 S2 ... | Hz, unit²/Hz | optional device noise source (see Random jitter) |

`tests/cases/loop_model_synthetic.txt` is a test case, not a corner. It has the filter of `circuits/lf.sp` and
tables from a smooth tuning law that gives 101 and 137 MHz/V at 0.6 V, the gains the sliced varactor is meant to
reach. The bench drivers fill the same structure (`ModelParameters`) from the benches of a corner.

The blocks bench and the loop bench's comparison fill the structure through one function. It takes the pump's DC
currents at one code and the charge run's curve at vctrl 0.6 V, and scales both by the bias block's ibias_cp over
the 50 µA that the pump decks feed from an ideal source, because the pump mirrors that current. The blocks bench
gives it code 20, the varactors' capacitance at 0.6 V, the bias block's preset and the divider bench's timing, and
the comparison gives it the settling run's own code, capacitance, held preset and divider timing.

`write_parameters` writes the structure back in this form, with every value to 17 digits so that a read gives the
same numbers, after a header of comment lines. The blocks bench (`characterise blocks`) uses it to leave
`model_parameters.txt` in its run folder, with the corner, the command and the commit in the header, so you can
run `loop_model` or the logic bench on a corner's blocks without running them again.

## Equations

The filter's state is the pump node v1, the C2 voltage v2 and vctrl v3. With a constant pump current i,

    C1 dv1/dt = i − (v1 − v2)/R2 − (v1 − v3)/R3
    C2 dv2/dt = (v1 − v2)/R2
    C3 dv3/dt = (v1 − v3)/R3

and the oscillator's phase φ in cycles follows dφ/dt = f(v3). The tables are interpolated linearly in vctrl, so on
one segment f = a + k·v3 and the four states with a constant fifth form a linear system dz/dt = M z. Each step
uses z(t + h) = exp(M h) z(t), with the exponential by scaling and squaring. When vctrl leaves a table segment the
step is cut there by bisection, so the phase stays exact. Beyond the table's ends (0.3 and 0.9 V in the corners'
sets) the frequency is held at the end value, never extrapolated.

The pump node is clamped at ground and at the 1.2 V supply. When a step would carry it past a rail, the step is
cut where it reaches the rail by bisection, and from then on the node stays there while the zero node and vctrl
discharge into it through R2 and R3. It leaves the rail at the first event at which the current into it, the
pump's current plus the currents through R2 and R3, turns back inward. The zero node and vctrl lie between the
pump node's values, so they never pass a rail.

While preset is high the preset buffer drives the pump node toward the selected level (preset_voltage, or
preset_low_voltage with preset_low, or preset_high_voltage with preset_high) with a first-order settle,
dv1/dt = (V_level − v1)/τ, and the pump's current is lost in the buffer. The zero node and vctrl follow through R2
and R3 as above, so a level change that leaves C2 charged elsewhere takes R2·C2 and more to settle. τ is found by
bisection, once a run, as the value that brings vctrl from the low level to within 2 mV of the high level at
exactly preset_settle (90.1 ns for 0.5 µs with the filter of the corners' sets).

The pump current is the sum of Icp(1 + m/2) while up is on, −Icp(1 − m/2) while down is on, the DAC current
(the source units res[5:0] × dac_unit × dac_source_ratio less the sink units res[11:6] × dac_unit) while qwin is
open, and the correction for a measured
charge curve. With a curve, the detector cycle's charge is made equal to code × Q(lag) by a current over the
overlap time after the reset, so the curve's shape is kept while the bulk of the charge lands where the ideal
currents put it. Outside the curve's range it is extended along its end segments.

The detector is tri-state. The first edge turns its output on, the second turns the other on, and both fall
`overlap` after the second edge. An edge that comes while both are on is lost. A dn pulse that is still alone
phase_error_threshold after the divider edge that started it is cut there, and the detector is held with both
outputs low until the next rising reference edge, which only releases the hold and starts no up pulse. Divider
edges during the hold are ignored. An up pulse is never cut. This is the pump's fast stop when the reference goes
missing. The logic's inputs come from the detector:

| Input | Model |
|---|---|
| early | 1 when the last cycle's divider edge came before its reference edge |
| charge_up | sign of the net charge into the pump node from the end of one qwin to the end of the next, set when qwin closes |
| phase_error | set when a pulse (up or dn) is still on phase_error_threshold after its first edge, and cleared on the second rising reference edge after that, so it is high for at least one reference cycle |

The divider counts oscillator cycles from the moment the oscillator starts. When the phase reaches the count,
clk_div rises `divider_delay` later. The logic is clocked on that edge, and the `p` it shows then sets the next
count to 16 + p cycles. clk_div falls after divider_high_cycles more cycles, and the logic is clocked again, which
launches `res`. The oscillator runs when en is high, the tail code is not 0 and exactly one of mode_a and mode_b is
high, but not before tail_settle has passed since en rose, so the cold start includes the bias line's settling.
A run that starts with en already high starts with the tail settled. mode_b selects the high table, and band
selects the code.

The bandwidth and margin use the linear loop of `model/loop_filter.h` at each channel's lock point. The pump code
is base(mode)·(N0/N)² rounded and limited to 8 to 31, as the channel arithmetic forms it. The pump current a code
step is the least-squares slope of the whole charge curve when the file has one, and pump_unit when it has none.
The whole curve is fitted because the modulator's phase steps in lock reach its outer points. The band is the code
whose range middle, the mean of its frequencies at the preset's low and high levels, lies nearest
N(1 − depth/2)·fref, the search target, as the logic's two-level search picks it. Kvco is the slope of that
code's table segment at the vctrl where it reaches the target. N in the loop gain is the target ratio.

### Cold start

The cold-start figure is the time from reset release to a settled loop, not to the lock flag. The run is cut into
back-to-back windows of 125 reference cycles from reset release. A window is settled when the oscillator's mean
frequency over it (its phase change over the window's time) lies within 50 ppm of the mean of the modulator's
word over the window's reference edges times fref, and when the mean lag of the divider's rising edges behind
their reference edges lies within 20 ps of its final value, which is the mean over the run's last eight windows.
A window before the modulator runs, or one with a reference edge that no divider edge pairs with, is never
settled. The figure is the start of the first window from which every window to the end of the run is settled.
The run starts with the register defaults and the channel written in the bias step, goes on for 40 µs after the
lock flag rises, and longer if needed, so that it ends at least 10 µs after the figure. The lock flag must rise
within the run, or the run fails. The word is the profile's output, which the logic shows to the model, so the
figure holds with the spread on. Because the windows are counted from reset release, the figure falls on a whole
microsecond plus the 4 ns offset of the first reference edge.

The peak down-spread is taken from a cold start that is watched for 40 µs after the lock flag, more than one
32 µs triangle.
The oscillator's frequency is averaged over 64 reference cycles at every reference edge, and the figure is the
largest fall of that average below N·fref. The average cuts 0.8% of the depth off the triangle's tip.

The modulator's jitter is estimated from 2^17 moduli of the Verilated `mash111` at the channel word. Their running
sum less N is the divider's phase error x in oscillator cycles. Its one-sided spectrum (Welch, Hann, 16384-point
segments) is multiplied by the closed loop's low-pass |G/(1 + G)|² at the lock point and summed over 10 kHz to
60 MHz, which gives the rms jitter as x_rms/f0. For an ideal MASH 1-1-1 the same figure is
sqrt(2∫L(f)|H(f)|²df)/(2π f0), with L(f) = (2π)²/(12 fref)·(2 sin(πf/fref))⁴ the single-sideband phase noise of
the quantisation error. The modulus noise is shaped by the sixth power of the sine, and taking it as phase removes
two powers. The figure leaves out the cancellation DAC, so it is the uncancelled share.

## Random jitter

The random jitter rows are a model estimate built from simulated sensitivities and device noise. ngspice's
devices make no noise in a transient, so no figure here comes from a noisy run of the loop, and the jitter of a
noiseless run is never taken as random jitter. Each block's noise comes from a `.noise` run at its operating
point, the oscillator's from its impulse sensitivity function (ISF), and the modulator's from the event model
running the logic. Each is turned into a phase noise density at the oscillator through the closed loop at the
lock point, and integrated from 10 kHz to 60 MHz, both sidebands, as sqrt(2∫L(f)df)/(2π f0). The shares are
added as uncorrelated, root sum of squares. The reference is taken as noiseless.

The blocks bench makes the estimate at typical only, where the rows are, after its other model rows and with the
same parameters. It works at the middle channel of each mode (N = 20.0 low, 27.2 high) with the spread off, at
the band, vctrl and pump code of that channel's lock point. At the slow and fast corners it prints no jitter
figures. To repeat the estimate without the rest of the bench, run it in the folder of a blocks run, which keeps
the parameters it used in `model_parameters.txt`:

    source tools/dev_env.sh tt RUNDIR
    build/bin/characterise jitter

### Sources

| Source | Deck | Taken as |
|---|---|---|
| pump | `benches/noise_pump.cir` | output noise current of `cp` with out held at the lock vctrl, in three states. Up and down both on holds for a share d = (overlap + mean divider lag)/Tref of each period, and all off for the rest less qwin; such a state keeps d of its white floor (its density at fref/2), which the window's harmonics fold back, and d² of its flicker, which only the window's mean passes. The DAC alone, at the rms code of the modulator run, keeps qwin/Tref of its noise spread evenly up to fref/2, since its code changes sign from one window to the next |
| filter | `benches/noise_filter.cir` | noise voltage at vctrl from `lf`, with the varactors as a noiseless capacitor of the model's C3 |
| bias | `benches/noise_bias.cir`, `benches/noise_vco_bias.cir` | output noise current of `bias` into copies of the pump's and the oscillator's input diodes. Into the pump, it goes through the pump's own transfer from its bias input in the same three states. Into the oscillator, it goes through the oscillator's gain from its bias line (Hz/A), which two runs at 1% below and above the reference current give |
| divider | `benches/noise_div.cir` | edge jitter of the CML-to-CMOS converter, driven by a 0.3 V differential sine at f0/4: its output noise at the switching point, referred to the input through the gain at 1 MHz, over the input's slope; white and sampled once a reference period |
| oscillator | `benches/noise_vco_isf.cir`, `benches/noise_vco_point.cir` | ISF of each tank from 10 differential kicks of 80 fC each (20 in one transient), 24.1 cycles apart so that their phases walk once round the cycle; each kick's phase step is read from lines through 6 zero crossings before it and 6 from 14 periods after it. The differential noise current of each tank comes from `.noise` at f0 with the four tank nodes held at 8 points of the running cycle. The free-running phase density is Σ⟨Γ²S⟩/(2πf)² |
| modulator | event model | the oscillator's phase at each reference edge over 2^16 cycles, from 40 µs after lock, with CONTROL at enable, cancel_on and adapt_on and the spread off; its trend is removed and its Welch spectrum (16384-point segments, 7.6 kHz bins) is summed over the band |

| Kind | Phase at the oscillator per unit of source |
|---|---|
| pump_current (A) | Z(f)·Kvco/(jf)/(1 + G) |
| vctrl_voltage (V) | Kvco/(jf)/(1 + G) |
| oscillator_phase (rad) | 1/(1 + G) |
| divider_timing (s) | 2π f0·G/(1 + G) |

The parameter file's `noise` lines are read but not used here, since the sources come from the runs above.
G is the open-loop gain of `model/loop_filter.h` at the lock point, with the local Kvco and the trimmed pump code.
`model/jitter.h` holds the transfers and integrals and `tools/bench_noise.cpp` the runs. The ISF transient runs
at 200 time steps a cycle with trap integration. Its charge kicks are placed from the frequency that the two bias
runs measure, so that they cover the cycle evenly.

The oscillator's share takes only the white noise at f0 through ⟨Γ²⟩. Its flicker upconversion, the correlation
between the two tanks' noise and noise at the harmonics are left out. The loop suppresses the oscillator's
noise below its bandwidth, where these would matter most. The noise of the oscillator's own tail mirror
reference (XMR and XRR inside `vco_core`) and the detector's own noise are not included. Referred to ibias, that
mirror reference gives 4.4 pA/√Hz at 2 MHz at typical, about as much as the filtered bias line
(`doc/notes/vco_bias_filter.md`).

### Figures

| Figure | Meaning |
|---|---|
| model_jitter_low_ps, model_jitter_high_ps | every share together |
| model_jitter_MODE_pump_ps, _filter_ps, _bias_ps, _divider_ps, _osc_ps | each device source's share |
| model_jitter_MODE_modulator_ps | the modulator's residue with the cancellation as the logic and the pump time it |
| model_jitter_MODE_uncancelled_ps | the same run with cancel_on and adapt_on clear |
| model_cancellation_MODE_db | 20 log of the uncancelled over the cancelled modulator share |
| model_cancellation_held_MODE_db | the same with the DAC holding the code it had when qwin opened |
| model_qwin_code_changes | DAC code changes while qwin is open, over both modes' cancelled runs (2^16 cycles each) |

model_jitter_mash_low_ps and model_jitter_mash_high_ps stay beside these. They are the uncancelled share from the
modulus sequence alone, the largest over each mode's three channels.

### Cancellation

The DAC code for divider edge m is launched on the falling clk_div edge after edge m - 1, and qwin (0.59 ns at
typical, 0.83 ns at slow) closes before clk_div falls again, no sooner than 1.7 ns after the reference edge. The
model counts every change of the DAC's output while qwin is open (model_qwin_code_changes), which must be 0. The
logic splits a code c into 31 - floor(c/2) source units and 31 + ceil(c/2) sink units, which both run in every
window. The DAC's charge a unit comes from the pump bench's DAC charge run at the same corner, on the logic's own
pairs of units: dac_unit is the sink's charge a unit over qwin and dac_source_ratio the source's over the
sink's.

`build/bin/cancel_study PARAMETERS N [WINDOW_SCALE CHARGE_SCALE]...` runs one channel with the cancellation
changed one step at a time, each over 2^16 reference cycles, with the gain started at its ideal value. On the
committed typical parameter set, a balanced DAC of the pump's window and design charge a code (0.575 ns,
43.1 fC) cancels 16.5 dB at N = 20.0 and 17.2 dB at N = 27.2, where the code held through the earlier 3.4 ns
window gave 8.0 and 7.4 dB. The narrow window puts the DAC's charge close to the detector's pulse, so the phase
at the next reference edge sees less of their difference. Half the charge a code of the earlier DAC and a 9-bit
residue fraction keep the rounding's share small. With the sign and magnitude that came before, a source
stronger than the sink left charge in proportion to |residue|, which reaches the loop at low frequency: a source
3% stronger cut 16.8 dB to 8.1 dB. With both halves in every window it leaves a fixed charge instead, which the
loop takes up with its static phase. `doc/notes/jitter_cancellation_timing.md` has every variant.

### Results at typical

These are model estimates from `.noise` and the ISF at typical, from `build/bin/characterise blocks` with
`source tools/dev_env.sh tt RUNDIR` (schematic, with estimated wire loads), at commit bbca946 before the bias
line's filter and at commit c8df62f with it. The blocks bench took 1440 and 1150 s of CPU on a loaded machine.
The cancellation study is `build/bin/cancel_study RUNDIR/model_parameters.txt N` on the parameters of a run at
commit 9845155, at commit 6169fcd.

| Figure (ps) | Low, bbca946 | Low, c8df62f | High, bbca946 | High, c8df62f |
|---|---|---|---|---|
| model_jitter_MODE_ps | 21.27 | 21.24 | 24.65 | 24.61 |
| pump | 0.248 | 0.248 | 0.249 | 0.249 |
| filter | 0.042 | 0.042 | 0.043 | 0.043 |
| bias | 1.182 | 0.312 | 1.505 | 0.314 |
| bias, into the pump | 0.304 | 0.304 | 0.302 | 0.302 |
| bias, into the oscillator | 1.142 | 0.068 | 1.475 | 0.087 |
| divider | 0.083 | 0.083 | 0.062 | 0.062 |
| oscillator | 0.158 | 0.158 | 0.104 | 0.104 |
| device sources together | 1.22 | 0.44 | 1.53 | 0.42 |
| modulator, as timed | 21.23 | 21.23 | 24.61 | 24.61 |
| modulator, uncancelled | 4.85 | 4.85 | 3.83 | 3.83 |
| model_jitter_mash_MODE_ps | 5.19 | 5.19 | 3.84 | 3.84 |

With the DAC code changing inside qwin these runs missed the rows' 1.8 ps on the modulator's share. The bias line into the
oscillator was the largest device source, because the oscillator moves by 0.24 and 0.44 MHz for each µA of
ibias_vco. Its noise is now low-passed at about 17 kHz in the bias block, which leaves 0.07 and 0.09 ps. The
printed bias share is the root sum of squares of both bias lines, and it is now set by ibias_cp into the pump
(0.30 ps), which the loop passes in band. It stays just above 0.3 ps (0.312 and 0.314 ps).

| Cancellation variant (ps) | Low mode | High mode |
|---|---|---|
| uncancelled | 4.851 | 3.828 |
| as timed, code launched on the falling divider edge | 20.965 (-12.7 dB) | 24.559 (-16.1 dB) |
| as timed, model divider without its modulus latency | 4.851 (the gain adapts to zero) | 3.828 (the same) |
| code held through qwin | 2.129 (7.2 dB) | 1.647 (7.3 dB) |
| code held, ideal gain, no adaptation | 2.095 | 1.644 |
| code held, qwin one seventh as wide | 1.204 (12.1 dB) | 0.904 (12.5 dB) |
| the same with half the DAC unit | 1.145 (12.5 dB, code limited) | 0.560 (16.7 dB) |

The cancellation was then reworked. The runs below are `characterise blocks` in a folder made by
`source tools/dev_env.sh tt RUNDIR` at commit 212958a (schematic, with estimated wire loads), in 10.6 minutes and
1301 s of ngspice CPU with THUDRA_VCO_THREADS=1 on the shared machine. The other columns are the run at commit
4753e95, with the DAC's sign and magnitude, and the one at commit 9845155, with the 3.4 ns window.

| Figure (ps) | Low, 212958a | High, 212958a | Low, 4753e95 | High, 4753e95 | Low, 9845155 | High, 9845155 |
|---|---|---|---|---|---|---|
| model_jitter_MODE_ps | 1.51 | 1.67 | 6.25 | 3.38 | 21.00 | 24.61 |
| pump | 0.368 | 0.341 | 0.276 | 0.253 | 0.246 | 0.246 |
| filter | 0.042 | 0.043 | 0.042 | 0.043 | 0.042 | 0.043 |
| bias | 1.234 | 1.540 | 1.197 | 1.508 | 1.179 | 1.503 |
| divider | 0.083 | 0.062 | 0.083 | 0.062 | 0.083 | 0.062 |
| oscillator | 0.158 | 0.104 | 0.158 | 0.104 | 0.158 | 0.104 |
| modulator, as timed | 0.770 | 0.530 | 6.125 | 3.014 | 20.96 | 24.56 |
| modulator, uncancelled | 4.850 | 3.827 | 4.850 | 3.827 | 4.85 | 3.83 |
| model_cancellation_MODE_db (dB) | 16.0 | 17.2 | -2.0 | 2.1 | -12.7 | -16.1 |
| model_jitter_mash_MODE_ps | 5.19 | 3.84 | 5.19 | 3.84 | 5.19 | 3.85 |

Both rows now come within the 1.8 ps limit, not within the 1.4 ps stretch. model_qwin_code_changes is 0 in
both newer runs. The device sources come to 1.30 and 1.58 ps. Of these the bias line into the oscillator's tail
is the largest: the oscillator moves by 0.24 and 0.44 MHz for each µA of its reference current, and the bias
block's output noise below the line's 8 MHz filter corner reaches the tail unfiltered. The DAC's own noise gives
0.27 and 0.25 ps of the pump's share, because both of its halves run in every window. The estimate leaves out the
DAC's departure from a line (8.7% at typical) and the reference spur of the fixed charge that its source's excess
puts in every window.

The two changes come together in run S8 (`.ci/run` on commit e403f48, blocks bench at tt), with the pump bases
at 25:

| Figure (ps) | Low, S8 | High, S8 |
|---|---|---|
| model_jitter_MODE_ps | 1.32 | 1.63 |
| pump (the DAC's own noise included) | 0.424 | 0.386 |
| filter | 0.045 | 0.045 |
| bias (into the pump / into the oscillator) | 0.553 (0.549 / 0.072) | 0.505 (0.496 / 0.093) |
| divider | 0.079 | 0.059 |
| oscillator | 0.165 | 0.109 |
| modulator, as timed | 1.108 | 1.494 |
| modulator, uncancelled | 4.538 | 3.531 |
| model_cancellation_MODE_db (dB) | 12.2 | 7.5 |

Both rows are met, and the low mode meets the 1.4 ps stretch as well. model_qwin_code_changes is 0. The
cancellation is lower than in the run at commit 212958a, which had the pump bases at 20 and the model's earlier
pump gain. The cause has not been isolated. The bias share into the pump grew from 0.30 ps to about 0.5 ps in the
same step.

![Phase noise by source at typical](img/jitter_sources_tt.png)

`tools/plot_jitter.sh RUNDIR doc/img/jitter_sources_tt.png` draws the plot from the run's `jitter_sources.txt`.
The plot is from S8's blocks run at typical.

## Driving the logic

`ControlLogic` queues register writes and reads and presents one a reference cycle, from the fourth reference edge
after release. A read lands in `reads()` with its address once the register block has returned it. `RunOptions`
can stop the reference for a time (`reference_stop`, `reference_stop_length`). Neither the detector nor the logic
sees a reference edge in that time, while the oscillator and the divider run on. The run holds its parameters by
reference, so a bench can change an oscillator table between two calls of `run_until`, and the change takes
effect from the next event.

## What is not modelled

- The oscillator starts at once at the table's frequency when it is switched on. Its start-up time, its amplitude
  and the tail code beyond off and on are not modelled, so a mode never fails to start unless the tables make the
  mode check miss.
- The frequency depends on vctrl, band and mode alone, with no drift, pulling or noise.
- The pump's currents do not depend on the pump node's voltage except through a measured charge curve and the
  clamp at the rails, where the node stops as if its current source had no headroom left.
- The preset buffer is a first-order settle with no slew limit and no offset, with the default levels and
  settling time until the preset's bench gives them.
- The DAC's charge a code is each sign's mean over the charge run's codes, so its departure from a line (9% at
  typical) is left out, and so is the time its current lags qwin. qwin starts at the reference edge.
- The divider delay is the same for every modulus, and the reference is noiseless.
- The divider takes the modulus shown after an edge for the period that starts at that edge, one period earlier
  than the transistor divider, unless `RunOptions::registered_modulus` is set. The jitter runs set it
  (`doc/notes/model_modulus_latency.md`).

## Tests

| Test | What it checks |
|---|---|
| test_model_parameters | the test case reads with its preset levels, a missing preset key, swapped levels, a level above the supply or a zero settling time fails, a missing, empty or garbled file fails (missing key, bad number, unknown or repeated key, negative part, short or missing table row, bad mode or noise kind, one-point curve), a written file reads back to the same numbers with its header first, a bad set or folder is not written, table interpolation, slope, lock voltage and nearest code by hand |
| test_loop_simulation | matrix exponential by hand, the state update against Z(1 MHz) within 0.1%, detector edges and early, a 2.4 ns dn pulse that raises nothing, a 2.5 ns dn pulse cut at its timer with phase_error raised and the detector held through a divider edge until the next reference edge, which starts no up pulse, phase_error cleared on the second reference edge after it rose, an up pulse of 3 ns never cut, the preset's time constant bringing vctrl from 0.35 V to exactly 2 mV below 0.85 V at 0.5 µs (more than 10 mV short at 0.25 µs, and the same from above), the pump node on its own exponential and the zero node against its closed form through R2 to 1e-9 V, the three levels reached in 2 µs each, the pump node clamped at 1.2 V by an unended up pulse with the zero node charging toward it on R2·C2 (to 0.1 mV), clamped at ground by the DAC sinking and never below, the oscillator at the table's end frequency (to 1e-9) with vctrl at 0.1 and 1.1 V, a 100 ps reference step on a straight tuning law against the continuous closed loop (zero crossing within 4%, overshoot within 10%, largest difference under 8 ps), a charge curve on the ideal line changing nothing and one of twice its slope moving the zero crossing earlier, cold start through the logic settled within 20 to 30 µs, a table that no code reaches, which must fail, exactly 375 of 500 reference edges of each kind in 4 µs with 1 µs stopped, and register reads of the reset values, a write and a clamped write |
| test_jitter | a white density through a first-order low-pass against its closed form within 1e-4, the jitter of that density, log-log interpolation of a source and refusal of a backwards, negative or one-point source, each loop transfer far inside and outside the loop (2πN/Icp, 2π f0, Kvco/f, 1), a tone in the phase record against A/√2/f0 within 1%, white phase against its band share within 3%, the sampled timing density, the DAC spread against a known average, a noise file read and a missing, garbled, NaN or backwards file refused, phase steps of a sine with known steps at known phases found within 2e-5 rad, ISF interpolation round the cycle, and the held-code cancellation lowering the modulator's residue on the test case, and DAC code changes inside qwin counted (more than half the windows at 3.5 ns with a 2.35 ns high time, none at 0.5 ns or with the code held) |
| test_loop_figures | least and largest picked in both orders and over channels in both orders, pump trim by hand, lock point at the local slope, Welch scaling against the variance, L(f) by hand, the uncancelled MASH jitter from the Verilated sequence against the closed form within 8% at 27.2 and 20.48, peak down-spread of a known triangle |
| test_bench_logic | the settling measure on a synthetic run, frequency 1000 ppm off to 10 µs and the lag 100 ps off to 12 µs settled at 12.004 µs, and at 15.004 µs with the frequency off longer; 40 ppm and 15 ps of either sign settled, 60 ppm or 30 ps not; a run too short, a last window still off, a missing divider edge and no modulator word never settled; the drift file read against its numbers, the slow file taken against its 125 °C table, a missing, garbled, incomplete or two-code file refused; the worst-placed channel by hand in both table orders, and none in a window no pair reaches |
| test_start_trace | (besides the trace's own checks) the trace's lock event at the cold start's lock flag within 8 ns, and the settled figure after the release and before the flag |

## Results on the test case

These are model figures on `tests/cases/loop_model_synthetic.txt`, which is not a corner, from
`build/bin/loop_model tests/cases/loop_model_synthetic.txt` at commit 405d08d (3.4 s of CPU). They show that the
model runs, not that the design meets its rows. The bandwidths rose from the earlier run because the band is now
picked by its range middle, which on this file's wide synthetic tables is another code.

| Figure | Value |
|---|---|
| model_bw_low_min_mhz, model_bw_low_max_mhz | 2.6025, 3.0774 |
| model_bw_high_min_mhz, model_bw_high_max_mhz | 2.8627, 3.0761 |
| model_pm_low_min_deg, model_pm_high_min_deg | 59.458, 59.460 |
| model_spread_low_pct, model_spread_high_pct | 0.5028, 0.4997 |
| model_lock_time_us (low, high) | 34.004 (34.004, 27.004), lock flag at 28.49 and 28.26 µs |
| model_jitter_mash_low_ps, model_jitter_mash_high_ps | 5.792, 4.236 (estimate, uncancelled) |

On this file the low mode's mean divider lag creeps toward its final value for about 13 µs after the release, so
its settled figure lies past the specification's 30 µs. The file has no dac_source_ratio and none of the measured
curves of a corner, and its DAC takes 85.7 fC a code (25 µA for 3.5 ns) against about 23 fC in S8's sets, while
the start gains assume 43.1 fC. That points at the cancellation's gain still adapting, which was not checked. On the corners' parameter sets of run S8
(`tests/cases/model_parameters_tt.txt`, `_slow.txt`, `_fast.txt`, with the preset keys at their defaults) the same
command at commit 405d08d (25e9954 for tt) gives these cold-start figures, which are model figures on schematic parameters:

| Set | model_lock_time_low_us | model_lock_time_high_us | lock flag, low and high |
|---|---|---|---|
| tt | 22.004 | 21.004 | 28.48, 28.26 µs |
| slow | 22.004 | 21.004 | 28.48, 28.26 µs |
| fast | 21.004 | 21.004 | 28.48, 28.26 µs |

The tt row comes from S8's typical set, run at commit 25e9954. The earlier typical set (blocks at commit 4509e9e, before the
cancellation's split DAC) gave 33.004 µs in the low mode, for the same slow creep of the lag.
