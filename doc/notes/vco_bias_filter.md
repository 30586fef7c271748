# Filter on the oscillator's bias line

The oscillator moves by 0.24 MHz (low mode) and 0.44 MHz (high mode) for each µA of ibias_vco, and the bias
block passed the noise of its PTAT reference into that line up to about 8 MHz, about 88 pA/√Hz at 1 to 5 MHz at
typical. Above the loop's 2.4 MHz bandwidth the loop does not suppress it. In the model's jitter estimate the
bias share was 1.18 and 1.51 ps of the 1.22 and 1.53 ps of device noise, 1.14 and 1.48 ps of it through
ibias_vco.

## Design

The four output units of ibias_vco (Xvco1 to Xvco4 in `circuits/bias.sp`) now take their gate from pgf, which
is pgv low-passed by a 1 MΩ rppd resistor into a 10 pF hv PMOS capacitor to vdd25. The gates draw no current,
so the resistor sets no offset, and the capacitor returns to the source of the mirror devices, so vdd25 moves
the gate and the source together. The filter's corner is about 17 kHz, measured by an AC run from pgv to pgf at
typical, and the filter passes 1.1% at 1.6 MHz.

| Part | Device | Size | Area, estimate |
|---|---|---|---|
| XRf | rppd, 0.5 µm | 1900 µm long, about 1 MΩ | about 2000 µm², folded |
| XCf | sg13_hv_pmos as a capacitor, gate on pgf, in inversion at the mirror's Vsg | W = 200 µm in 20 fingers, L = 10.8 µm | about 2200 µm² |
| XMf | sg13_hv_pmos switch across XRf | 4 / 0.45 µm | |
| XMt1, XCt | 1/64 copy of the 2.5 V reference into 0.5 pF (cap_cmim, 18 × 18 µm) | | |
| XMt2 | reset of the timer while en is low | 0.5 / 0.45 µm | |
| XMt3 to XMt6 | two hv inverters from the timer to the switch gate | | |

The capacitance and resistance were chosen together. The resistor's own noise, filtered by the same capacitor,
falls as 1/(f C √R), so a large resistor with a moderate capacitor is cheaper in area than the reverse for the
same noise above the loop bandwidth. An hv MOS capacitor (7.4 nm oxide) is about three times as dense as
cap_cmim. Its gate current sets no offset: in the operating point pgf equals pgv to within 1 µV. A thin-oxide
capacitor would be denser again, but was not tried, because its gate current into 1 MΩ is the risk. The whole
filter takes about 0.004 mm², small beside the coils.

The filter sits in the bias block and not at the oscillator's tail mirror gate. That gate carries the legs'
Cgd, and every tail code change (the low mode steps from code 3 to 7 at start-up, and every mode retry returns to
code 0) would kick a 1 MΩ node that then holds the error for tens of µs. At the output gates of the bias block
nothing switches.

### Fast start

With the filter alone the line would settle with RC = 10 µs, or 46 µs to 1%. The switch XMf shorts the resistor
until a timer ends. The timer is a 1/64 copy of the 2.5 V reference (gate pgn) charging 0.5 pF, so it starts
when the bias core's current appears, and two hv inverters drive the switch gate to vdd25 when it crosses. While
en is low, XMt2 holds the timer at 0 V, so the switch is on and the filter is ready for the next start. In an
operating point with en high the timer sits at vdd25 and the switch is off, so decks that start from `.op`
(the loop bench's transistor run among them) start with the filter already settled.

## Settling from en

The en-raised cases of `benches/bias_start.cir` (see "Bias and oscillator start-up from the supplies") run the
bias block with the oscillator core and bank (code 7, high mode, band 8) with the four tank nodes held at vdd25
through ammeters, so the tanks carry the whole tail current and nothing oscillates. en rises at 1 µs with a 1 ns edge, the tail current is compared with the deck's own operating point
with en high, and `bench_bias` gives the time after en at which it stays within 1% (`bias_tail_settle_us`).
The table is from runs of the deck by hand in `tools/dev_env.sh` folders on the committed circuit. The blocks
bench's own figures (below) differ from them by at most 1 ns.

| Figure | tt | slow | fast |
|---|---|---|---|
| Tail current, operating point (mA) | 6.689 | 6.728 | 6.475 |
| Within 1% after en (µs) | 0.620 | 0.826 | 0.492 |
| Switch opens after en (µs) | 1.59 | 1.95 | 1.26 |
| Step when the switch opens (%) | -0.15 | -0.09 | -0.21 |
| Left at 8 µs after en (%) | -0.08 | -0.05 | -0.09 |

The step is the switch's charge on 10 pF, and it decays with RC. Without the filter the same deck settles
within 1% 0.358 µs after en at typical. At typical the deck at a 1 ns step ceiling gave the same settling time
(0.620 µs), the switch 1 ns later and the same steps within 0.001%, against the 2 ns run. The runs cost 12 to
20 s of ngspice CPU each.

Every corner settles within 1% well before the sequencer's 2 µs bias step ends and turns the tail on, and the
switch opens inside that step too. The switch's step decays with a time constant of about 9 µs, to some -0.03%
by the end of the band search. At -0.15% it moves the high mode by about 70 kHz (20 ppm), far below a bank step.

## Cold start in the model

The model's parameter file has a new key, `tail_settle`, which the blocks bench takes from
`bias_tail_settle_us`. The loop model holds the oscillator off until en has been high for that long, even when
the logic has turned the tail on. A run that starts with en already high starts with the tail settled. With
every corner's figure inside the 2 µs bias step, the model's cold start does not move. A tail that settled 2.5
µs after en would fail the first mode check, and the model's cold start at 27.2 then grows from 24.04 to
25.34 µs (`test_loop_simulation`, case `cold_start_waits_for_the_tail_current`). `tests/cases/model_parameters_tt.txt`
predates the key and was given the line by hand, from the blocks run at typical on commit c8df62f. The logic
bench on that file still gives 0 failed checks and 2 unreachable targets flagged.

## Runs

Every run is `source tools/dev_env.sh CORNER RUNDIR && build/bin/characterise blocks`, on the schematic with
estimated wire loads. Base is commit bbca946 at typical (1440 s of CPU). The filtered tree is commit c8df62f at
typical, slow and fast (1150, 1020 and 1380 s of CPU, the three side by side on two ngspice processes). Every
figure of the typical run but those below equals the base run's to the printed digits, and the oscillator,
divider, filter and model rows of slow and fast equal the S7 figures in the README (run on commit 1d8f463),
because the oscillator and divider benches drive the oscillator from an ideal reference current. These figures
changed:

| Figure | tt, base | tt | slow | fast |
|---|---|---|---|---|
| bias_start_us, from a 1 µs supply ramp to every output within 1% | 1.039 | 1.356 | 1.628 | 1.157 |
| bias_tail_settle_us (new) | | 0.619 | 0.825 | 0.491 |
| model_jitter_low_bias_ps | 1.182 | 0.312 | | |
| model_jitter_high_bias_ps | 1.505 | 0.314 | | |
| model_jitter_low_ps | 21.27 | 21.24 | | |
| model_jitter_high_ps | 24.65 | 24.61 | | |

The oscillator rows at every corner therefore keep their S7 values: coverage 2204 to 2894 MHz (low) and 2990 to
3893 MHz (high), least overlap 69% (slow), local Kvco, least swing 0.386 V (high mode, slow), both start-ups, and
the largest HBT Vce 1.33 V (fast, output buffer). The model's cold start stays at 24.25, 24.24 and 24.24 µs.

The jitter is a model estimate. Of the bias share, ibias_vco into the oscillator fell from 1.142 to 0.068 ps
(low mode) and from 1.475 to 0.087 ps (high mode). ibias_cp into the pump stays at 0.304 and 0.302 ps, so the
bias share is 0.312 and 0.314 ps, just above 0.3 ps. The bias block's output noise into the oscillator's input
diode (`benches/noise_bias.cir`) fell from 88 to 4.8 pA/√Hz at 2 MHz and from 107 to 23 pA/√Hz at 100 kHz.

The oscillator's own mirror reference (XMR and XRR) is outside the estimate. A `.noise` run of the core with an
ideal reference current gives 4.4 pA/√Hz at 2 MHz referred to ibias. Weighted like the bias line above the
loop bandwidth (a hand calculation, not a model run), that is about 0.06 and 0.08 ps.

## ibias_cp, not filtered

The same filter on ibias_cp would not help. The pump's bias noise reaches the output in band, from 10 kHz to the
loop bandwidth, and the four bias_sink units run near weak inversion, at about 1.4 mS together by hand estimate.
A 1 MΩ resistor's noise below the corner would then be about 180 pA/√Hz of output, against 37 pA/√Hz at 10 kHz
today. By the same hand calculation, keeping that resistor's noise under 5 pA/√Hz at 10 kHz would take about
180 pF with 10 MΩ. This was calculated, not simulated. The pump's line needs a lower noise current per µA
instead (degenerated sinks or a larger reference), which this change does not make.

## Checks

- Operating point with source stepping alone (`.options noopiter gminsteps=0`), bias into its users' diodes:
  converges at tt, slow and fast. pgf differs from pgv by under 0.001, +0.011 and -0.060 mV (leakage into 1 MΩ), which
  moves ibias_vco by at most 0.05%.
- The en-raised cases of `benches/bias_start.cir` (see "Bias and oscillator start-up from the supplies") at tt
  against a run at half its 2 ns ceiling: the settling time agrees within 1 ns, the switch time within 1 ns and
  the steps within 0.001% (tolerance 10 ns and 0.01%).
- `benches/bias_enable.cir` at tt, by hand: the off state is unchanged (ibias_vco 0.06 nA, own supply 8 nA).
  4 to 5 µs after en falls, ibias_vco still carries 0.24 µA against 0.014 µA before, because the 10 pF on pgf
  discharges through the reference diode alone. ibias_cml, at 0.55 µA, is still the slowest output to turn off.
- The loop bench's transistor run (`benches/loop_tencycle.cir`) starts from an operating point with en high, in
  which the switch is off and pgf equals pgv, so its start does not change. Its netlist does change, so its own
  step check stays on the pending list (`loop_step_checks_repaired`). The loop bench was not run on this change.
