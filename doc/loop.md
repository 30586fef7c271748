# Closed loop

The loop bench runs one channel at a time, with spread off. You give the channel as N in the environment variable
`THUDRA_LOOP_CHANNEL`, and without it the bench runs N = 27.2 (3.40 GHz, high mode), the channel of CI. The mode
follows from N: 19.52 to 20.48 is the low mode and 26.56 to 27.84 the high mode, and any other N stops the bench.
The modulator is `rtl/mash111.sv`, clocked by the divider output, with the channel's 20-bit word. The pump code
follows the logic's trim rule, base × (N0/N)² with N0 = 20.0 in the low mode and 27.2 in the high mode, on the
bench's base of code 20 (2.0 mA), so both channels that the project runs use code 20. The band code is the code of
the channel's mode whose frequency at vctrl 0.6 V, loaded as in the loop, lies nearest the channel, as the band
search will choose it.

## Filter sizing

The filter is sized from the oscillator's local gain at the lock point, because that is the gain the loop sees.
With the varactor split into four slices on stepped gate biases, the high mode's search code at typical (code 7)
tunes from 3351.7 MHz at 0.3 V to 3434.5 MHz at 0.9 V with local slopes of 123 to 149 MHz/V (0.05 V segments).
The lock point of N = 27.2 with the spread's half depth taken off (N = 27.13, 3391.5 MHz) lies near 0.59 V on the
0.55 to 0.60 V segment of 141.6 MHz/V. The varactors load vctrl with 2.06 pF at 0.6 V (.ac at 1 MHz on the biased
core). These figures are from the schematic, `characterise blocks` at typical on the oscillator of commit adfe91e.
The sizing run is:

    build/bin/lfdesign --kvco 141.6e6 --icp 2.0e-3 --n 27.13 --c3 2.10e-12

with C3 taken as the varactors plus the filter's own 35 fF at vctrl.

| Part | Value | Device |
|---|---|---|
| C1 | 6.30 pF | one cap_cmim, 64.5 µm square |
| R2 | 1.57 kΩ | rppd, 2 µm by 11.89 µm |
| C2 | 149 pF | 20 cap_cmim, 70.5 µm square |
| R3 | 2.03 kΩ | rppd, 2 µm by 15.45 µm |
| C3 | 2.10 pF | the varactors and the wire at vctrl |

This gives fc = 2.50 MHz and a phase margin of 60.0° (linear loop model), and 59.5° at ±20% loop gain. The third
pole lies at 15 fc. The filter bench (`benches/lf_ac.cir`, run in the blocks bench) fits the five elements to the
filter's small-signal response at each corner, and at typical it gave C1 6.30 pF, R2 1571 Ω, C2 149.4 pF and
R3 2031 Ω. The loop model then takes the fitted filter with the measured varactor capacitance, and its bandwidth and
margin rows use the local slope at each channel's lock point (`doc/model.md`).

The first filter was sized at 132 MHz/V, the 0.3 to 0.9 V average of the unsliced varactor. Its local gain at lock
was 440 MHz/V at typical, because that varactor tuned within about 0.3 V of its C-V edge.

## The loop bench

A settling run of the whole loop on transistors would take about two hours of CPU at typical, so the loop bench
uses two runs, each printing its own figures. Every deck is a plain deck in `benches/`, and
`tools/bench_loop.cpp` sets its parameters and writes its data files.

| Deck | Run |
|---|---|
| `loop_tune.cir`, `loop_cvctrl.cir` | Codes of the channel's mode at 0.6 V, then the chosen code from 0.1 to 1.1 V every 0.05 V, and its vctrl capacitance at the lock voltage |
| `loop_divider_state.cir`, `loop_guess.cir`, `loop_tencycle.cir` (`fitonly`) | The whole loop on transistors under preset for 14 ns, for the loaded oscillator's frequency |
| `loop_divider.cir` | Divider at the channel's frequency and its integer modulus, driven at a quarter of the tank's differential swing a side, for its delay and output high time |
| `loop_settle.cir` | Settling run |
| `loop_tencycle.cir` | Ten transistor cycles from the stand-in's lock voltage |

1. The settling run keeps the bias, detector, pump and filter on transistors. The oscillator is the chosen code's
   table (`loop_oscillator.inc`), integrated into a phase, with the measured vctrl capacitance at vctrl. The
   divider is a set of edges placed where that phase passes the running sum of the modulator's moduli, shifted by
   the measured divider delay (`loop_divider.inc`). The moduli come from `rtl/mash111.sv` in Icarus, so they are
   the modulator's own sequence. The run follows the logic's release order. Preset holds the filter at the middle
   level, which the bench drives at 0.6 V, while the divider divides by 16 for the 8 edges that fill the
   modulator's pipeline and then by the channel's moduli. Preset falls 3 ns after a reference edge, at least 8
   reference cycles after the first channel modulus reaches the divider, and the reference is placed so that its
   next edge comes 0.5 ns after a divider edge. Under preset vctrl sits at the preset voltage, so the bench
   places these edges from the table's frequency at 0.6 V, and the phase error at the release is the bench's
   step of about −490 ps. The run lasts 192 reference cycles after the release, on trap with trtol 1 and a 50 ps
   step ceiling. The run starts from its supplies. Every source ramps from 0 V over 0.1 µs with no
   operating point, preset holds the filter while the bias block and the pump's servo and trim settle, and the
   modulator and the reference start at 9 µs, from which time the deck's parameters and output files count. The
   start runs with the step set by the truncation test alone, and the 50 ps ceiling applies from 9 µs on
   (`doc/notes/loop_settling_run.md`).
2. The transistor run starts from the stand-in's lock voltage and runs ten reference cycles with every block on
   transistors, the modulator in d_cosim and the mode pins of the channel's mode, at a 5 ps ceiling. Its
   operating point is still steered by seeds (the first guess, the divider's state and the detector's latches),
   and it is solved with KLU except at fast, where KLU found no operating point. It shares no
   file with the settling run, so the bench runs the two side by side. It checks the count of every divider
   period and the sign of the correction, and gives the power and the HBT Vce. `doc/notes/loop_transistor_start.md`
   describes how it starts. The run first pauses where the old reference is low, at 2 ns + 4.5 ns plus whole
   reference periods, the first such time 3.5 ns or more after 144 oscillator cycles of the channel (the first
   period that the sequence sets): 46.5 ns at N = 27.2 and 62.5 ns at N = 20.013. When the last divider edge
   lies within 0.3 ns before that pause, or so early that the predicted edge leaves no reference edge after the
   pause, the run gates the old reference off and pauses again 0.5 ns after the next divider edge, and places
   the reference there. `loop_tencycle_place.txt` gives the pause that was used.

### Oscillator stand-in

The oscillator bench and the tuning runs above simulate the oscillator alone, with an ideal PTAT bias current and
nothing on the tanks. In the loop, tank 1 also drives the divider's input and the output buffer, and the bias
block sets the tail. The bench therefore runs the whole loop on transistors under preset at the unloaded table's
lock voltage for 14 ns (the ten-cycle run's deck and start, stopped early), measures the oscillator's frequency
over its last 8 ns and the mean vctrl there, and scales the whole table by the ratio of that frequency to the
table's at the same vctrl. It then solves the lock point again on the scaled table. The loaded frequency can put
another code nearest the channel at 0.6 V, as the search in the loop would see it. The bench then tunes that code
and scales it by the same ratio. This run goes beside the divider fit.

The ten-cycle run then checks the stand-in. Over the 16 ns before its first pause, under preset at the scaled
table's lock voltage, its oscillator's frequency is compared with the stand-in's at the same code and mean vctrl,
which gives standin_error_pct. The aim is within ±0.05%. The check uses another run and another vctrl than the fit
(the lock point moves by the scale), but the same code and circuit, unless the code changed.

| Figure | Run | Meaning |
|---|---|---|
| loop_channel_n | fit | N as the modulator's word gives it |
| loop_band_code, loop_lock_table_v | fit | chosen code and the stand-in's lock voltage |
| loop_band_code_unloaded, loop_lock_unloaded_v | fit | code picked on the unloaded scan, and its unloaded table's lock voltage |
| loop_standin_scale_ppm | fit | loaded oscillator against the unloaded table at the same vctrl |
| loop_standin_fit_cpu_s | fit | ngspice CPU of the loaded run |
| loop_kvco_lock_mhz_per_v | fit | slope of the table's segment at lock |
| loop_kvco_wide_mhz_per_v | fit | (f(0.9 V) − f(0.3 V)) / 0.6 V, as the oscillator bench gives it |
| loop_cvctrl_pf, loop_tank_swing_v | fit | vctrl capacitance at lock, tank 1 differential peak-to-peak |
| loop_div_delay_ps, loop_div_high_cycles | fit | divider stand-in |
| settle_freq_ppm | settling | largest mean oscillator frequency error of the last two 64-cycle windows |
| settle_phase_drift_ps | settling | change of the mean reference-to-divider offset between those windows |
| settle_start_error_ps | settling | divider minus reference edge time at release |
| settle_pump_ripple_mv, settle_vctrl_ripple_mv | settling | peak-to-peak over the last window |
| tencycle_count_errors | transistor | divider periods whose oscillator cycle count differs from the modulus sent |
| standin_error_pct | transistor | stand-in's frequency against the transistor oscillator's under preset, at the same code and vctrl, in percent |
| tencycle_correction_mv | transistor | vctrl change over the ten cycles, positive when it cancels the starting error |
| power_mw | transistor | both supplies over the last five cycles |
| hbt_vce_max_v | transistor | largest Vce of every npn13G2 from the release on |
| model_error_pct | model and settling | largest difference of the edge offsets, in percent of the settling run's peak |
| model_error_cycle, model_start_shift_ps | model and settling | cycle of that difference, and the model's reference shift |
| agreement_cpu_s | model and settling | ngspice CPU of the bias, filter and pump runs that the comparison makes |

Note that the settling run's frequency is measured from the stand-in's phase, which is the fitted table and not
the transistor oscillator.

To run the loop at one corner and plot its lock transient to `doc/img/lock_transient_CORNER.png`:

    make lock-typical CORNER=tt

To run the loop bench in the low mode at N = 20.013 (F = 13631/2^20, whose modulator sequence does not repeat) at
slow and fast side by side and then at typical, each in its own folder under `build/loop_low/` with the commit,
figures, log and exit status:

    make loop-low

`LOOP_LOW_CHANNEL` and `LOOP_LOW_CORNERS` change the channel and the corners, and any other target takes
`THUDRA_LOOP_CHANNEL` from the environment.

### Order of the runs

The bench keeps at most two ngspice processes running. It scans the codes at 0.6 V in two processes (codes 0 to 7
and 8 to 15) and then tunes the chosen code in two (0.10 to 0.60 V and 0.65 to 1.10 V). Every tuning point starts
from its own operating point, so the split changes no point. Once the table gives the code and its lock voltage,
a thread of its own prepares the ten-cycle run (divider state, first guess, HBT listing) and runs the loaded
oscillator, while the bench fits the divider. After the scaling, the model comparison starts as `characterise loop-agreement` in a process of its own, the
ten-cycle run starts on a thread and the bench runs the settling run. The comparison measures the filter, pump and
bias while the long runs go on, then waits for one line, `settled`, on its standard input, which the bench writes
when the settling run has ended, and only then reads that run's files. If the bench stops before that, the closed
pipe makes the comparison fail instead of waiting. To run the comparison by hand on a finished run folder, give it
the line yourself (`echo settled | build/bin/characterise loop-agreement`). It runs in a process of its own because
its agreement_cpu_s counts every finished child of the process that makes it and would otherwise take in the
ten-cycle run whenever that ended first. Both long runs start after the loaded run, which the earlier order did
not have. `doc/notes/loop_bench_time.md` gives the times.

To fit the stand-ins and prepare the ten-cycle run without the two long runs, for example to compare the
stand-ins of two versions of the bench, run:

    source tools/dev_env.sh CORNER RUNDIR; build/bin/characterise loop-fits

## Model against the settling run

After its settling run the loop bench runs the loop model (`doc/model.md`) on the settling run's own conditions and
compares the two. The model reads the conditions back from the files that the settling deck ran on, so it sees
exactly what the deck saw:

| Model input | Source |
|---|---|
| oscillator table, one code | `loop_oscillator.inc` |
| divider delay, high time and the moduli | `loop_divider.inc` (its edge phases) |
| vctrl capacitance, reference start, release, pump code | the `.param` line of `loop_settle.cir` |
| filter | `benches/lf_ac.cir`, fitted as in the blocks bench, plus the vctrl capacitance |
| pump currents, overlap and qwin | the pump's DC run and its charge run at vctrl 0.6 V |
| pump charge against lag | the same charge run, divided by the code |
| pump scale | the bias block's ibias_cp (`bench_bias`) over the pump benches' ideal 50 µA |
| preset voltage | vctrl of the settling run at the release |

The code, pump code and DAC code are held, and the divider follows the moduli of the deck. The model starts at time
zero under preset, as the deck does, and is released at the same time. The preset voltage is taken from the
settling run because the pump's preset path holds the filter 2.4 to 3.8 mV below the deck's vpre, which moves the
oscillator by about 0.5 MHz. The model's reference is then shifted by a few picoseconds so that its first offset
after the release equals the settling run's (the stand-in's buffers are not in the model). The starting error of
about −490 ps is the phase step, and no later step is added.

The response is the divider-minus-reference edge offset at each reference edge from the release, measured at the
detector's inputs. It is preferred to vctrl because it is sampled once a cycle at a defined instant, while vctrl
carries the pump ripple (58 mV peak-to-peak at typical, as large as the 50 mV start offset) and its value depends
on where in the cycle it is read. In lock the offset swings between about −240 and +430 ps over every five cycles
with the modulator's sequence. The model gets the same sequence, so the swings cancel in the difference, but they
count in the peak. The span is the first 64 reference cycles after the release, up to the first window of the
settling figures, and

    model_error_pct = 100 · max |model − transistor| / max |transistor|

over that span. `loop_agreement.txt` in the run folder lists both offsets and vctrl 4 ns after each reference edge
for the whole run. The comparison adds about 2 to 3 minutes of ngspice CPU a corner (bias, filter and pump runs),
and the model itself takes well under a second. It adds no transient with logic edges of its own, since the
charge run is the pump bench's, which `characterise pfdcp-step-check` checks at half its step ceiling. You can
repeat the comparison in the folder of a finished loop run, for example after a change to the model:

    source tools/dev_env.sh tt RUNDIR; build/bin/characterise loop-agreement

| Corner | model_error_pct | Largest difference | At cycle | Transistor peak | Run |
|---|---|---|---|---|---|
| tt | 5.51 | 26.9 ps | 36 | 487.9 ps | B1, A1 |
| slow | 5.60 | 27.4 ps | 15 | 489.3 ps | B2, A1 |
| fast | 7.12 | 34.2 ps | 23 | 480.8 ps | B3, A1 |

Runs B1 (typical, commit 41bb2d0), B2 (slow, commit 62b3dcd) and B3 (fast, commit 8c704e2), all on the same
code, are the whole loop bench (`source tools/dev_env.sh CORNER RUNDIR; build/bin/characterise loop`, schematic,
estimated wire loads). Their settling and transistor runs gave the same figures as S6, and the comparison took
124 s, 85 s and 155 s of ngspice CPU. Run A1 is `characterise loop-agreement` at
commit 41bb2d0 on copies of the S6 loop folders (settling runs of commit 24b89ea). Every figure is the model
against the schematic's settling run. The difference swings slowly within about ±35 ps and stays within 13 ps
from cycle 72 on at every corner. The two pump figures that the first comparison had wrong, and its figures, are
in `doc/notes/loop_model_pump_gain.md`.

## Step checks

Each run with logic edges was checked once against a run at half its step ceiling, at typical, on the first
loop's oscillator, pump and filter (runs C1 and C2). Both checks were repeated on the repaired oscillator and
filter, the settling check before the pump changes (run C3) and both after them (runs C4 and C5). The settling
check was repeated on the cancellation's pump (run C7):

    make loop-step-check CORNER=tt
    make loop-tencycle-check CORNER=tt

The tolerances are in `tools/bench_loop.cpp`. Run C1 (commit b8cdeb5, whose settling run started from a probe run
and lasted 256 cycles), run C2 (commit 6673d31), run C3 (`make loop-step-check CORNER=tt` at commit 3d4cf4d,
with the pump and detector of run S5), run C4 (`make loop-step-check CORNER=tt` at commit bbca946) and run C5
(`make loop-tencycle-check CORNER=tt` at commit bbca946) and run C7 (`make loop-step-check CORNER=tt` at commit
8f19e46, with the 0.59 ns qwin and the DAC that runs in every window, held at zero units) gave, all on the
schematic:

| Check | Figure | 50 ps or 5 ps | 25 ps or 2.5 ps | Difference | Tolerance | Result |
|---|---|---|---|---|---|---|
| Settling (C1) | every reference and divider edge | | | 7.21 ps | 10 ps | agree |
| Settling (C1) | mean vctrl, last 64 cycles (V) | 0.60677 | 0.606775 | 0.005 mV | 1 mV | agree |
| Settling (C1) | mean edge offset, last 64 cycles | | | 0.018 ps | 2 ps | agree |
| Settling (C1) | settle_freq_ppm / settle_phase_drift_ps | 11.6 / 4.61 | 13.5 / 4.89 | | | |
| Settling (C1) | CPU (s) | 2640 | 3120 | | | |
| Settling (C3) | every reference and divider edge, 192 cycles | | | 6.29 ps | 10 ps | agree |
| Settling (C3) | mean vctrl, last 64 cycles | | | 0.052 mV | 1 mV | agree |
| Settling (C3) | mean edge offset, last 64 cycles | | | 0.27 ps | 2 ps | agree |
| Settling (C3) | settle_freq_ppm / settle_phase_drift_ps | 29.0 / 0.95 | 25.1 / 0.98 | | | |
| Settling (C3) | CPU (s) | 1485 | 1793 | | | |
| Settling (C4) | every reference and divider edge, 192 cycles | | | 6.16 ps | 10 ps | agree |
| Settling (C4) | mean vctrl, last 64 cycles | | | 0.012 mV | 1 mV | agree |
| Settling (C4) | mean edge offset, last 64 cycles | | | 0.09 ps | 2 ps | agree |
| Settling (C4) | settle_freq_ppm / settle_phase_drift_ps | 25.1 / 0.01 | 23.8 / 0.42 | | | |
| Settling (C4) | CPU (s) | 951 | 938 | | | |
| Settling (C7) | every reference and divider edge, 192 cycles | | | 5.14 ps | 10 ps | agree |
| Settling (C7) | mean vctrl, last 64 cycles | | | 0.066 mV | 1 mV | agree |
| Settling (C7) | mean edge offset, last 64 cycles | | | 0.03 ps | 2 ps | agree |
| Settling (C7) | settle_freq_ppm / settle_phase_drift_ps | 22.3 / 0.69 | 21.4 / 0.79 | | | |
| Settling (C7) | CPU (s) | 836 | 1073 | | | |
| Transistor (C2) | the eleven reference and divider edges | | | 81.6 ps | 5 ps | differ |
| Transistor (C2) | tencycle_correction_mv | 64.8 | 77.9 | 13.2 mV | 2 mV | differ |
| Transistor (C2) | power_mw | 40.34 | 40.28 | 0.06 mW | 0.5 mW | agree |
| Transistor (C2) | tencycle_count_errors | 0 | 0 | | equal | agree |
| Transistor (C2) | CPU (s) | 1811 | 3239 | | | |
| Transistor (C5) | the eleven reference and divider edges | | | 78.9 ps | 5 ps | differ |
| Transistor (C5) | tencycle_correction_mv | 71.4 | 82.7 | 11.3 mV | 2 mV | differ |
| Transistor (C5) | power_mw | 46.33 | 46.27 | 0.06 mW | 0.5 mW | agree |
| Transistor (C5) | tencycle_count_errors | 0 | 0 | | equal | agree |
| Transistor (C5) | CPU (s) | 1045 | 1550 | | | |
| Transistor (C6, 2.5 and 1.25 ps) | the eleven reference and divider edges | | | 20.5 ps | 5 ps | differ |
| Transistor (C6, 2.5 and 1.25 ps) | tencycle_correction_mv | 82.7 | 85.3 | 2.7 mV | 2 mV | differ |
| Transistor (C6, 2.5 and 1.25 ps) | power_mw | 46.27 | 46.16 | 0.11 mW | 0.5 mW | agree |
| Transistor (C6, 2.5 and 1.25 ps) | tencycle_count_errors | 0 | 0 | | equal | agree |
| Transistor (C6, 2.5 and 1.25 ps) | CPU (s) | 1715 | 3589 | | | |

The transistor run misses its check. Trap's frequency error for an oscillator at 59 steps a cycle is about
(ωh)²/12, 950 ppm at 5 ps and 240 ppm at 2.5 ps, so the coarser run's oscillator runs about 700 ppm slower. Before
the release the oscillator runs free for about 55 ns, and the predicted divider edge already differs by 39 ps
(55.679 against 55.640 ns in C2, 55.693 against 55.654 ns in C5), which the loop then corrects differently. The count of every period, the sign of the
correction and the power do not depend on it. On the repaired circuits (C5) the run at 2.5 ps took 1550 s of CPU against 1045 s, because the
edges rather than the ceiling set most of the steps. By the same estimate a 2.5 ps run against a 1.25 ps one
would still differ by about a quarter as much, and run C6 (the same check on a copy of commit bbca946 with the
ceiling at 2.5 ps, so against 1.25 ps) gave 20.5 ps and 2.7 mV, as the estimate said. The correction converges
as the square of the ceiling (71.4, 82.7 and 85.3 mV at 5, 2.5 and 1.25 ps), towards about 86 mV, so the CI run's
figure is some 17% low and its sign is right. Meeting the check's tolerances takes a ceiling near 1.3 ps, about
200 steps a cycle and some 3600 s of CPU a corner, which CI cannot hold at three corners. After these three
attempts the miss stays on the pending list. By the same estimate the error moves the oscillator tables of the loop bench
and of the blocks bench, which also run at 5 ps, by about 0.1% (3 MHz at 3.40 GHz).

On the settling run that starts from its supplies (commit d000399, tt, schematic, stand-ins of one tt fit), the
run at 50 ps (SR9) and the same deck at 25 ps (SR11) agreed: every edge within 5.86 ps against 10 ps, the last
window's mean vctrl within 0.0005 mV against 1 mV and its mean offset within 0.039 ps against 2 ps. The two decks
were run by hand on the same stand-ins, so the target's own stand-in fit was not part of that check. SR9 gave
21.1 ppm and 4.28 ps, and the same stand-ins with the former seeded start (SR1, commit 951a796) 23.6 ppm and 4.61
ps, with vctrl at the release 0.597147 V in both.

The settling run's start (the release order and the 0.6 V preset) and the ten-cycle run's placement, mode pins
and stand-in changed after run C7, at commits 9aa054b to 2427b96. Neither check was repeated on them, in either
mode, so both still have to be run once on the present bench (`make loop-step-check CORNER=tt` and
`make loop-tencycle-check CORNER=tt`, and the same with `THUDRA_LOOP_CHANNEL=20.013`). The loaded oscillator run
is the ten-cycle run's deck under preset before its first pause, with no logic edge reaching the pump, and it was
not checked at half its ceiling either.

## Results

Run S7 is `.ci/run` on a clean clone of commit 1d8f463 (schematic, estimated wire loads), on the sliced varactor,
the re-sized filter and the pump with its enlarged servo and trim amplifiers.

| Figure | tt | slow | fast |
|---|---|---|---|
| loop_band_code | 7 | 2 | 12 |
| loop_lock_table_v (V) | 0.6514 | 0.5229 | 0.6040 |
| loop_kvco_lock_mhz_per_v | 143.2 | 118.0 | 136.9 |
| loop_kvco_wide_mhz_per_v | 137.9 | 124.6 | 144.9 |
| settle_freq_ppm | 25.1 | 36.0 | 16.3 |
| settle_phase_drift_ps | 0.01 | 7.71 | 4.15 |
| settle_start_error_ps | −490 | −490 | −485 |
| settle_lock_v (V) | 0.6513 | 0.5231 | 0.6044 |
| settle_pump_ripple_mv | 154 | 130 | 197 |
| settle_vctrl_ripple_mv | 57 | 41 | 67 |
| tencycle_count_errors | 0 | 0 | 0 |
| tencycle_correction_mv | 71.4 | 86.8 | 55.8 |
| power_mw | 46.3 | 40.3 | 53.3 |
| hbt_vce_max_v | 1.185 | 1.056 | 1.211 |
| model_error_pct | 6.17 | 5.05 | 7.49 |
| settling run, CPU (s) | 1915 | 1737 | 2080 |
| transistor run, CPU (s) | 2017 | 2092 | 2579 |

The stand-in's slope at lock now lies within 6% of its 0.3 to 0.9 V average at every corner, where the first
loop's was 2.4 to 3.3 times that average. The pump node still ripples 130 to 197 mV
peak-to-peak with the cancellation DAC at code zero.

Run S7 and the step checks above predate the loaded stand-in and the release order of the settling run.

## CI channel on the present bench

Run T1 is `characterise loop` at typical on commit b0f66eb (N = 27.2, schematic, estimated wire loads), on a
machine shared with other jobs (load average 6 to 10 on its 8 cores). It is set beside S8, the last CI run on the
former bench. Two changes move its figures. The stand-in is scaled to the loaded oscillator, which moves the lock
point from 0.651 to 0.695 V, and the ten-cycle run starts there. The settling run releases from the 0.6 V middle
level after 8 reference cycles of running modulator, where it started 50 mV above the table's lock voltage with
about 4 channel moduli sent before the release.

| Figure | T1 | S8 |
|---|---|---|
| loop_band_code | 7 | 7 |
| loop_lock_table_v (V) | 0.6952 (unloaded 0.6514) | 0.6514 |
| loop_standin_scale_ppm | −1840 | |
| standin_error_pct | +0.0027 | |
| settle_freq_ppm | 19.4 | 22.3 |
| settle_phase_drift_ps | 0.10 | 0.69 |
| settle_start_error_ps | −483.3 | |
| settle_lock_v (V) | 0.6952 | |
| settle_pump_ripple_mv / settle_vctrl_ripple_mv | 140 / 54 | |
| tencycle_count_errors | 0 | 0 |
| tencycle_correction_mv | 95.3 | 73.0 |
| power_mw | 52.38 | 52.3 |
| hbt_vce_max_v | 1.186 | 1.18 |
| model_error_pct | 7.05 | 6.7 |
| loaded run, settling run, ten-cycle run, comparison, CPU (s) | 260, 1258, 1224, 174 | |
| ngspice CPU of the bench (s) | 3059 | |

Each of these figures stays within the specification's limit at tt. The correction grows from 73.0 to 95.3 mV,
most likely because the ten-cycle run now starts at the loaded lock point, where its oscillator no longer starts
0.18% slow. That was not separated by a run. T1 took 30 minutes,
and its long runs started 5.8 minutes after the bench, after the loaded run. The CPU of T1 was measured on a loaded
machine and cannot be set against the idle-machine figures of S8 (36 to 42 ngspice CPU minutes a corner). The loaded
run is the one new run, 260 s of T1's 3059 s, and the settling run's preset lasts about 40 ns longer in 1.6 µs.

After T1 and the low-mode runs, the loaded run was shortened from 26 ns (a 12 ns window) to 14 ns (an 8 ns window),
at commit db1d091. Computed from the waveforms of T1 and L1 to L3, the scale over 6 to 14 ns lies within +0.7,
+6.7, +18.3 and +6.6 ppm of the scale over 14 to 26 ns (T1, slow, fast, tt), against the 0.05% aim. Runs F1 and F2 are
`characterise loop-fits` on that commit, the CI channel at tt and N = 20.013 at fast. Their scales are −1839 and
−5231 ppm, against −1840 ppm in T1 and −5249 ppm in L2, and their loaded runs took 204 and 217 s of ngspice CPU,
against 260 and 310 s. The operating point and the start take a fixed share, so the saving is smaller than the
run's length suggests. No whole bench was run on that commit.

## Low mode

Runs L1 (slow), L2 (fast) and L3 (typical) are `make loop-low`, the loop bench at N = 20.013 (F = 13631/2^20,
2501.62 MHz), low mode, pump code 20, on the schematic with estimated wire loads. The pump, detector and bias block
are those of the main line at commit 8934d41 (`circuits/cp.sp` last changed at 14cb4ee), before the work on the
pump's dummy node. L1 ran at commit 1094c4b. L2 and L3 ran at commit 2427b96 (L3's folder records
2427b96+changes, for uncommitted edits to this document), because the first fast run at 1094c4b found no operating
point (`doc/notes/loop_low_mode_start.md`). The only change between the two commits on the slow
path is the guess deck's temperature line, which gives the same guess to the last digit at 27 °C, so L1 stands
for 2427b96. The model comparison of each run failed inside the run, because the bench's program was rebuilt while
it ran and the comparison starts that program again by its path. It was repeated in each finished run folder with
`characterise loop-agreement` at commit b0f66eb (runs A2, A3 and A4 at slow, fast and tt, 165, 193 and 172 s of
ngspice CPU), whose comparison code is the same.

| Figure | tt (L3) | slow (L1) | fast (L2) | Limit |
|---|---|---|---|---|
| loop_band_code (unloaded scan's pick) | 7 (7) | 3 (3) | 12 (13) | |
| loop_standin_scale_ppm | −3813 | −2520 | −5249 | |
| loop_lock_unloaded_v / loop_lock_table_v (V) | 0.4781 / 0.5721 | 0.5505 / 0.6200 | 0.6968 / 0.6140 | |
| loop_kvco_lock_mhz_per_v | 99.9 | 89.9 | 115.9 | |
| standin_error_pct | +0.0120 | −0.0093 | −0.00005 | aim ±0.05 |
| settle_freq_ppm | 75.8 | 265.0 | 47.6 | ≤ 50 |
| settle_phase_drift_ps | 9.50 | 13.9 | 9.35 | ≤ 50 |
| settle_start_error_ps | −482.8 | −486.8 | −477.8 | |
| settle_lock_v (V) | 0.5717 | 0.6197 | 0.6133 | |
| settle_pump_ripple_mv / settle_vctrl_ripple_mv | 289 / 84 | 234 / 70 | 374 / 109 | |
| tencycle_count_errors | 0 | 0 | 0 | 0 |
| tencycle_correction_mv | 115.7 | 100.5 | 125.1 | ≥ 1 |
| power_mw | 48.7 | 41.8 | 57.1 | ≤ 60 |
| hbt_vce_max_v | 1.182 | 1.103 | 1.233 | ≤ 1.4 |
| model_error_pct | 5.65 (A4) | 6.64 (A2) | 4.95 (A3) | ≤ 20 |
| loaded run, settling run, ten-cycle run, CPU (s) | 188, 1116, 1150 | 265, 1064, 1255 | 310, 1243, 1481 | |
| ngspice CPU of the bench (s) | 2586 | 2730 | 3234 | |

Every ten-cycle run placed its reference at the first pause (62.5 ns), so the second pause was not used. In the
review's run the ten-cycle run stopped at fast. The loaded oscillator runs 0.25% (slow), 0.38% (tt) and 0.52%
(fast) below the oscillator alone at the same code and vctrl, as the review found at slow and fast (0.24% and
0.54%). At fast the loaded scan put code 12 nearest the channel instead of code 13, which moves the lock point from
0.697 V to 0.614 V. The stand-in then agrees with the transistor loop under preset within 0.012% at every corner,
with the scale measured on code 13 carried to code 12 at fast. The loaded runs here lasted 26 ns, before the
change described under the CI channel.

The lock row misses at tt and slow and is met at fast with little margin. The frequency error over 32-cycle windows
after the release, from the settling run's phase, shows that the loop is still settling from the release's phase
step in the first of the two 64-cycle windows:

| Cycles after the release | 0 to 32 | 32 to 64 | 64 to 96 | 96 to 128 | 128 to 160 | 160 to 192 |
|---|---|---|---|---|---|---|
| tt (ppm) | −4086 | +619 | +100 | +52 | −28 | +0.4 |
| slow (ppm) | −4404 | +579 | +566 | −36 | −38 | +18 |
| fast (ppm) | −4332 | +954 | −1 | +96 | −63 | +37 |

At slow the window from cycle 64 to 128 averages +265.0 ppm, nearly all of it from cycles 64 to 96, and the last
window gives −10.2 ppm. At tt the two windows give +75.8 and −14.0 ppm, and at fast +47.6 and −13.2 ppm. The table
was computed outside the bench from the runs' waveforms with the bench's own definitions, which reproduce its
figures. The likely cause of the slow settling is the low mode's loop gain. Its codes' slopes at lock are 89.9,
99.9 and 115.9 MHz/V at slow, tt and fast, against the 141.6 MHz/V that the filter was sized for, and the bench's
pump code 20 lies below the 25 that the logic's trim gives at its reset base. The high mode gave 22.3 and 38.1 ppm
at tt and slow in S8. The pump node ripples 234, 289 and 374 mV peak-to-peak at slow, tt and fast in the last
window, against 130 to 197 mV in the high mode (S7). The dummy-node swing that the review measured was not
recorded by these runs, since the settling deck does not save the pump's inner nodes. A rerun on the mended pump,
and one at the logic's pump base (`THUDRA_LOOP_PUMP_BASE=25`), would separate the two causes. Neither was run.

### At the logic's pump base, on the oscillator with the span fix

Run L4 is `make loop-low LOOP_LOW_CORNERS=slow` at commit d89fb86: the bench at the logic's pump base of 25 (pump
code 25 at N = 20.013), on the oscillator with the span fix, the detector with its phase-error timer and the first
version of the preset levels (V_BG at 0.90 V, `doc/notes/bias_tail_start_op.md`). It ran at the lowest priority
beside other runs, and its model comparison failed because the program was rebuilt during the run, so it has no
model_error_pct.

| Figure | slow (L4) | slow (L1) | Limit |
|---|---|---|---|
| loop_band_code (unloaded scan's pick) | 3 (3) | 3 (3) | |
| loop_kvco_lock_mhz_per_v | 108.7 | 89.9 | |
| standin_error_pct | +0.0036 | −0.0093 | aim ±0.05 |
| settle_freq_ppm | 51.0 | 265.0 | ≤ 50 |
| settle_phase_drift_ps | 12.2 | 13.9 | ≤ 50 |
| settle_pump_ripple_mv / settle_vctrl_ripple_mv | 290 / 91 | 234 / 70 | |
| tencycle_count_errors | 0 | 0 | 0 |
| tencycle_correction_mv | 105.0 | 100.5 | ≥ 1 |
| power_mw | 42.4 | 41.8 | ≤ 60 |
| hbt_vce_max_v | 1.102 | 1.103 | ≤ 1.4 |
| ngspice CPU of the bench (s) | 3109 | 2730 | |

The larger slope at lock and the pump code of 25 raise the loop gain by about 50% against L1, and the frequency
error of the two windows falls from 265.0 to 51.0 ppm, still 2% over the lock row. The dummy node's swing, which
the review named as the other cause, is unchanged, because the pump is the landed one.
