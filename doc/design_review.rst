Design review
=============

The plan was reviewed before design work started, by reviewers who had only the requirements and the plan. Each
finding below was shown with a failing case. The table gives the case in short, its severity, the fix that the
plan took, and the test or run that covers it. The last column says whether that test exists in this tree yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The MASH 1-1-1 noise through a 2.5 MHz third-order loop integrates to 3.9 ps rms at 2.44 GHz and 2.7 ps at
       3.40 GHz (10 kHz to 60 MHz), above the 1.8 ps limit for all sources together.
     - serious
     - A signed 6-bit DAC in the pump cancels the modulator's accumulated error in a fixed window after each
       reference edge, with a sign-LMS gain.
     - Known-answer model jitter with the DAC off, the jitter rows with it on, and the cancellation figure at every
       corner.
     - partly: the known-answer test exists (finding 19), and the blocks bench gives the jitter estimate at
       typical by source (``doc/model.md``). The DAC code now holds through qwin and the DAC's sources and
       sinks run together in every window (finding 24), and the model gives 1.51 and 1.67 ps at typical
       (commit 212958a). The jitter rows are met, not their 1.4 ps stretch. The cancellation
       figure comes from the blocks bench at typical only, and the fixed charge of the running DAC and its spur are
       pending (finding 24)
   * - 2
     - Kit flip-flops give 0.35 to 0.7 ns of up/down overlap, so 15% pump mismatch gives 65 to 120 ps of static
       phase error and folds modulator noise in-band.
     - serious
     - Up/down matched within 2% over 0.3 to 0.9 V by a servo on the dummy branch. The model takes up and down
       currents apart.
     - The pfdcp bench at vctrl 0.3, 0.6 and 0.9 V with overlap, Iup/Idn and static phase error, plus 8 mismatch
       samples.
     - yes (pfdcp bench); the model takes the up and down currents apart from the pump's DC run
   * - 3
     - The varactors put 1.5 to 3 pF on vctrl. With that as C3 the planned filter loses phase margin and bandwidth.
     - serious
     - C3 is the oscillator's measured vctrl capacitance, and the filter is derived around it with C1 at least
       3 C3.
     - The oscillator bench prints the vctrl capacitance in both modes. The filter is sized from it by the loop
       model (``doc/loop.md``).
     - yes: the filter is re-sized around 2.06 pF (``doc/loop.md``), and the model adds the measured
       capacitance to the fitted filter at every corner (run S5)
   * - 4
     - A channel half a step from its code's centre needs 0.5 + 0.14 + 0.43 step of varactor span. A narrow
       varactor misses the spread and lock detection does not see it.
     - serious
     - The search aims at the middle of the spread, and the varactor spans at least 1.8 steps at every corner.
     - Model spread runs at the worst-placed channel of each mode. The blocks bench prints the span in steps.
     - partly: span printed, least 1.69 steps (low mode at slow, commit adfe91e), under the 1.8 asked for and
       pending; the model's spread runs are at
       the middle of each window, not yet at its worst-placed channel
   * - 5
     - A pump trim indexed by band code follows the process corner, not Kvco, so the bandwidth leaves 2.5 MHz
       ±25% at the fast and slow corners.
     - serious
     - Icp = base(mode) × (N0/N)², taken from the channel word, in 100 µA steps.
     - Model bandwidth rows at slow and fast over both windows, with trim defaults from typical.
     - yes: the model trims as the logic does at each window's ends and middle (run S5)
   * - 6
     - Subtracting the triangle from the fraction alone wraps at small F, so N = 20.000 jumps to 20.9.
     - serious
     - The triangle is subtracted from the whole N_int.F word. The modulator takes one 5.20 word for this reason.
     - Logic bench with spread at N = 20.000, 20.05 and 27.05.
     - yes: ``build/bin/logic_bench`` (peak 0.4998, 0.4997 and 0.4999%), and the planted fault
       ``fault_spread_fraction``, which takes the profile from the fraction alone, fails eight of its checks
   * - 7
     - If the reference stops in lock, the tri-state PFD holds DN and pulls vctrl to ground while lock stays
       asserted.
     - serious
     - A watchdog on clk_div clears lock, holds the pump off and sets ref_lost. The sequence resumes at the settle
       step.
     - Logic bench with the reference stopped for 5 µs, and an Icarus case with clk_ref held.
     - yes: the logic bench's case ``reference_stop`` (ref_lost and loss of lock, relock 8.3 µs after the
       reference returns, same code), and ``tb_thudra_ref_watchdog``
   * - 8
     - At fast-cold, pair A starts both modes, and a retry through pair B can only give the high mode.
     - serious
     - The low mode starts on pair A at a PTAT current inside its start-up window, then the tail ramps. A mode
       change restarts from zero.
     - Oscillator bench at fast-cold from a high-mode initial condition, and a logic-bench case.
     - yes: the blocks bench starts both modes from rest and pair A from a high-mode kick at every corner
       (pair A ends in the low mode at all three), and the logic bench's case ``mode_retry_low`` starts the
       first low-mode try in the high mode and locks in the low mode at 25.8 µs
   * - 9
     - The pump node slews at Icp/C1, so the modulator's phase errors swing it by about 0.3 V and push the sources
       out of saturation.
     - serious
     - Pump-node ripple at most 0.1 V at the largest modulator phase error. The loop bench uses a 0.5 ns phase step.
     - pfdcp charge against phase over ±1 ns, and the loop bench's pump-node ripple.
     - partly: the loop bench prints the pump-node ripple, which stays above 0.1 V until the cancellation works
       (C1 is held at 3 C3); the charge-against-phase run is not built
   * - 10
     - Spur allowance, search time, CPU oversubscription and the first filter's margin were misquoted.
     - minor
     - Corrected budgets. One ngspice process a bench run.
     - Reference spur row, cold-start row, CI time in the README.
     - partly

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The cancellation DAC acts after the PFD, so the PFD's edge order (``early``) is the sign of the modulator
       residue whatever the DAC gain. A sign-LMS update from ``early`` drives the gain to its limit.
     - serious
     - Take the LMS error from the sign of the net charge left on the filter after qwin, with a clocked comparator
       at the pump node, and run the adaptation in the model.
     - A model run that adapts the gain from a wrong start and must settle within one step of the right gain.
     - partly: ``rtl/thudra_cancel.sv`` adapts from ``charge_up`` and ``tb_thudra_cancel`` runs the gain from 3.0
       and 20.0 to 9.25, but the pump has no net-charge comparator, so no transistor run exists. Pending
   * - 2
     - A bank code chosen at -40 °C may not hold lock at 125 °C, because the varactor leaves only 0.045 step after
       search, counting and spread.
     - serious
     - Simulate one code's drift from -40 to 125 °C, add it to the varactor span and rescale Icp.
       The run (``tools/vco_drift.sh``, schematic) confirmed the drift is larger than 0.045 step, and found a
       worse fault first: a search that compares codes at vctrl 0.6 V picks codes that cannot reach the channel
       at the fast corner, because the varactor's tuning sits in about 0.3 V around its C-V edge. The search must
       aim at the middle of each code's range (count at 0.3 and 0.9 V). From that middle every code keeps at
       least 1.01 step each side over -40 to 125 °C, so no re-search is needed in lock. Kvco at the lock point
       moves up to 5:1 over temperature, which the pump trim must absorb.
     - The drift run exists (``doc/notes/vco_code_drift.md``), and the logic bench holds lock with a code picked
       at -40 °C taken to 125 °C and the reverse in both modes, without a new search.
     - yes: the tightest case ends at 0.869 V, 31 mV inside its table. The drift of the search code, the only
       code run over temperature, is applied to every code
   * - 3
     - Lock is declared from cycle counts alone, so an open loop within 0.39% of its target reports lock.
     - serious
     - Also require the PFD phase error below about 2.5 ns throughout both windows, and clear lock when it is not.
     - Logic bench with the pump disabled.
     - partly: the logic bench's case ``lock_needs_phase_error`` counts 256.51 per window with the loop open and
       never indicates lock, on the model's phase-error flag. The transistor detector has no phase-error output
       yet. Pending
   * - 4
     - Rounding the scaled residue to the 6-bit DAC adds about 1.9 ps of white error at the PFD.
     - serious
     - Round with first-order error feedback in the logic, keep one code of DAC range for it, and include the
       rounding in the jitter estimate.
     - Model jitter with the rounding.
     - yes: the model's jitter runs go through the Verilated rounding, now on a 9-bit residue fraction and a
       7-bit code. With a balanced DAC of the pump's window and charge a code the model cancels 16.5 and 17.2 dB
       (``build/bin/cancel_study``, commit a976ef6), and the blocks bench's model with the measured DAC 16.0
       and 17.2 dB (commit 212958a)
   * - 5
     - The DAC code comes from clk_div registers and changes inside qwin, so the DAC delivers part of two residues.
     - serious
     - Launch res0..res5 on the falling edge of clk_div and constrain them to be stable through qwin.
     - A timing check of res0..res5 against qwin.
     - yes: qwin is 0.59 ns wide (0.83 ns at slow) and closes before the divider output falls, no sooner than
       1.7 ns after the reference edge. ``tb_thudra_cancel`` counts no change in 0.9 ns windows at both modes'
       shortest high time, and the model's jitter runs count none (finding 24, commits 4753e95 and 212958a)

Findings on the first loop
--------------------------

The landed first loop was reviewed from its netlists, benches, notes and waveforms. The table below gives each
finding with its fix and the run that covers it, and says which of those exist in this tree. Finding 23 came later,
from the loop bench's comparison of the model with the settling run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 11
     - The varactor tunes almost entirely within 0.3 V of its C-V edge. Local Kvco at lock is 2 to 3 times the
       0.3 to 0.9 V average that the filter was sized for, so the loop runs well above 2.5 MHz with less margin.
     - serious
     - Split each varactor into at least four slices with stepped, threshold-tracking gate biases, then size the
       filter from the local slope at lock.
     - Blocks bench: least and largest local Kvco in both modes; model bandwidth and margin rows.
     - yes: four slices a tank node on an rppd ladder above a diode-connected sg13_hv device
       (``circuits/vco_core.sp``). The local Kvco at the search code stays within 7.6 to 21.7% of its mean over
       0.3 to 0.9 V in both modes at every corner (``doc/notes/vco_oscillator.md``, commit adfe91e). The filter is
       re-sized from 141.6 MHz/V at lock (``doc/loop.md``), and the model's bandwidth and margin rows use the
       local slope at each channel's lock point, with every picked code tuned every 0.05 V (run S5)
   * - 12
     - The settling run's oscillator table had points 0.3 V apart, so its slope at lock was a segment average and
       hid finding 11.
     - serious
     - Tune the chosen code every 0.05 V for the stand-in and print its slope at lock beside the oscillator
       bench's.
     - Loop bench figures ``loop_kvco_lock_mhz_per_v`` and ``loop_kvco_wide_mhz_per_v`` at every corner.
     - yes (``benches/loop_tune.cir``); figures of run S5 in the README
   * - 13
     - With a 1 ns step ceiling the settling run stepped across the detector's edges, so its lock figures were
       numerical.
     - serious
     - Trap with trtol 1 and a 50 ps ceiling, and a check against a run at half the ceiling.
     - ``make loop-step-check`` (run C1) and ``make loop-tencycle-check`` (run C2) at typical, results in
       ``doc/loop.md``; the loop rows at all three corners.
     - partly: C1 agreed and C2 did not, both on the first loop's circuits. The settling check was repeated on
       the repaired oscillator and filter and agreed (run C3, edges within 6.29 ps). The transistor check has not
       been repeated, which is listed on the pending list
   * - 14
     - The pump node moves about 0.17 V at the modulator's largest phase error, and at slow with vctrl 0.9 V the up
       source leaves saturation, so the charge is curved and folds modulator noise in-band.
     - serious
     - Keep the charge linear within 1% over the modulator's range at 0.3 to 0.9 V at every corner, and model the
       measured curve.
     - pfdcp charge against phase over ±0.7 ns at 0.3, 0.6 and 0.9 V (``benches/pfdcp_charge.cir``).
     - measured, not met: largest departure 3.83% at typical, 7.10% at slow and 2.27% at fast, worst at 0.9 V
       (``doc/notes/pump_charge_linearity.md``, commit ccf6cc3). The up source has 0.14 V left at 0.9 V at slow
       before any pulse, so pump sizing alone cannot meet 1% there. The model does not take the curve yet. Pending
   * - 15
     - The dummy-node trim drives the DAC's sink gates, so the DAC's sink and source differ by the pump's own
       up/down error.
     - serious
     - A trim leg of its own into the dummy node.
     - DAC sink/source ratio from pfdcp at every corner and in the mismatch samples.
     - yes: the trim has its own leg and the DAC's sinks share the pump's bias line. The ratio is 3.9% at
       typical and 2.9% at fast, and 23.1% at slow, where the DAC's sources run out of headroom at out 0.9 V; it is
       within 1.4% between 0.5 and 0.6 V at every corner (``doc/notes/pump_dac_ratio.md``). The slow figure is
       pending
   * - 16
     - The detector's overlap is 496 ps at typical and 706 ps at slow, and the static-error runs are shorter than
       R2·C2.
     - moderate
     - Shorten the reset path; run the static-error cases for at least five R2·C2 or from the settled state.
     - pfdcp static phase error with overlap printed, at every corner and in 8 mismatch samples.
     - yes: the reset delay cell is gone (overlap 423, 618 and 309 ps) and each lock run starts from its own
       zero-charge phase with the filter at vctrl. Sample 1, which gave 59.1 ps in run S5, gives 39.9 ps after
       the servo and trim amplifiers were given a quarter of their offset and the dummy on dng was made lighter
       (``doc/notes/pump_static_phase_mismatch.md``), and every sample meets 50 ps
   * - 17
     - Tank 1 swings 0.28 V peak-to-peak differential in the high mode at typical, and the divider bench drove
       1 V a side.
     - moderate
     - Raise the high mode's swing; drive the divider from the oscillator's own swing.
     - Blocks bench: smallest swing at which the divider counts every ratio, against the oscillator's swing.
     - yes: the divider's least swing through its own coupler, from a source of the tank's resistance, is 0.165 V
       at typical (``benches/div_swing.cir``), and ``div_swing_margin`` divides the oscillator's least tank swing
       by it (run S5). The high mode's tail is raised to 6.9 mA for a least swing of 0.39 to 0.46 V. The 0.8 V
       aim took 12 mA (30 mW), which the power budget cannot carry, so it was not kept
       (``doc/notes/vco_high_swing.md``)
   * - 18
     - outbuf sits on tank 1 at vdd25, which lifts its lv drains to about 1.4 V at fast.
     - minor
     - AC-couple the buffer.
     - Blocks bench list of sg13_lv terminal pairs above the rating.
     - yes for the buffer (cap_cmim couplers, bases at 0.94 vdd25). The list counts pairs above 1.32 V and finds
       others in the divider's 1.2 V logic and kit flip-flops, 33 at typical and 492 at fast, none above the
       model card's 1.6 V limit (``doc/notes/div_lv_ratings.md``). Pending
   * - 19
     - Finding 1 integrated L(f) once; rms jitter is the square root of 2∫L(f)df.
     - minor
     - The model's known-answer test uses 2∫L.
     - Model known-answer test.
     - yes: ``test_loop_figures``, case ``uncancelled_mash_jitter_known_answer`` (2.715 against 2.709 ps at
       N = 27.2)
   * - 20
     - The oscillator bench tells the modes apart by a 3.0 GHz split, which fails at ff transistors with wcs
       passives at -40 °C.
     - moderate
     - Tell the modes apart by the tanks' relative phase.
     - Blocks bench at that crossing.
     - yes: the blocks bench, the loop bench and ``tools/vco_drift.sh`` tell the modes apart by the
       correlation of the two tanks. At that crossing (``fast_mos_slow_passives``) every code read in its own
       mode, and the least overlap is 92.3% (run X1, ``make crossings`` at commit 363a295, in Corner
       crossings, Results)
   * - 21
     - With ff transistors at 125 °C and 1.14 V the pump's up/down mismatch is 3.8% at code 31 with out at 0.9 V.
     - moderate
     - Keep the servo in control over the whole out range at every code.
     - pfdcp at that crossing and at 0.9 V at every corner.
     - yes at the three corners: the servo's loads are four times wider, and the worst mismatch over codes 8 to
       31 and out 0.3 to 0.9 V is 0.62, 0.91 and 0.45%. At the crossing code 31 falls from 3.80 to 0.58% and
       code 8 sits at 1.7 to 2.0% (``doc/notes/pump_servo_range.md``). Mismatch sample 6 reaches 2.63% at code 8
       and 0.9 V, over the 2% budget. The pfdcp bench at the crossing (run X1 in Corner crossings) gives
       2.05% at code 8 with out at 0.8 V and 0.83% at code 31 with out at 0.9 V. Pending
   * - 22
     - High-mode coverage at the crossings with bcs passives ends inside 3320 MHz by less than half a step.
     - minor
     - Keep half a step of coverage margin at every corner and crossing.
     - Blocks bench at the crossings.
     - yes: every coverage end has at least 1.08 bank steps of margin at tt, slow and fast (commit adfe91e).
       At the two crossings with bcs passives the high mode now reaches 40.1 and 38.3 MHz (1.49 and 1.43
       steps) below 3320 MHz, and the least margin at any end of any crossing is 0.96 steps (run X1 in Corner
       crossings)
   * - 23
     - The blocks bench gives the loop model the pump's DC current at an ideal 50 µA bias. The charge run gives
       1.60 fC/ps against 2.03 mA of DC current, and the bias block gives 50.2, 44.0 and 57.9 µA, so the model's
       pump gain is 26, 39 and 14% high at typical, slow and fast.
     - serious
     - Take the model's pump gain from the charge run at the bias block's current, and re-set the pump base codes
       from it.
     - The loop bench's comparison of the model with the settling run (``model_error_pct``).
     - yes: both benches fill the model through one function that scales the pump's DC currents and the charge
       run's curve by the bias block's ibias_cp. The loop bench's model agrees within 5.5, 5.6 and 7.1% (runs
       before this change). The blocks bench's linear loop takes the charge gain (78.5, 68.8 and 91.1 µA a code),
       and both pump bases reset to 25. The bandwidth is 2.04 to 2.82 MHz over both modes and the least margin
       58.9° (run G1, blocks at tt, slow and fast, commit 4509e9e)

Findings on the calibrated loop
-------------------------------

The calibrated loop (logic, model, lock rows at three corners) was read again as at a design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 24
     - The cancellation adds jitter: 21.3 and 24.7 ps against 4.85 and 3.83 ps uncancelled, because res changes
       inside qwin (the divider falls 2.35 to 3.2 ns after it rises, and qwin is 3.4 ns). Holding the code gives
       7 dB and a seventh-wide window 12 dB, against the 15 dB budget. The LMS starts from one constant, which
       fits only the high mode.
     - serious
     - Keep the DAC code stable through every window at every channel and corner, give the DAC the range and
       resolution both modes need, round with error feedback, and start the gain from the mode and pump code.
     - Model: code changes inside qwin counted (must be 0) and at least 15 dB in both modes. Icarus test of the
       code against qwin. pfdcp: the DAC's charge a code against the model's at every corner.
     - partly: qwin is 0.59 ns (0.83 ns at slow) and closes before clk_div falls, the code has 7 bits and the
       residue 9 fraction bits, and the gain starts from GAIN_START_LOW or GAIN_START_HIGH times the pump code.
       The model counts no code change inside qwin over 2^16 cycles a mode, and ``tb_thudra_cancel`` none at
       either mode's shortest high time. pfdcp prints the DAC's charge a unit of source and sink at every corner,
       and the model takes it. Because the sources give 27 to 34% more than the sinks, both now run in every
       window with the code between them, and the model cancels 16.0 and 17.2 dB at typical (commit
       212958a). The fixed charge that the imbalance leaves in every window (228 fC at typical) moves the loop's
       static phase while the cancellation runs, which is not simulated yet. In run S8 (``.ci/run`` on commit
       e403f48, pump bases at 25) the jitter rows are met at 1.32 and 1.63 ps, with 12.2 and 7.5 dB of
       cancellation and no code change inside qwin. Pending for the cancellation's depth and the fixed charge
       (``doc/notes/jitter_cancellation_timing.md``)
   * - 25
     - The oscillator's tail reference line passes the bias block's noise up to about 8 MHz: 1.18 and 1.50 ps of
       the 1.22 and 1.53 ps of device noise (0.24 and 0.44 MHz a µA).
     - serious
     - Low-pass the tail reference (corner well under 100 kHz) with a fast-start path, and count its settling in
       the cold start.
     - Model jitter by source: bias share at most 0.3 ps; cold-start row with the bias start.
     - partly: ibias_vco is low-passed at about 17 kHz at the bias block's output gates, with a switch that
       shorts the filter for 1.3 to 2 µs after en. Its share fell to 0.068 and 0.087 ps, but the bias share,
       which also holds ibias_cp into the pump, is 0.312 and 0.314 ps (blocks bench at typical, commit c8df62f).
       The tail current settles within 1% 0.62, 0.83 and 0.49 µs after en at typical, slow and fast, the model
       holds the oscillator until then, and the cold start stays at 24.25, 24.24 and 24.24 µs
       (``doc/notes/vco_bias_filter.md``). In run S8, with the cancellation's pump at code 25, ibias_cp into the
       pump gives 0.55 and 0.50 ps, so the bias share is still over 0.3 ps. Pending
   * - 26
     - The search counts codes at the preset's 0.6 V only, so a channel half a step off its code, with spread on
       and the drift from -40 to 125 °C, needs about ±1.1 steps of varactor against ±1.04 at typical and ±0.85
       at slow. A write that turns spread on or deepens it while locked does not search again.
     - serious
     - Count each code at two levels and place the target in the middle of its range, search again when spread
       or depth changes, and give the varactor at least 2.2 steps at every corner.
     - Logic bench: worst-placed channel of each mode with spread on, and a code picked at -40 °C held at
       125 °C and the reverse, on the parameter sets of all three corners, with the model's filter clamped at
       its rails.
     - yes: the bias block gives three preset levels (0.30, 0.60 and 0.90 V), the compare step counts both
       neighbours at the low and high levels for 2 µs each and keeps the code whose range middle lies nearer
       N(1 − depth/2), and a write that turns spread on or off or changes its depth starts a new search. The
       varactor now spans 2.47/2.62, 2.22/2.45 and 2.80/2.94 steps (low/high) at typical, slow and fast, from
       2.08/2.26, 1.69/1.85 and 2.41/2.58 (``doc/notes/vco_span_corners.md``). On the parameter sets of run V2
       (blocks at the three corners on this tree) the worst-placed channels and every temperature case pass.
       The preset settles in 1.72, 3.08 and 0.79 µs against the 0.5 µs aimed at (pfdcp at commit e684e7d), pending
   * - 27
     - Lock is two 256-cycle windows within ±1 count, and the transistor detector has no phase-error output. The
       cold-start row (24.3, 24.2 and 24.2 µs) is the sum of the sequencer's timers, not settling.
     - serious
     - A phase-error output in the detector joins the count test, and the cold-start row becomes the settled
       time.
     - Cold-start row as the time to 50 ppm and settled phase; logic bench open-loop case on the circuit's flag.
     - yes: the detector raises perr when up or dn outlasts its timer (T_pe 1.67, 2.14 and 1.30 ns at
       typical, slow and fast, 0.41, 0.69 and 0.15 ns above the largest pulse in lock) and holds it to the
       second reference edge, and perr stays low through the pump's lock runs (pfdcp at commit 3ee622c). The
       lock detector needs perr clear through both windows. The model's cold-start figure is the time until
       every 125-cycle window keeps the oscillator within 50 ppm and the mean lag within 20 ps of its final
       value, 21.0 to 23.0 µs on the three sets of run V2, with the lock flag at 28.3 µs (``doc/model.md``)
   * - 28
     - Preset lets go and the modulator starts on the same reference edge, so the divider still divides by 16
       for about 11 edges and dn drains the preset filter.
     - serious
     - Run the modulator at the channel before preset lets go.
     - Settling run started from the logic's own release order; model with rail clamps.
     - yes: the sequencer returns the preset to its middle level, starts the modulator and lets preset go 20
       reference cycles later, so the divider runs at the channel for 12 to 15 cycles first
       (``doc/notes/logic_release_lead.md``, Icarus and logic bench cases). The settling run lets preset go
       only after the first channel modulus has reached the divider (``doc/loop.md``). The model's pump node is
       clamped at 0 and 1.2 V
   * - 29
     - With the reference stopped in lock, dn stays on, the pump node reaches ground in about 2 ns and vctrl
       within some 10 ns, while the watchdog acts after 31 divider cycles.
     - serious
     - Stop the pump within two divider cycles of a missing reference edge.
     - Logic bench reference-stop case with the rail-clamped model: vctrl moves under 20 mV before the hold.
     - partly: a dn pulse that outlasts T_pe holds the detector until the next reference edge, so the pump
       stops 0.34, 0.45 and 0.26 divider cycles after the missing edge with no pulse after it. vctrl still
       settles 28.0, 30.0 and 25.4 mV low (pfdcp at commit 3ee622c), and the model gives 24.7, 26.2 and
       27.8 mV on the sets of run V2, against 20 mV. One T_pe of dn at pump code 25 costs that much on the
       filter's 158 pF, and T_pe cannot be shorter than the largest pulse in lock
       (``doc/notes/logic_reference_stop_charge.md``, ``doc/notes/pump_phase_error_timer.md``). Pending
   * - 30
     - CI took 109 minutes on a shared machine (S7) and 63.5 minutes and 390 CPU minutes on an idle one, with the
       varactor fault rerunning the whole blocks bench at three corners.
     - serious
     - Aim each fault at the shortest bench whose row it trips, measure only what rows and the model need, and
       shorten what does not change a figure, checked once against the longer run.
     - Clean-clone ``.ci/run`` on an idle 8-core machine, at most 45 minutes, with each bench's CPU and wall time
       in the README.
     - partly: the divider's swing searches start where the corner's last search ended, the model's fine tables
       reuse the coverage rows' points, the pump bench bisects for its oscillator code
       (``doc/notes/ci_time.md``), and the loop bench fits in two processes and starts its transistor run beside
       the divider fit (``doc/notes/loop_bench_time.md``), with every figure unchanged at the three corners. Both
       faults are already on the shortest bench whose row they trip, since a model row lives only in the blocks
       bench. Run S8 took 42 minutes and 259 CPU minutes, above the 240 that a machine with fewer cores needs.
       Pending
   * - 31
     - A legal write of SPREAD_HALF_PERIOD while spread runs can reach the profile before the step computed for
       it, so the next triangle runs the old step for the new half-period, far below its depth or out of the
       modulus range.
     - serious
     - Publish every profile setting together with the step computed from it, taken at one point of the
       triangle.
     - Logic testbench that writes every spread register at many points of a running triangle and checks the
       profile's bottom against N(1 − depth) and the modulus range.
     - yes: the channel word, half-period, depth and spread enable cross to clk_div in one handshake with their
       step, and the profile takes them at its top. ``tb_thudra_spread_writes`` writes each register at many
       points of a running triangle and checks the bottom and the range (12 checks), and the logic bench's
       spread-write cases in lock pass on all three sets
   * - 32
     - The loop bench runs one channel in the high mode at a fraction that repeats every five cycles. Run in the
       low mode at a fraction that does not repeat, the settling run at slow misses the lock row (144 ppm),
       while the pump's dummy node swings with the modulator's one-sided pulses and the trim line rings.
     - serious
     - Keep the dummy node on out through the modulator's pulses, and make the loop bench work in either mode.
     - A make target that runs the loop bench in the low mode at a non-repeating fraction at three corners,
       recorded; pfdcp prints the dummy-node error through a modulated pulse train.
     - partly: the loop bench takes its channel from the environment and ``make loop-low`` runs N = 20.013. At
       the former bench base of code 20 it gave 75.8, 265.0 and 47.6 ppm at typical, slow and fast
       (``doc/loop.md``). The bench now runs at the logic's base of 25. pfdcp prints the dummy-node error
       through a modulated train, −13.0, +17.7 and −11.3 mV against 10 mV. A faster trim met it at typical and
       slow but raised the DAC's charge a unit 7% and the low mode's jitter estimate from 1.32 to 1.51 ps, so
       it was taken back (``doc/notes/pump_dummy_modulated.md``). Pending
   * - 33
     - The loop's transistor oscillator under preset runs 0.24% (slow) and 0.54% (fast) below the stand-in
       fitted at the same code and vctrl, so the settling run locks 0.06 to 0.13 V low.
     - moderate
     - Fit the stand-in with the oscillator loaded and biased as in the loop.
     - The loop bench prints the stand-in's frequency error against the transistor run (aim within 0.05%).
     - yes: the bench runs the whole transistor loop under preset, scales the stand-in's table by the measured
       ratio and solves the lock point again. standin_error_pct was +0.0027% for the CI channel at typical and
       +0.012, −0.0093 and −0.00005% for the low mode at typical, slow and fast (``doc/loop.md``)

Findings on the self-calibrating loop
-------------------------------------

The loop after the calibration work (commit 951a796) was read again as at a design review, with a clean clone's
CI run on that commit. Findings 34, 37, 38 and 41 of that review are not in this table yet, because their work
has not started.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 35
     - The static phase rows hold the DAC off. Running, it leaves 228 fC a window at typical (commit 212958a),
       about 160 ps by estimate.
     - serious
     - Run and balance the DAC.
     - pfdcp with the DAC running
     - no, pending
   * - 36
     - The loop and bias benches found their state by seeds: .ic and .nodeset on the detector's latches inside
       its subcircuit, nodesets on vbg and vctrl, a 1 TΩ shunt on every node, and element order. When the bank's
       tank trim moved the slow corner, two benches lost their operating point. The oscillator's ladder
       reference was held off its zero-current state by an always-on PMOS, so the IP drew about 63 µA from vdd25
       while off.
     - serious
     - Start every transient that needs the loop's state from a supply ramp or from en, with no seed in
       ``circuits/``. A latch that can power up either way clears itself. The ladder reference gets a start-up
       that lets go once it runs.
     - A start bench at three corners (both supply orders, 10 µs and 100 ns ramps, en tied or raised later),
       printing vbg, the bias and tail currents against the operating point and the supply current with en low;
       pfdcp prints how many reference edges each latch takes to clear from its set state.
     - partly: ``circuits/`` holds no .ic or .nodeset. The start bench (``benches/bias_start.cir``) runs in the
       blocks bench at three corners, and the tail and bias currents end within 0.13 to 0.34% of the operating
       point, which a supply sweep from zero finds with no seed (run U62 and CI run S15, schematic). The ladder reference's
       start-up injects only while the reference is at zero, and the resistor into the oscillator's tail
       reference is switched off with the tail codes, so the current from vdd25 with en low fell from 129.9,
       108.8 and 153.8 µA to 0.98, 2.58 and 0.65 µA at tt, slow and fast (``doc/notes/bias_start_up.md``). The
       hold latch clears on the first reference edge and the flag on the second at every corner (runs H9, H11
       and H12, ``doc/notes/pump_latch_start.md``). The settling run starts from its supplies with no operating
       point and agrees with the seeded start (``doc/notes/loop_settling_run.md``). The ten-cycle run and the
       stand-in fit still start from a seeded operating point, since every start without seeds failed (runs K7
       to K14), and the pump's lock decks start the latches clear as a bench stimulus. Pending
   * - 39
     - CI took 49.3 minutes and 308 CPU minutes in the review's CI run, over the 45 minutes, with the drawn bank,
       the output divider, the flow and the fourth fault still to come. On a 2-core machine 308 CPU minutes
       cannot finish inside the 120 minutes that CI allows.
     - serious
     - Make the loop bench's two long transients cheaper without a coarser step, and aim each fault at the
       shortest bench whose row it trips. No row, corner, sample or check dropped.
     - Clean-clone ``.ci/run`` on an idle 8-core machine: at most 45 minutes and at most 240 CPU minutes, with
       each bench's CPU and wall time in the README.
     - no: run S15 (``.ci/run`` on a clean clone of commit 4427228, on this machine with nothing beside it) took
       87 minutes and 566 CPU minutes, with every bench at 1.7 to 2.2 times its CPU in the review's run. The
       ten-cycle run's operating point with KLU (9 s where gmin stepping took about 200 s, and 20% less CPU for
       the whole run at tt in run K22) and leaner saves in the oscillator decks (about 80 s a blocks run, run M3)
       were kept. Every other cut tried moved a figure or gained less than 10%, and the settling run, whose length
       the lock windows need, was not shortened (``doc/notes/ci_time.md``). The block cost trials put 27% of the
       settling run in the bias block, 31% in the DAC and 18% in the filter. Pending
   * - 40
     - The README had lost its block diagram, and its results table was run S8's, from before the two-level
       search, the phase flag and the release order.
     - moderate
     - Open the README with the IP, its block diagram and the table from the latest clean-clone run, and redraw
       the plots from it.
     - Reading the README against the latest CI run.
     - yes: the README opens with the IP, a block diagram and the results and CI time of run S15, each row naming
       its source, and the lock transient is redrawn from S15's settling run at typical. The phase noise plot is
       still run S8's
