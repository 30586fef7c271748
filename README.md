# Thudra

Thudra is a spread-spectrum clock generator IP for IHP SG13G2. It is a fractional-N charge-pump PLL that runs from a
125 MHz reference and makes the system clock of a chip in two modes, 2.44 to 2.56 GHz and 3.32 to 3.48 GHz. The
oscillator is a pair of transformer-coupled LC tanks with npn13G2 cross-coupled pairs. Steering the tail current
between the pair on tank 1 and the pair across the tanks selects the low or the high resonance of the coupled
tanks. A MASH 1-1-1 modulator dithers the divide ratio, and a 31.25 kHz triangle profile gives a 0.5% down-spread.

Every analog block of the loop exists as transistors, and the loop locks in ngspice at typical, slow and fast. The
oscillator's varactor is split into four slices on stepped gate biases, so its local gain stays within about 20%
of its mean over the control range, and the loop filter is sized from that local gain at the lock point. The
control logic (registers, start-up sequencer, band search, pump trim, lock detection, reference watchdog, spread
profile and cancellation) is SystemVerilog with its own Icarus testbenches. It runs, Verilated, inside the
event-driven loop model, which takes its parameters from the block benches of each corner and gives the bandwidth,
margin, spread and cold-start rows, and a random jitter estimate by source from .noise runs and the oscillator's
impulse sensitivity. The loop bench runs the same model on its settling run's conditions and compares the two, and
a self-checking logic bench closes the logic around the model. The output divider, the stock flow on the logic and
the drawn bank are not built yet. Each unmet row and each part not built is listed in `signoff/pending`, which CI
prints.

The levels `vco`, `divider` and `pll` in `circuits/levels/` join the blocks and are included by the decks.

## Results

Every figure below is from the schematic (estimated wire loads, no extracted layout) and from ngspice, unless
the row says otherwise. Corners are tt (27 °C, 1.2/2.5 V), slow (ss, 125 °C, 1.14/2.375 V) and fast (ff, -40 °C,
1.26/2.625 V). Runs:

- **S7** is `.ci/run` on a clean clone of commit 1d8f463 with an empty HOME (`make test`: the C++ and logic tests,
  then `signoff run` on every configuration). It ended `SIGNOFF OPEN` after 109 minutes, with 31 of 40 specification
  items passed, every failing item on the pending list, and all three planted faults caught. The commits after it change documents, the pending list and
  one shared detrend in the model, and run the divider's two swing searches side by side. The unit tests pass, and
  the blocks bench at typical on the final tree gave the same 93 figures as S7's, in 16.4 minutes alone.
- **C1** is `make loop-step-check CORNER=tt` at commit b8cdeb5 and **C2** is `make loop-tencycle-check CORNER=tt`
  at commit 6673d31, both on the first loop's oscillator, pump and filter. **C3** is `make loop-step-check
  CORNER=tt` at commit 3d4cf4d, on the repaired oscillator and filter.
- **G1** is `source tools/dev_env.sh CORNER RUN_DIR; build/bin/characterise blocks` at tt, slow and fast on commit
  4509e9e, after the model took the pump's charge gain and both pump bases moved from 20 to 25. It took 1342, 979
  and 1081 s of CPU. Its model rows replace S7's. Its block figures were read against the block table below
  (Kvco spread, ibias_cp, HBT Vce, divider swing margins, sg13_lv count) and agree with S7's to the digits shown.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| Low mode, lowest / highest frequency (MHz) | ≤ 2440 / ≥ 2560 | 2304 / 2753 | 2204 / 2623 | 2418 / 2894 | S7 blocks | met |
| High mode, lowest / highest frequency (MHz) | ≤ 3320 / ≥ 3480 | 3121 / 3701 | 2990 / 3525 | 3274 / 3893 | S7 blocks | met |
| Least overlap of adjacent codes (% of step) | ≥ 30 | 108 | 69 | 141 | S7 blocks | met |
| Largest HBT Vce, block benches (V) | ≤ 1.4 | 1.28 | 1.20 | 1.33 | S7 blocks | met |
| Static phase error (ps) | ≤ 50 | 18.6 | 4.7 | 25.0 | S7 pfdcp | met |
| Static phase error, 8 mismatch samples at tt (ps) | ≤ 50 | 17.9 to 39.9 | | | S7 pfdcp | met |
| Reference spur (dBc) | ≤ -42 | -72.8 | -72.5 | -72.0 | S7 pfdcp | met |
| Bandwidth, low mode, least / largest (MHz) | 1.875 to 3.125 | 2.32 / 2.48 | 2.08 / 2.16 | 2.52 / 2.78 | G1 blocks, model | met |
| Bandwidth, high mode, least / largest (MHz) | 1.875 to 3.125 | 2.17 / 2.49 | 2.04 / 2.18 | 2.59 / 2.82 | G1 blocks, model | met |
| Phase margin, low / high mode, least (°) | ≥ 55 | 59.9 / 59.7 | 60.0 / 59.9 | 58.9 / 59.1 | G1 blocks, model | met |
| Peak down-spread, low / high mode (%) | 0.45 to 0.55 | 0.500 / 0.499 | 0.499 / 0.499 | 0.501 / 0.499 | G1 blocks, model | met |
| Cold-start lock, later of the two modes (µs) | ≤ 30 | 24.3 | 24.2 | 24.2 | G1 blocks, model | met |
| Random jitter, low / high mode (ps) | ≤ 1.8 | 21.2 / 25.0 | | | G1 blocks, model estimate | unmet |
| Lock: frequency error of the last two 64-cycle windows (ppm) | ≤ 50 | 25.1 | 36.0 | 16.3 | S7 loop, settling run | met |
| Lock: phase drift between those windows (ps) | ≤ 50 | 0.01 | 7.7 | 4.1 | S7 loop, settling run | met |
| Ten transistor cycles: count errors | 0 | 0 | 0 | 0 | S7 loop, transistor run | met |
| Ten transistor cycles: correction, signed (mV) | ≥ 1 | 71.4 | 86.8 | 55.8 | S7 loop, transistor run | met |
| Power in lock, both supplies, no output divider (mW) | ≤ 60 | 46.3 | | | S7 loop, transistor run | met |
| Largest HBT Vce, whole loop (V) | ≤ 1.4 | 1.19 | 1.06 | 1.21 | S7 loop, transistor run | met |
| Model against transistor loop on a phase step (%) | ≤ 20 | 6.2 | 5.0 | 7.5 | S7 loop, model and settling run | met |
| Logic bench: failed checks / unreachable targets flagged | 0 / ≥ 1 | 0 / 2 | | | S7 logic, model | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | S7 logic_reset | met |
| Output windows | 6 | | | | | output divider not built |

The model rows come from the event-driven loop model (`doc/model.md`) with every parameter from the benches of
the same corner in the same blocks run: the filter fitted to its small-signal response, the varactors'
capacitance, the pump's currents at code 20 and its charge run at vctrl 0.6 V, both scaled to the bias block's
ibias_cp, the detector's overlap and window, the bias block's preset voltage and the time the oscillator's tail
current takes to settle after en (the model holds the oscillator until then, so the cold-start row includes it),
the divider's delay and high time, and each mode's tuning table with every code that a lock point picks tuned
every 0.05 V. The bandwidth and margin take the pump's charge gain, which lies about a fifth below its DC current.
On that gain both pump bases reset to 25, which keeps the bandwidth at least 9% inside its limits at every corner
(finding 23 of the design review, and the note on the loop model's pump gain).

The random jitter is a model estimate from .noise runs of the pump, filter, bias and divider and from the
oscillator's impulse sensitivity, plus the modulator's residue from an event-driven run through the logic
(`doc/model.md`). In S7 the device sources gave 1.22 ps (low mode) and 1.53 ps (high mode), most of it noise on
the oscillator's bias line. With that line low-passed in the bias block, the blocks bench at typical on commit
c8df62f gives 0.44 and 0.42 ps of device noise, of which the bias lines give 0.31 ps, mostly ibias_cp into the
pump (`doc/notes/vco_bias_filter.md`). The cancellation DAC, timed as the logic and pump time it, made the
modulator's share worse (21.2 and 24.6 ps against 4.85 and 3.83 ps uncancelled), because its code changed inside
qwin. With qwin narrowed to 0.59 ns, a 7-bit code and the DAC's sources and sinks running together in every
window (`characterise blocks` at tt, commit 212958a, before the bias line's filter), the code no longer changes in
the window, the model cancels 16.0 and 17.2 dB, and the estimate is 1.51 and 1.67 ps. The fixed charge that the
running DAC adds to every window has not been simulated in lock (`doc/notes/jitter_cancellation_timing.md`).

![Phase noise by source at typical](doc/img/jitter_sources_tt.png)

The power row is measured without the output divider, which is not built, with the divide-by-one buffer on tank 1.

Block figures behind those rows (S7, schematic):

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
| Pump: Iup / Idn at code 16 (µA), worst mismatch over codes and out 0.3 to 0.9 V (%) | 1621 / 1619, 0.48 | 1562 / 1562, 1.12 | 1697 / 1695, 0.34 |
| Pump: worst mismatch in the 8 mismatch samples (%) | 1.22 to 2.46 | | |
| Pump: charge against phase, largest departure from a line over ±0.7 ns (%) | 4.5 | 8.7 | 3.1 |
| Pump: charge gain at 0.6 V (fC/ps) | 1.564 | 1.563 | 1.575 |
| Detector up/down overlap (ps) | 423 | 619 | 309 |
| sg13_lv terminal pairs above 1.32 V | 33 | 8 | 492 |

The closed loop uses the two-run form (`doc/loop.md`). A 2 µs settling run with every block on transistors would
take about two hours of CPU at typical, extrapolated from the transistor run's rate, not run. The settling run
keeps the bias, detector, pump and filter on transistors around an oscillator and a divider fitted at the same
corner, and the ten reference cycles with every block on transistors start from the stand-in table's lock
voltage. The two runs share no file, so the bench runs them side by side. The oscillator stand-in is the chosen
code's table tuned every 0.05 V, and its slope at the lock point lies within 6% of its 0.3 to 0.9 V average.
After both runs the bench runs the loop model on the settling run's own conditions and compares the divider
edge's offset from the reference over the first 64 cycles after the release (`model_error_pct`).

The plot shows the first loop's settling run at typical, from a clean-clone run on commit f932829, before the
varactor, pump and filter were repaired. It has not been redrawn for the repaired loop.

![Lock transient at typical](doc/img/lock_transient_tt.png)

Each run with logic edges was checked once against a run at half its step ceiling. On the first loop's circuits
the settling run (C1) agreed within the bench's tolerances, and the transistor run (C2) did not: its edges moved
by up to 82 ps and its correction by 13 mV, against tolerances of 5 ps and 2 mV, because trap's frequency error
at 59 steps an oscillator cycle shifts the free-running oscillator before the release. Its counts, the sign of
its correction and its power agreed. On the repaired oscillator and filter the settling run agreed again (C3:
every edge within 6.29 ps, the last window's mean vctrl within 0.052 mV and mean edge offset within 0.27 ps). The
transistor run's check has not been repeated. The pump bench's charge runs differ from their half-ceiling runs by
0.50% of full scale against the bench's 0.2% (`doc/notes/pump_step_check.md`), the divider's swing search agreed
with its half-ceiling run (`doc/notes/div_tank_swing.md`), and the jitter estimate's divider run agreed within
0.10 ps (`doc/notes/jitter_benches.md`). The misses are on the pending list.

### Run times

| Bench | Wall time in S7 | Time-out |
|---|---|---|
| loop, each corner | 64 to 75 min | 100 min |
| blocks, each corner | 30 to 42 min | 80 min |
| pfdcp, each corner / each mismatch sample | 15 to 20 / 8 to 12 min | 30 min |
| logic bench | under 1 min | none |
| logic testbenches and reset test (Icarus) | under 1 min | none |

S7 took 109 minutes in all: 75 minutes for the benches, then 33 minutes for the three faults (`signoff`'s
faults check runs each fault's row again on a patched copy, at every corner of the row). The varactor fault
reruns the blocks bench at three corners, and the pump fault the pfdcp bench. The benches together need more
processes than the machine has cores, so each bench's wall time in S7 is longer than it would be alone (the
blocks bench takes about 16 minutes alone at typical, the loop bench about 36). CI is well above the 30 minutes
that the specification aims at and closer to the 120-minute limit than it should be, and the next work on the
benches must shorten it.

The blocks and pump benches have since left out the runs that only repeated a result (`doc/notes/ci_time.md`).
With the same figures at every corner, the blocks bench took 942, 775 and 859 s of ngspice CPU at tt, slow and
fast (1408, 1097 and 1223 s before) and the pump bench 210 s at tt and 160 s for mismatch sample 1 (260 and 215 s
before). A clean-clone CI run has not been repeated since.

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
configuration in `signoff/`, then the pending list), which takes about two hours:

    make test

To lock the loop on transistors at one corner and plot its lock transient to `doc/img/lock_transient_CORNER.png`
(about an hour at typical):

    make lock-typical CORNER=tt

### Tools and the sign-off

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and Icarus Verilog, CMake
and a C++17 compiler, and the sign-off command `signoff`, which this project needs and does not contain. Only a
last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

To check the loop's settling run or its ten transistor cycles against a run at half the step ceiling (about two
hours each at typical):

    make loop-step-check CORNER=tt
    make loop-tencycle-check CORNER=tt

To run the logic bench, which closes the control logic around the loop model on the typical parameter set in
`tests/cases/model_parameters_tt.txt` and prints each case (under a minute):

    make logic-bench

To repeat the random jitter estimate on a finished blocks run at typical, or to compare cancellation variants on
its parameters:

    build/bin/characterise jitter        # in the run's environment, from tools/dev_env.sh
    build/bin/cancel_study RUN_DIR/model_parameters.txt 27.2 0.5 1   # then qwin and charge a code scale pairs

`.ci/run` installs what is missing and then runs `make test`.
