# Thudra

Thudra is a spread-spectrum clock generator IP for IHP SG13G2. It is a fractional-N charge-pump PLL that runs from a
125 MHz reference and makes the system clock of a chip in two modes, 2.44 to 2.56 GHz and 3.32 to 3.48 GHz. The
oscillator is a pair of transformer-coupled LC tanks with npn13G2 cross-coupled pairs. Steering the tail current
between the pair on tank 1 and the pair across the tanks selects the low or the high resonance of the coupled
tanks. A MASH 1-1-1 modulator dithers the divide ratio, and a 31.25 kHz triangle profile gives a 0.5% down-spread.

Every analog block of the loop exists as transistors, and the loop locks in ngspice at typical, slow and fast. The
oscillator's varactor is split into four slices on stepped gate biases, so its local gain stays within 22% of its
mean over the control range at the three corners, and the loop filter is sized from that local gain at the lock
point. A signed current DAC in the pump cancels the modulator's accumulated phase in a 0.59 ns window after each
reference edge, and the oscillator's tail reference is low-passed at about 17 kHz in the bias block. The
control logic (registers, start-up sequencer, band search, pump trim, lock detection, reference watchdog, spread
profile and cancellation) is SystemVerilog with its own Icarus testbenches. It runs, Verilated, inside the
event-driven loop model, which takes its parameters from the block benches of each corner and gives the bandwidth,
margin, spread and cold-start rows, and a random jitter estimate by source from .noise runs and the oscillator's
impulse sensitivity. The loop bench runs the same model on its settling run's conditions and compares the two, and
a self-checking logic bench closes the logic around the model on the parameter sets of all three corners.

The band search counts each code at two preset levels of the control voltage (0.3 and 0.9 V, from taps of the
bias block's bandgap resistor) and keeps the code whose range middle lies nearest the middle of the spread, so one
code holds a spread channel from -40 to 125 °C. The varactor spans at least 2.2 bank steps at every corner. The
modulator runs at the channel before the preset lets go, a register write that changes the spread searches again,
and every spread setting reaches the profile together with the step computed from it. The phase detector raises
perr when a pulse outlasts its timer, which the lock detector needs clear, and a down pulse that outlasts it stops
the pump until the next reference edge, so a missing reference edge costs one timer's worth of charge. The output divider, the stock flow on the logic and
the drawn bank are not built yet. Each unmet row and each part not built is listed in `signoff/pending`, which CI
prints.

The levels `vco`, `divider` and `pll` in `circuits/levels/` join the blocks and are included by the decks.

## Results

Every figure below is from the schematic (estimated wire loads, no extracted layout) and from ngspice, unless
the row says otherwise. Corners are tt (27 °C, 1.2/2.5 V), slow (ss, 125 °C, 1.14/2.375 V) and fast (ff, -40 °C,
1.26/2.625 V). Runs:

- **S11** is the landing's `.ci/run` on a clean clone of commit 1ed0f30. It passed (SIGNOFF OPEN) in 2666 s
  (44.4 minutes). The landing reported neither its CPU nor its figures, so the tables below do not use it.
  **S14** was `.ci/run` on a clean clone of the same code on this machine, which was still in the loop bench after 49 minutes
  and was stopped at 57 (`doc/notes/ci_time.md`).
  **P1** is `characterise loop` at tt on the same commit, run by hand beside the blocks and pump benches at tt
  (the same commit, P2 and P3), to find where CI's time goes.
- **S10** is `.ci/run` on a clean clone of commit 74fcd40 with an empty HOME and the locked limits beside it
  (`make test`: the C++ and logic tests, then `signoff run` on every configuration). It did not pass. The loop
  bench at fast lost the ten-cycle run's operating point ("Transient op failed, timestep too small"), so the fast
  figures of the lock, ten-cycle, loop Vce and model rows are missing, and the specification stage gave 27 of 40
  items in 2361 s, already over the 45 minutes that CI must keep. A hand run of the fast loop bench with a retry of
  the ten-cycle run at the guess's other temperature failed the same way, and the retry was not kept. The table
  below is still S8's. S10's figures at the other corners and in the blocks and pump benches: coverage 2308/2751
  and 3126/3699 MHz at tt (2211/2631 and 2999/3538 at slow, 2422/2889 and 3279/3886 at fast), least overlap 122%,
  static phase error 23.5/12.8/39.9 ps (mismatch samples 11.7 to 42.4 ps), spur −77.5/−72.6/−79.8 dBc, bandwidth
  2.21 to 2.67 MHz in both modes, least margin 58.0°, cold start settled at 21.0/22.0/21.0 µs, jitter 1.27 and
  1.60 ps (model estimate), lock 21.8 and 12.9 ppm at tt and slow, ten-cycle correction 104.4 and 97.5 mV, power
  53.1 mW, model error 6.1 and 7.5% (schematic, model rows from the model).
- **S9** was the same on commit b7cfd79, with the bias block's preset taps at 0.4 and 0.8 V. Its loop bench lost the
  ten-cycle run's operating point at fast and a new deck left the detector's new pin off, so it was stopped after
  39 minutes (`doc/notes/bias_tail_start_op.md`). **S8** is the same on commit e403f48, before the calibration work.
- **V1** and **V2** are the blocks and loop benches run by hand on the merged tree (V1 at commit d89fb86, V2 at
  commits 3a16b66 and ae51d72). V2's parameter sets feed the logic bench (`tests/cases/`). **L1** to **L4** are
  `make loop-low` runs (`doc/loop.md`).
- **C1** to **C7** are the loop's step checks (`doc/loop.md`), **X1** is `make crossings` at commit 363a295
  (`doc/crossings.md`), and **G1** is the blocks bench at the three corners on commit 4509e9e, when the model
  took the pump's charge gain (`doc/notes/loop_model_pump_gain.md`).

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| Low mode, lowest / highest frequency (MHz) | ≤ 2440 / ≥ 2560 | 2304 / 2753 | 2204 / 2623 | 2418 / 2894 | S8 blocks | met |
| High mode, lowest / highest frequency (MHz) | ≤ 3320 / ≥ 3480 | 3121 / 3701 | 2990 / 3525 | 3274 / 3893 | S8 blocks | met |
| Least overlap of adjacent codes (% of step) | ≥ 30 | 108 | 69 | 141 | S8 blocks | met |
| Largest HBT Vce, block benches (V) | ≤ 1.4 | 1.28 | 1.20 | 1.33 | S8 blocks | met |
| Static phase error (ps) | ≤ 50 | 24.7 | 16.1 | 40.4 | S8 pfdcp | met |
| Static phase error, 8 mismatch samples at tt (ps) | ≤ 50 | 13.1 to 36.9 | | | S8 pfdcp | met |
| Reference spur (dBc) | ≤ -42 | -76.6 | -73.5 | -80.9 | S8 pfdcp | met |
| Bandwidth, low mode, least / largest (MHz) | 1.875 to 3.125 | 2.15 / 2.30 | 1.92 / 1.99 | 2.37 / 2.61 | S8 blocks, model | met |
| Bandwidth, high mode, least / largest (MHz) | 1.875 to 3.125 | 2.01 / 2.31 | 1.89 / 2.02 | 2.43 / 2.65 | S8 blocks, model | met, 0.6% inside at slow |
| Phase margin, low / high mode, least (°) | ≥ 55 | 59.7 / 59.4 | 60.0 / 59.9 | 58.6 / 58.8 | S8 blocks, model | met |
| Peak down-spread, low / high mode (%) | 0.45 to 0.55 | 0.501 / 0.499 | 0.500 / 0.499 | 0.501 / 0.499 | S8 blocks, model | met |
| Cold-start lock, later of the two modes (µs) | ≤ 30 | 24.3 | 24.2 | 24.3 | S8 blocks, model | met |
| Random jitter, low / high mode (ps) | ≤ 1.8 | 1.32 / 1.63 | | | S8 blocks, model estimate | met (1.4 ps stretch: low only) |
| Lock: frequency error of the last two 64-cycle windows (ppm) | ≤ 50 | 22.3 | 38.1 | 17.6 | S8 loop, settling run | met |
| Lock: phase drift between those windows (ps) | ≤ 50 | 0.69 | 5.7 | 3.1 | S8 loop, settling run | met |
| Ten transistor cycles: count errors | 0 | 0 | 0 | 0 | S8 loop, transistor run | met |
| Ten transistor cycles: correction, signed (mV) | ≥ 1 | 73.0 | 85.2 | 58.8 | S8 loop, transistor run | met |
| Power in lock, both supplies, no output divider (mW) | ≤ 60 | 52.3 | | | S8 loop, transistor run | met |
| Largest HBT Vce, whole loop (V) | ≤ 1.4 | 1.18 | 1.06 | 1.21 | S8 loop, transistor run | met |
| Model against transistor loop on a phase step (%) | ≤ 20 | 6.7 | 8.6 | 7.3 | S8 loop, model and settling run | met |
| Logic bench: failed checks / unreachable targets flagged | 0 / ≥ 1 | 0 / 2 | | | S8 logic, model | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | S8 logic_reset | met |
| Output windows | 6 | | | | | output divider not built |
| Stock flow on the logic: violations, slack, derate | | | | | | flow not set up |

The model rows come from the event-driven loop model (`doc/model.md`) with every parameter from the benches of
the same corner in the same blocks run: the filter fitted to its small-signal response, the varactors'
capacitance, the pump's currents at code 20 and its charge run at vctrl 0.6 V, both scaled to the bias block's
ibias_cp, the detector's overlap and window, the DAC's charge a unit of source and sink, the bias block's preset
voltage and the time the oscillator's tail current takes to settle after en (the model holds the oscillator until
then, so the cold-start row includes it), the divider's delay and high time, and each mode's tuning table with
every code that a lock point picks tuned every 0.05 V. The bandwidth and margin take the pump's charge gain, and
both pump bases are 25. The varactor now spans at least 2.2 bank steps at every corner (`doc/notes/vco_span_corners.md`),
which also raised the oscillator's slope at slow, so the least bandwidth there rose from 1.89 MHz (S8) to about
2.2 MHz.

The random jitter is a model estimate from .noise runs of the pump, filter, bias and divider and from the
oscillator's impulse sensitivity, plus the modulator's residue from an event-driven run through the logic
(`doc/model.md`). In S8 it is 1.32 ps in the low mode and 1.63 ps in the high mode:

| Source at tt (ps, model estimate, S8) | Low mode | High mode |
|---|---|---|
| Modulator residue after cancellation | 1.11 | 1.49 |
| Modulator residue without the DAC | 4.54 | 3.53 |
| Cancellation (dB) | 12.2 | 7.5 |
| Bias lines (almost all ibias_cp into the pump) | 0.55 | 0.50 |
| Pump, with the DAC's own noise | 0.42 | 0.39 |
| Oscillator / divider / filter | 0.17 / 0.08 / 0.04 | 0.11 / 0.06 / 0.05 |

The DAC's code no longer changes inside qwin (model_qwin_code_changes is 0), because qwin is 0.59 ns wide and
closes before the divider output falls. The DAC's sources give about 30% more charge a unit than its sinks, so
both run in every window with the code between them, which leaves a fixed charge of 228 fC in every window. The
loop's static phase with that charge, the reference spur with the DAC running and the DAC's departure from a line
(8.7% at tt) are not in any run yet and stand on the pending list (`doc/notes/jitter_cancellation_timing.md`).
The cancellation falls short of the 15 dB that the budget took, most in the high mode. It gave 16.0 and 17.2 dB
in a run with the pump bases at 20 and the model's earlier pump gain (commit 212958a), and the cause of the drop
has not been isolated. The filter on ibias_vco took the oscillator's bias share
from 1.14 and 1.48 ps to 0.07 and 0.09 ps (`doc/notes/vco_bias_filter.md`).

![Phase noise by source at typical](doc/img/jitter_sources_tt.png)

The plot is S8's blocks run at typical, drawn with `tools/plot_jitter.sh` from its run folder (model estimate).

The power row is measured without the output divider, which is not built, with the divide-by-one buffer on tank 1.
The pump takes 10.1 mW of it, because the DAC's 4.7 mA runs in every cycle.

Block figures behind those rows (S8, schematic):

| Block | tt | slow | fast |
|---|---|---|---|
| Oscillator local Kvco at the search code over 0.3 to 0.9 V, low mode, least / largest (MHz/V) | 90 / 105 | 73 / 95 | 90 / 112 |
| The same, high mode (MHz/V) | 123 / 149 | 95 / 130 | 119 / 161 |
| Local Kvco spread about its mean, low / high (%) | 7.6 / 10.8 | 18.1 / 21.7 | 12.4 / 17.9 |
| Loop stand-in: slope at lock / over 0.3 to 0.9 V, high mode (MHz/V) | 143 / 138 | 118 / 125 | 137 / 145 |
| Oscillator vctrl capacitance at 0.6 V (pF) | 2.06 | 2.27 | 2.04 |
| Varactor span, least over codes, low / high (steps) | 2.08 / 2.26 | 1.69 / 1.85 | 2.41 / 2.58 |
| Least tank 1 swing over every code and vctrl point, low / high (V, differential peak-to-peak) | 0.709 / 0.446 | 0.672 / 0.386 | 0.713 / 0.461 |
| Divider's least tank swing at 2.56 / 3.48 GHz (V) | 0.165 / 0.133 | 0.228 / 0.165 | 0.119 / 0.107 |
| Divider swing margin, low / high mode | 4.31 / 3.36 | 2.95 / 2.34 | 6.00 / 4.32 |
| Start from rest, low sequence / high mode (MHz) | 2485 / 3357 | 2374 / 3209 | 2611 / 3526 |
| Oscillator power, high mode (mW) | 17.3 | 17.7 | 16.6 |
| Divider: count errors over N = 16..31 / cell 1 top frequency (GHz) | 0 / 11.0 | 0 / 8.9 | 0 / 13.4 |
| Divider power (mW) | 13.0 | 11.8 | 14.2 |
| Bias: V_BG (V) / ibias_cp (µA) / PTAT ibias_vco (µA) | 0.802 / 50.2 / 100.3 | 0.804 / 44.0 / 118.5 | 0.800 / 57.9 / 87.0 |
| Filter fit: C1 (pF) / R2 (Ω) / C2 (pF) / R3 (Ω) | 6.30 / 1571 / 149.4 / 2031 | 6.93 / 1757 / 164.4 / 2272 | 5.68 / 1407 / 134.5 / 1816 |
| Pump: Iup / Idn at code 16 (µA), worst mismatch over codes and out 0.3 to 0.9 V (%) | 1620 / 1619, 0.45 | 1562 / 1562, 1.07 | 1697 / 1695, 0.32 |
| Pump: worst mismatch in the 8 mismatch samples (%) | 1.22 to 2.94 | | |
| Pump: charge against phase, largest departure from a line over ±0.7 ns (%) | 5.4 | 8.7 | 4.2 |
| Pump: charge gain at 0.6 V (fC/ps) | 1.439 | 1.429 | 1.470 |
| Pump: DAC charge a unit, source / sink (fC) | 30.3 / 23.0 | 39.2 / 30.7 | 22.4 / 16.7 |
| Detector up/down overlap / qwin (ps) | 421 / 592 | 605 / 833 | 309 / 431 |
| sg13_lv terminal pairs above 1.32 V | 33 | 8 | 492 |

At the four crossings of the corners (X1, before the cancellation's pump) every specification row that the
blocks and pump benches print stays met, and several review aims are missed there (`doc/crossings.md`, each on
the pending list).

The closed loop uses the two-run form (`doc/loop.md`). A 2 µs settling run with every block on transistors would
take about two hours of CPU at typical, extrapolated from the transistor run's rate, not run. The settling run
keeps the bias, detector, pump and filter on transistors around an oscillator and a divider fitted at the same
corner, and the ten reference cycles with every block on transistors start from the stand-in's lock voltage. The
oscillator stand-in is the chosen code's table tuned every 0.05 V, scaled by the frequency of the whole transistor
loop under preset, where the divider, buffer and bias block load the oscillator, and it agrees with the ten-cycle
run within 0.01% (standin_error_pct). The settling run lets preset go only after the modulator has run at the
channel, as the logic does, and both runs use the logic's pump base of 25. The bench runs the loop model on the
settling run's own conditions and compares the divider edge's offset from the reference over the first 64 cycles
after the release (`model_error_pct`). The comparison measures its blocks beside the two long runs. The DAC is
held off in both runs. The bench takes any channel (`THUDRA_LOOP_CHANNEL`), and `make loop-low` runs it in the low
mode at N = 20.013, whose modulator sequence does not repeat. At slow it gave 51.0 ppm (run L4), 2% over the lock
row, which stands on the pending list with the earlier low-mode runs.

The plot shows S8's settling run at typical (schematic), drawn with `tools/plot_lock.sh` from its run folder. The
spikes every 40 ns are the modulator's sequence at a fraction of 0.2, which repeats every five reference cycles.

![Lock transient at typical](doc/img/lock_transient_tt.png)

Each run with logic edges was checked once against a run at half its step ceiling. The settling run agreed within
the bench's tolerances on the first loop (C1), on the repaired oscillator and filter (C3), after the pump's servo
changes (C4: every edge within 6.16 ps, the last window's mean vctrl within 0.012 mV), and on the cancellation's
pump (C7 at commit 8f19e46: every edge within 5.14 ps, mean vctrl within 0.066 mV). The transistor run
missed its tolerances (5 ps and 2 mV) in three attempts: by 81.6 ps and 13.2 mV on the first loop (C2), by 78.9 ps
and 11.3 mV on the repaired circuits (C5), and by 20.5 ps and 2.7 mV at 2.5 against 1.25 ps (C6). Trap's
frequency error for the oscillator, (ωh)²/12, sets it, so the correction converges as the square of the ceiling
(71.4, 82.7 and 85.3 mV), and its counts, sign and power agree in every attempt. Neither loop check has been
repeated since the bench changed its start (the release order, the loaded stand-in and the pump base of 25). The pump bench's charge runs differ from their half-ceiling runs by 0.50% of
full scale against the bench's 0.2% (`doc/notes/pump_step_check.md`), the divider's swing search agreed with its
half-ceiling run (`doc/notes/div_tank_swing.md`), and the jitter estimate's divider run agreed within 0.10 ps
(`doc/notes/jitter_benches.md`). The misses are on the pending list.

### Run times

S8 took 42 minutes of wall time and 259 minutes of CPU (257.5 user and 1.5 system, from `time` on the whole
`.ci/run`) on an idle
8-core machine, with one more process beside it at the lowest priority (a step check of the settling run, which
took the cores that CI left idle). The build and the C++ and Icarus tests took about 1.5 minutes, the
specification's benches 30.6 minutes, and the three faults 10.5 minutes. The table gives each bench run's wall
time (from its log's start to its end) and the ngspice CPU that its log counts, both under CI's load, where
`signoff` runs up to 8 bench runs at once.

| Bench | Wall time a run (min) | ngspice CPU a run (min) | Time-out |
|---|---|---|---|
| loop, tt / slow / fast | 27.3 / 26.5 / 30.6 | 36.9 / 35.5 / 42.4 | 100 min |
| blocks, tt / slow / fast | 13.2 / 9.6 / 10.9 | 17.9 / 13.4 / 15.0 | 80 min |
| pfdcp, tt / slow / fast | 11.4 / 11.5 / 7.3 | 5.3 / 5.4 / 5.1 | 30 min |
| pfdcp, each of 8 mismatch samples | 3.6 to 4.9 | 2.9 to 3.4 | 30 min |
| logic bench | 0.4 | none | none |
| logic reset test (Icarus) | under 0.1 | none | none |
| fault_varactor_half (blocks at tt / slow / fast) | 7.4 / 3.8 / 4.0 | 15.8 / 9.4 / 11.5 | 80 min |
| fault_pump_mirror (pfdcp at tt / slow / fast) | 6.1 / 5.8 / 4.7 | 4.9 / 4.6 / 4.7 | 30 min |
| fault_spread_fraction (logic bench) | 0.1 | none | none |

ngspice took 202 CPU minutes of the specification's benches and 51 of the faults. The loop bench is the longest
path: its settling run and its ten transistor cycles (944 and 1013 s of CPU at tt) run side by side after about
two minutes of stand-in fitting. In that run the blocks bench ran up to six ngspice processes at once, which slowed the loop
runs while both ran (it now runs at most three), and the faults' blocks runs are shorter at slow and fast, where the halved varactor leaves
the model no code to lock on, so no code is tuned finely for it. The blocks and pump benches leave out runs that only repeated a result, and the loop
bench runs its fitting in two processes and starts the transistor run beside the divider fit
(`doc/notes/ci_time.md`, `doc/notes/loop_bench_time.md`). The CPU total is above the 240 minutes that a machine
with fewer cores would need.

## Running it

### First run

Your first command can be the loop model's cold start at typical, which needs CMake, a C++17 compiler, Verilator
and gnuplot, but neither ngspice nor the PDK:

    make quick

It builds the model and the Verilated logic, runs a cold start at the register defaults (27.2 in the high mode,
spread on) on the committed typical parameter set, and plots the oscillator frequency against time to
`build/quick/cold_start_tt.png`. The plot marks the mode check, the band search, the release and lock, and shows
one 32 µs spread triangle after lock. From a fresh clone of commit 2e764a1 it took 42 s on one core (`make quick
JOBS=1`), 35 s of CPU with the build, and the trace itself under 1 s of CPU.

![Loop model cold start at typical](doc/img/cold_start_tt.png)

The picture is a model figure, from `make quick` at commit 3aac0f1 on the typical parameter set that run G1 wrote
(lock at 24.04 µs, peak down-spread 0.499%).

To run the whole test suite as CI does (the C++ tests, the logic testbenches, `signoff run` on every
configuration in `signoff/`, then the pending list), which took 42 minutes on an idle 8-core machine (S8):

    make test

To lock the loop on transistors at one corner and plot its lock transient to `doc/img/lock_transient_CORNER.png`
(about an hour at typical):

    make lock-typical CORNER=tt

### Tools and the sign-off

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and Icarus Verilog, CMake
and a C++17 compiler, and the sign-off command `signoff`, which this project needs and does not contain. Only a
last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

To check the loop's settling run or its ten transistor cycles against a run at half the step ceiling (about an
hour each at typical):

    make loop-step-check CORNER=tt
    make loop-tencycle-check CORNER=tt

To run the blocks and pump benches at the four crossings of the corners into `build/crossings/` (about an hour
and a half, `doc/crossings.md`):

    make crossings

To run the pump's review runs, which no row of the specification judges, into `build/pump_review/` and
`doc/pump_review.md` (the preset levels and their settling, the dummy node through a modulated pulse train and a
reference stop in lock at tt, slow and fast, and the DC currents of the 8 mismatch samples, two runs at a time):

    make pump-review

To run the logic bench, which closes the control logic around the loop model on the parameter sets in
`tests/cases/model_parameters_CORNER.txt` with the drift data in `tests/cases/vco_drift_CORNER.txt` and prints
each case (under a minute):

    make logic-bench

A case that fails today and stands on the pending list is named in `tests/cases/logic_bench_misses.txt`. It is
still run and printed, and it is kept out of the failure count. A listed case that passes fails the bench, so the
list stays exact.

To run the loop bench in the low mode at N = 20.013, whose modulator sequence does not repeat, at the three
corners into `build/loop_low/` (about an hour and a half on four cores, `doc/loop.md`):

    make loop-low

To repeat the random jitter estimate on a finished blocks run at typical, or to compare cancellation variants on
its parameters:

    build/bin/characterise jitter        # in the run's environment, from tools/dev_env.sh
    build/bin/cancel_study RUN_DIR/model_parameters.txt 27.2 0.5 1   # then qwin and charge a code scale pairs

`.ci/run` installs what is missing and then runs `make test`.
