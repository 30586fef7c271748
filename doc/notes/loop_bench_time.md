# Loop bench run time

Most of the loop bench's time goes into its two long runs, the settling run on the stand-ins and the ten
transistor cycles, which run side by side. Before them the bench fits the oscillator and divider stand-ins and
prepares the ten-cycle run's start, and after the settling run it compares the loop model with it.

## Where the time went

Run B1 is `characterise loop` at typical on commit bbca946 (schematic, estimated wire loads), on a machine that
other jobs kept at a load average of 15 to 26 on its 8 cores, so its CPU and wall times are longer than on an idle
machine.

| Run | ngspice CPU (s) | Needs |
|---|---|---|
| loop_tune_codes, 16 codes at 0.6 V | 28.5 | |
| loop_tune_table, the chosen code at 21 points | 54.4 | the code |
| loop_cvctrl | 0.3 | the lock voltage |
| loop_divider | 72.5 | the tank's swing at the table point nearest lock |
| loop_divider_state, loop_guess, loop_tencycle_list | 19.4, 5.8, 2.6 | the code and lock voltage (guess and listing) |
| loop_settle | 871.8 | both stand-ins |
| loop_tencycle | 935.5 | the divider state and the guess |
| comparison (lf_ac, pump_dc, pump_charge_06, bias runs) | 57.0 | the settling run |
| whole bench, user and system CPU of the process | 2051 | |

B1 took 27.2 minutes. The four fits ran one after another before either long run started (156 s of CPU), the
ten-cycle run waited for the divider fit although it does not use it, and the comparison ran after both long runs.
The two long runs take 88% of the bench's CPU and are not changed here.

## Changes

- The code scan and the chosen code's table each run in two processes side by side, split by code and by vctrl.
  Every tuning point starts from its own operating point, so each point's data file is the same.
- The ten-cycle run, with its divider state, guess and listing, starts on its own thread as soon as the table
  gives the code and the lock voltage. The divider fit and the settling run follow on the main thread. The thread
  is a `SideRun` (tools/bench.h), which replaced the run's own thread and error hand-over.
- The comparison runs as `characterise loop-agreement` in a process of its own once the settling run ends, beside
  the rest of the ten-cycle run. Its CPU figure (agreement_cpu_s) counts every finished child of the process that
  makes it, so in the bench's own process it would take in the ten-cycle run whenever that ended first. The bench
  reads its printed figures back and prints them in the same place as before.
- `characterise loop-fits` runs the fits and the ten-cycle run's preparation alone, with the same overlap, for
  comparing stand-ins between versions.

The bench still runs at most two ngspice processes at a time. No run, deck, step ceiling or check changed.

## Check against the old bench

Run N1 is the same command on commit fdbf3f2 in a run folder of its own. Every input of the two long runs is the
same as in B1, byte for byte: both include files (`loop_oscillator.inc`, `loop_divider.inc`), `loop_hold.inc`,
`loop_vce.inc`, the modulator's sequence and both decks (apart from the run folder's path). So are the data files
of all 36 tuning points and of the divider run, and the divider state and guess files apart from their date line.
The tolerance on every printed figure is therefore zero, except the three CPU figures, which follow the machine's
load.

The output files of both long runs (`loop_settle_edges.txt`, `loop_settle_filter.txt`, the ten-cycle run's edge,
bit, supply and placement files) and `loop_agreement.txt` were the same byte for byte, and so was every printed
figure:

| Figure | B1 | N1 |
|---|---|---|
| loop_band_code | 7 | 7 |
| loop_lock_table_v | 0.651407 | 0.651407 |
| loop_cvctrl_pf | 1.90304 | 1.90304 |
| loop_kvco_lock_mhz_per_v | 143.244 | 143.244 |
| loop_kvco_wide_mhz_per_v | 137.929 | 137.929 |
| loop_tank_swing_v | 0.503912 | 0.503912 |
| loop_div_delay_ps | 838.761 | 838.761 |
| loop_div_high_cycles | 8.03823 | 8.03823 |
| settle_freq_ppm | 25.1015 | 25.1015 |
| settle_phase_drift_ps | 0.0133701 | 0.0133701 |
| settle_start_error_ps | −489.846 | −489.846 |
| settle_lock_v | 0.651274 | 0.651274 |
| settle_pump_ripple_mv | 153.71 | 153.71 |
| settle_vctrl_ripple_mv | 56.7454 | 56.7454 |
| tencycle_count_errors | 0 | 0 |
| tencycle_correction_mv | 71.3672 | 71.3672 |
| tencycle_start_error_ps | −525.927 | −525.927 |
| power_mw | 46.3266 | 46.3266 |
| hbt_vce_max_v | 1.18541 | 1.18541 |
| model_error_pct | 6.17319 | 6.17319 |
| model_error_cycle | 40 | 40 |
| model_start_shift_ps | −0.844685 | −0.844685 |
| settle_cpu_s | 871.8 | 776.2 |
| tencycle_cpu_s | 963.4 | 885.6 |
| agreement_cpu_s | 57.0 | 57.0 |

In N1 the ten-cycle run ended during the comparison, and agreement_cpu_s still counts only the comparison's own
runs.

The times below are the end of each run, read from the modification times of the run logs, in seconds from the
start of the bench:

| Step | B1 | N1 |
|---|---|---|
| oscillator table and vctrl capacitance done | 86 | 43 |
| ten-cycle run starts | 192 | 72 |
| settling run starts | 160 | 119 |
| settling run ends | 1508 | 1183 |
| ten-cycle run ends | 1574 | 1248 |
| bench ends | 1635 (27.2 min) | 1263 (21.1 min) |
| user and system CPU of the bench (s) | 2051 | 1848 |

The machine's load changed between the two runs, so the same runs took 7 to 25% less CPU in N1 and less wall time
too. On B1's own run durations the new order would end at about 1526 s instead of 1635 s, 7% sooner. The
ten-cycle run would end 117 s sooner (at 1457 s), because it no longer waits for the divider fit, and the settling
run 43 s sooner (at 1465 s), from the split tuning, so the settling run and the comparison after it become the
longer path. Where the ten-cycle run is the longer one, as at every corner of CI run S7, the comparison is hidden
behind it as well. The CPU is the same, because no run was dropped.

Run N4 is `characterise loop-fits` at typical on commit a308f21, after the split was moved into a function of its
own. Its include, hold and data files were again those of B1, byte for byte, and it took 143.3 s of ngspice CPU and
91 s of wall time for the fits and the ten-cycle run's preparation.

## Other corners

Runs B2 and B3 are `characterise loop` at slow and fast on commit bbca946, stopped once both long runs had
started. Runs N2 and N3 are `characterise loop-fits` at slow and fast on commit fdbf3f2. At both corners the two
include files, `loop_hold.inc`, `loop_vce.inc`, the modulator's sequence, the HBT listing, the data files of the
36 tuning points and of the divider run and the vctrl capacitance log were the same byte for byte, and the divider
state and guess files differed only in their date line.

| Figure | slow | fast |
|---|---|---|
| loop_band_code | 2 | 12 |
| loop_lock_table_v | 0.522871 | 0.604029 |
| loop_cvctrl_pf | 2.53197 | 2.03036 |
| loop_kvco_lock_mhz_per_v | 118.004 | 136.861 |
| loop_kvco_wide_mhz_per_v | 124.61 | 144.914 |
| loop_tank_swing_v | 0.52994 | 0.476932 |
| loop_div_delay_ps | 1122.74 | 640.07 |
| loop_div_high_cycles | 8.06908 | 8.02231 |
| fits and ten-cycle preparation, ngspice CPU (s) | 141.0 / 139.7 | 160.0 / 156.9 |
| settling run starts (s) | 130 / 90 | 147 / 111 |
| ten-cycle run starts (s) | 153 / 62 | 177 / 73 |

The figures are N2 and N3's. B2 and B3 were stopped before they printed figures, and their log lines give the same
lock voltage, slopes, vctrl capacitance, divider delay and high time and reference placement. The CPU and start
times are given as B2 or B3 against N2 or N3.

## Time-out

The loop bench's time-out in the sign-off configuration stays at 100 minutes, since the bench only got shorter. That
is more than three times B1's 27.2 minutes and four times N1's 21.1 minutes at typical. The whole bench was not
run at slow or fast here.

## What would save more

These parts were not changed, because the two long runs and the comparison's code were outside this work. The
estimates scale run B1's CPU by the share of simulated time.

- The ten-cycle run simulates 143.7 ns, of which 51.2 ns come before the release, mostly while the modulator holds
  P at 0 for its first 8 divider edges. Starting the modulator with its pipeline filled and placing the reference
  about 15 ns after the start would save about a quarter of that run, some 230 s of CPU a corner at typical, and
  up to as much of the bench's wall time. The run's placement and its check at half the step ceiling would then
  have to be redone.
- The settling run spends 70 ns of its 1.61 us under preset before the release (12 divider edges and 30 ns),
  about 4% of its CPU (some 38 s a corner).
- The comparison calls the whole bias bench (its DC, pin and start-up runs and an HBT listing, 11.3 s) but uses
  only ibias_cp from the DC run (0.7 s). The blocks bench makes the pin and start-up checks on its own. If the
  comparison took the filter, pump and bias fits as arguments, the loop bench could run them beside the long runs
  and measure only what it uses, saving about 10 s of CPU a corner.
