# Phase detector, pump and filter

## Phase detector (circuits/pfd.sp)

The detector is the usual tri-state pair of sg13g2_dfrbp_1 flops with D tied high, clocked by ref and div
through matched buf_1 cells. A nand2 of both outputs resets them directly, so up and dn overlap for about
0.4 ns at typical (the flops' reset-to-Q delay and the drivers) and narrow phase errors still reach the pump as
full pulses (see pump_reset_overlap.md). Each of up, upb, dn and dnb has its own buf_8 driver. upb and dnb come from
the flops' Q_N outputs, which lead Q by one inverter.

qwin is a self-resetting flop started by ref. An RC of rppd and cap_cmim from its output to its reset sets the
width to 3.51 ns at typical (2.76 ns fast, 4.43 ns slow), see pump_qwin.md. early is a
flop clocked by the up flop (through two buf_1 cells that cover part of its setup time) and sampling the down
flop, so it is high when the divider edge came first.

| Port | Direction | Meaning |
|---|---|---|
| ref, div | in | 1.2 V CMOS clocks, rising edges compared |
| up, upb | out | pump up switch drive and its complement |
| dn, dnb | out | pump down switch drive and its complement |
| qwin | out | cancellation window, high for a fixed time after each ref edge |
| early | out | high when the divider edge came before the reference edge |

## Pump (circuits/cp.sp)

The pump steers binary groups of 100 µA units (code 8 to 31 gives 0.8 to 3.1 mA) between out and a dummy
node. Each group has its own switch pair, scaled with the group, and is turned off by switching its gates to
the rail, so the code costs no headroom. Preset leaves the groups on and instead opens the four switch drives
and clamps them to the idle state, so every group runs into the dummy node and the bias lines see nothing at
release (see pump_preset_release.md).

Three amplifiers keep the currents matched:

- The servo integrates the difference between a replica branch's midpoint and out onto the up-source gate
  line, so up and down match at the drain voltage that out presents.
  It takes out through the buffer's input (bin), which is vpreset while preset is high (see pump_preset_state.md).
- The dummy-node buffer follows out (or vpreset while preset is high, when it also drives out through a
  transmission gate).
- The dummy-node trim integrates the dummy node's remaining error against bin onto its own sink leg, which
  works against a fixed 200 µA source, so the buffer carries no DC current and the DAC's units stay on the
  replica's bias lines (see pump_dac_ratio.md).

The cancellation DAC has six binary bits of 75 µA sources (src0..src5) and six of 75 µA sinks (snk0..snk5). Its
units steer into out only while qwin is high, and into the dummy node otherwise. The logic sets the source and
sink about 31 units each and differing by the code, so a source stronger than the sink adds a fixed charge,
which the loop's static phase takes up, rather than one in proportion to the code's magnitude. qwin is 0.59 ns
wide at typical, so that it closes before the divider output falls again and the code stays put through it. A
75 µA step in that window is 44 fC by design, and the DAC charge run measures 32.9 fC sourcing and 29.7 fC
sinking (one side alone), because the DAC's current lags qwin by about 0.25 ns (jitter_cancellation_timing.md).
The window, and so the step, changes by −27% to +41% over the corners, which the gain adaptation absorbs.

| Port | Meaning |
|---|---|
| up, upb, dn, dnb | switch drives from the detector |
| qwin | DAC window from the detector |
| out | pump output to the filter |
| code0..code4 | pump current in 100 µA units, 8 to 31 |
| src0..src5, snk0..snk5 | DAC source and sink units |
| preset, vpreset | filter preset and its target voltage |
| ibias | 50 µA sunk by the bias block, into a PMOS diode from vdd |
| vdd, vss | 1.2 V supply |

## Filter (circuits/lf.sp)

The filter is sized by the loop model from the measured oscillator: C1 6.78 pF, R2 1.71 kΩ, C2 138 pF and
R3 1.04 kΩ for Icp 2.0 mA (code 20). The pump's benches use it unchanged. pump_filter.md records the placeholder
it replaced.

## Benches

tools/bench_pump.cpp runs these decks at the corner it is given, one ngspice process at a time:

| Deck | What it measures |
|---|---|
| gain_high_v2, gain_high_code | the oscillator's high-mode code nearest 3.40 GHz at vctrl 0.6 V, and that code at 0.3 and 0.9 V (measure_vco_gain in tools/bench_vco.cpp) |
| pump_dc | benches/pfdcp_dc.cir: Iup and Idn with out held at 0.3 to 0.9 V in 0.1 V steps, codes 8, 16, 20 and 31, up and down on the same instance; on a fifth instance the DAC at full scale with its window held open, sourcing and then sinking |
| pump_charge_03, _06, _09 | benches/pfdcp_charge.cir: detector and pump at code 20 into the filter, settled at vctrl 0.3, 0.6 or 0.9 V, with one phase case a 16 ns cycle (0, ±100, ±400 and ±700 ps, signs alternating); the charge of each case, up and dn widths, early and the qwin width |
| pump_dac | benches/pfdcp_dac.cir: detector and pump at code 20 into the filter at vctrl 0.6 V with reference and divider edges together, one DAC code a 16 ns cycle (0, 0, +16, −16, +48, −48, +4, −4), a positive code on the sources alone and a negative one on the sinks alone, each set halfway between two windows; the charge of each cycle, the qwin width, and the source and sink bits checked at every window (mismatch samples leave it out) |
| pump_lock_03, _06, _09 | benches/pfdcp_lock.cir: integer lock at code 20 around a behavioural phase integrator (the measured Kvco, ÷27) with lock placed at vctrl 0.3, 0.6 and 0.9 V, started at that point's zero-charge phase with the filter at vctrl; the mean reference-to-divider offset, the 125 MHz component of vctrl and the pump's supply power |

The phase-error threshold runs (pfd_perr_probe, pfd_perr_up and pfd_perr_dn) follow the charge runs at each
corner. The preset levels, the modulated pulse train and the reference stop are not part of the CI bench, because
no row of the specification judges them. `make pump-review` runs them at tt, slow and fast (`characterise
pump-review`, with the oscillator's gain, a charge run at 0.6 V cut to its first four cases for the zero-charge
phase, and the perr probe that places the stop's step guide), runs the DC deck on mismatch samples 1 to 8, and
writes the figures to doc/pump_review.md.

The DC deck used to be written by the bench program. As a plain deck it gives the same currents, within
6·10⁻⁷ of their value at typical and 10⁻⁸ in mismatch sample 1, run by hand against the decks that S6 wrote at
commit 24b89ea.

The lock deck was written by the bench program too. benches/pfdcp_lock.cir keeps that deck's order of elements,
so a mismatch sample draws the same devices, and the bench writes the step guide into pfdcp_lock_guide.inc. At
typical the bench printed the same static phase error, spur, pump power and perr level to their six digits as with
the written deck (commit 3d0a8b6 against f848001), and static_phase_drift_ps moved by 10⁻⁶ ps. Mismatch samples 1
and 7 gave the same figures, apart from a 10⁻⁵ ps change of the drift in sample 7.

The charge deck leaves the pump node free, so each pulse moves it through C1 as in the loop. The bench writes
the divider source and the step guide into pfdcp_charge_cases.inc in the run folder before each run. The
charge of a case is the current from the pump into the filter, integrated over the case's own 16 ns. A line is
fitted to charge against phase by least squares, and its largest residual is given in percent of the line's
charge at 0.7 ns.

| Figure | Meaning |
|---|---|
| pfdcp_kvco_mhz_per_v | (f(0.9 V) − f(0.3 V)) / 0.6 V of the chosen code |
| cp_iup_ua, cp_idn_ua | code 16, out 0.6 V |
| cp_mismatch_max_pct | largest up/down difference in percent of their mean, over codes 8, 16, 20 and 31 and out 0.3 to 0.9 V |
| cp_dac_ratio_pct | DAC source over sink less one, in percent, largest magnitude over out 0.3 to 0.9 V |
| cp_linearity_03_pct, _06_pct, _09_pct | largest departure of charge against phase from its line at each vctrl |
| cp_linearity_pct | the worst of the three |
| cp_charge_gain_fc_per_ps | slope of that line at vctrl 0.6 V |
| pfd_overlap_ps | mean of the up and dn widths at zero phase, vctrl 0.6 V |
| pfd_qwin_ps | cancellation window width at zero phase |
| cp_dac_source_fc, cp_dac_sink_fc | DAC charge a code, sourcing and sinking, the mean over codes 4, 16 and 48 of each sign after the code-0 charge, from the DAC charge run at vctrl 0.6 V; the loop model takes the sink's over qwin as its DAC unit and the ratio of the two |
| cp_dac_design_fc | 75 µA times pfd_qwin_ps, the charge a code that the start gains assume |
| cp_dac_charge_error_pct | the mean of source and sink against cp_dac_design_fc, in percent |
| cp_dac_source_sink_pct | source over sink less one, in percent |
| cp_dac_linearity_pct | largest departure of one code's charge a code from its sign's mean, in percent |
| pfd_early_errors | early readings that are wrong at 100 ps and more, over the three charge runs |
| static_phase_error_ps | worst magnitude of the three lock offsets |
| static_phase_drift_ps | worst change between the last two 4-cycle windows of a lock run |
| ref_spur_dbc | worst of 20 log10(Kvco V1 / (2 fref)) |
| pump_power_mw | pump supply at vctrl 0.6 V |

V1 is fitted together with a straight line over the last 4 reference periods, so a control voltage still
settling does not leak into it. The lock runs last 9 reference cycles and are judged on the last 4. Because
each starts at the zero-charge phase of its own vctrl with the filter at that voltage, it starts settled, and
static_phase_drift_ps shows what settling is left. The lock runs of 20 cycles from one common start phase moved
by up to 10 ps between their last two windows, because R2·C2 is 236 ns and the runs lasted 160 ns.

`characterise pfdcp-step-check` repeats the charge and lock runs at vctrl 0.6 V with half the guide spacing and
half the step ceilings, and compares them (see pump_step_check.md).

For a mismatch sample, signoff gives the same command a header that loads the kit's mismatch libraries
(mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch) with `.option seed=N`, and sets
SIGNOFF_SEED to N. `source tools/dev_env.sh tt DIR N` writes the same header for a run by hand. ngspice keeps the first seed option it reads, so the header's seed holds in every deck. The
decks take the seed from the header alone, and the bench stops with an error when SIGNOFF_SEED is set and the
header sets no seed or a different one. Because every instance is a
different pump under mismatch, the DC deck measures up and down on one instance for each code.

The draws follow the order of the kit instances in a deck, so a change of a device's size keeps a sample's draws,
while an added or removed device moves every draw after it. The charge and lock decks place the reference and
divider inverters, pfd, cp and lf in the same order, so both see the same detector and pump. The DC deck's
instances are other pumps.

In a mismatch sample signoff judges only static_phase_error_ps. The bench then leaves out the DC deck, whose
currents no later run uses, and cuts each charge run to its
first four cases (the warm-up, zero and ±100 ps) and prints a line that names what it left out. Those cases
bracket the zero-charge phase that starts the lock run, and a case's charge does not depend on the cases after
it, so the lock runs start from the same phase as with the full charge runs and give the same offsets. The
linearity figures and cp_charge_gain_fc_per_ps are not printed for a sample. The lock runs cannot simply start
from the typical corner's zero-charge phase. The samples' zero-charge phases at vctrl 0.9 V spread over 47 ps in
the clean-clone run S6, and with the loop's crossover near 2.8 MHz a start that far off has not settled within
the run's 9 cycles. The DC deck cannot supply the start either, since its pumps are other instances than the
lock deck's.

## Results

Schematic figures from `characterise pfdcp`, one run at each corner, tt and slow at commit ccf6cc3 and fast at
commit 367c1a3 (same netlists and bench, the step check's comparison moved into a tested function).

| Figure | tt | slow | fast |
|---|---|---|---|
| pfdcp_kvco_mhz_per_v | 132.0 | 130.6 | 131.8 |
| cp_iup_ua / cp_idn_ua (code 16, 0.6 V) | 1621.0 / 1619.4 | 1562.5 / 1562.3 | 1697.1 / 1694.6 |
| cp_mismatch_max_pct | 0.62 | 0.91 | 0.45 |
| cp_dac_ratio_pct | 3.88 | 23.1 | 2.86 |
| cp_linearity_03_pct / _06_pct / _09_pct | 2.32 / 0.75 / 3.83 | 3.73 / 1.92 / 7.10 | 2.27 / 1.32 / 0.90 |
| cp_charge_gain_fc_per_ps | 1.625 | 1.626 | 1.631 |
| pfd_overlap_ps | 423 | 618 | 309 |
| pfd_qwin_ps | 3419 | 4396 | 2685 |
| pfd_early_errors | 0 | 0 | 0 |
| static phase error at vctrl 0.3 / 0.6 / 0.9 V (ps) | +5.7 / −7.7 / −27.0 | −13.4 / −13.2 / −1.1 | +21.8 / +5.0 / −18.3 |
| static_phase_error_ps | 27.0 | 13.4 | 21.8 |
| static_phase_drift_ps | 0.21 | 1.08 | 0.48 |
| ref_spur_dbc (worst) | −70.3 | −66.5 | −69.6 |
| pump_power_mw (vctrl 0.6 V) | 4.24 | 3.87 | 4.66 |
| ngspice CPU of the whole bench | 521 s | 520 s | 532 s |
| wall time on the shared machine | 8 min 44 s | 8 min 42 s | 8 min 54 s |

The bench before these changes took 600 s of ngspice CPU and 10 min 7 s at typical (commit d6dfadd, same
machine).

With the 0.59 ns window and the DAC of 6 source and 6 sink bits of 75 µA units (commit 212958a), one run at each
corner:

| Figure | tt | slow | fast |
|---|---|---|---|
| pfdcp_kvco_mhz_per_v | 137.9 | 124.6 | 144.8 |
| cp_mismatch_max_pct | 0.45 | 1.07 | 0.32 |
| cp_dac_ratio_pct (DC, full scale) | 4.31 | 23.5 | 2.84 |
| cp_linearity_03_pct / _06_pct / _09_pct | 3.84 / 0.55 / 5.39 | 4.46 / 1.54 / 8.67 | 4.16 / 2.05 / 0.34 |
| cp_charge_gain_fc_per_ps | 1.439 | 1.429 | 1.470 |
| pfd_overlap_ps | 421 | 605 | 309 |
| pfd_qwin_ps | 592 | 833 | 431 |
| cp_dac_source_fc / cp_dac_sink_fc | 30.3 / 23.0 | 39.2 / 30.7 | 22.4 / 16.7 |
| cp_dac_design_fc | 44.4 | 62.5 | 32.3 |
| cp_dac_charge_error_pct | −40.0 | −44.0 | −39.6 |
| cp_dac_source_sink_pct | +32.0 | +27.4 | +33.8 |
| cp_dac_linearity_pct | 8.7 | 11.9 | 1.9 |
| static phase error at vctrl 0.3 / 0.6 / 0.9 V (ps) | +24.7 / +9.7 / +3.0 | +0.7 / −2.8 / +16.1 | +40.4 / +21.3 / +9.2 |
| static_phase_error_ps | 24.7 | 16.1 | 40.4 |
| static_phase_drift_ps | 0.86 | 1.18 | 0.67 |
| ref_spur_dbc (worst) | −76.6 | −73.5 | −80.9 |
| pump_power_mw (vctrl 0.6 V) | 10.11 | 9.28 | 11.07 |
| ngspice CPU of the whole bench | 355 s | 361 s | 307 s |

The lock runs hold the DAC off, so their static phase error leaves out the fixed charge that the source's excess
over the sink puts in every window while the cancellation runs (228, 261 and 175 fC). With both window
switches toggling in every window the static phase error at fast rose from 22.3 ps (commit c6bfe73) to 40.4 ps.
The DAC charge run was checked at typical against a run at half its step ceiling and guide spacing, on the
logic's pairs of units at commit 212958a: the source's and sink's charge a unit moved by 0.04% and 0.11%,
against the 0.2% it is held to (jitter_cancellation_timing.md). The pump's power rose by about 6 mW, because the DAC's 4.7 mA of sources and sinks run all the time (into the
dummy node outside the window) and its trim leg takes 1 mA more. The mismatch samples were not run on these
circuits. The static phase error is positive when the divider edge comes after the reference edge.

Mismatch sample 6 at typical was run by hand with a header made like signoff's sample headers (mos_tt_mismatch,
res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch, `.option seed=6`, SIGNOFF_SEED=6), at commit 367c1a3.
The first loop's netlists gave 51.9 ps of static phase error in this sample.

| Figure | Sample 6 |
|---|---|
| cp_mismatch_max_pct | 2.63 (code 8, out 0.9 V) |
| cp_dac_ratio_pct | 3.92 |
| cp_linearity_03_pct / _06_pct / _09_pct | 1.69 / 1.11 / 4.31 |
| pfd_overlap_ps | 424 |
| static phase error at vctrl 0.3 / 0.6 / 0.9 V (ps) | −3.0 / −15.8 / −28.1 |
| static_phase_error_ps | 28.1 |
| static_phase_drift_ps | 0.83 |
| ref_spur_dbc | −72.0 |

The other seven samples were not run.

The DAC ratio at slow is set by headroom. At out 0.9 V and 1.14 V the DAC's sources sit behind two PMOS switches
and deliver 555 µA against 722 µA of sink (−23.1%), and at 0.3 V the sinks fall short by the same mechanism
(+9.4%). Between 0.5 and 0.6 V the ratio is within 1.4% at every corner.

The figures above predate the circuit changes for the mismatch samples. The bench's figures with them are in
pump_static_phase_mismatch.md.

## Open points

- The DAC is only run at code zero in the charge and lock runs. Its source/sink ratio leaves the 1% range
  near the ends of the out range, most at slow (see pump_dac_ratio.md).
- The charge against phase departs from a line by more than 1% at vctrl 0.3 and 0.9 V at every corner (see
  pump_charge_linearity.md).
- The step check of the charge run fails its 0.2% charge tolerance (see pump_step_check.md).
- Mismatch sample 1 at typical meets the 50 ps static phase error with little margin after the servo and trim
  amplifiers were enlarged (see pump_static_phase_mismatch.md). The 2% up/down mismatch that is left in its pump
  has not been traced.
- The preset deck (benches/pfdcp_preset.cir) was not rerun after the servo amplifier's loads and the trim leg
  changed.
- The pfdcp bench runs the oscillator, so its entry in signoff/thudra.toml must list coil_pi, vco_core and
  vco_bank among its cells, or the gain decks find no vco subcircuits under signoff.
