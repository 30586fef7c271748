# CI time of the blocks and pump benches

A clean-clone `.ci/run` at commit bbca946 took 63.5 minutes and 390 CPU minutes on an idle 8-core machine. The
blocks bench runs six times in it (three corners, then three more for the varactor fault, whose row
`bandwidth_low_min` is a model row at every corner), and the pump bench fourteen times (three corners, eight
mismatch samples and three corners for the pump fault). Every run of either bench therefore counts twice or
more, and the cuts below were made where they change no printed figure.

## Where the CPU went

The profile comes from the "ngspice NAME: X s CPU" lines of one run of each bench at typical, on this machine
while other jobs ran (commit bbca946, schematic, `source tools/dev_env.sh tt DIR` then `build/bin/characterise
blocks` or `pfdcp`). Under that load one run's CPU time moves by up to 30% from run to run (the same 0.3 V charge
run took 48.2 s and 34.2 s), so each saving below is also given as the CPU that the left-out runs took in the
baseline.

| Part of the blocks bench at tt | Runs | CPU (s) |
|---|---|---|
| Oscillator rows, every code at 0.3, 0.6 and 0.9 V in both modes | 6 | 181 |
| Search codes every 0.05 V | 4 | 43 |
| Mode starts and vctrl capacitance | 5 | 59 |
| Divider swing searches, both modes | 10 | 435 |
| Divider ratio run | 1 | 229 |
| Divider cell 1, listings, output buffer, level shifter | 8 | 22 |
| Bias and filter | 5 | 13 |
| Pump DC and 0.6 V charge run for the model | 2 | 41 |
| Model: lock codes tuned every 0.05 V | 12 | 111 |
| Jitter estimate: oscillator bias and ISF runs | 4 | 252 |
| Jitter estimate: .noise runs | 26 | 23 |
| Total | 83 | 1408 |

| Part of the pump bench at tt | Corner run (s) | Mismatch sample 1 (s) |
|---|---|---|
| Oscillator gain (16 codes at 0.6 V, then one code at 0.3 and 0.9 V) | 41 | 42 |
| DC currents | 17 | 26 |
| Charge runs at 0.3, 0.6 and 0.9 V (8 cases, or 4 in a sample) | 127 | 63 |
| Lock runs at 0.3, 0.6 and 0.9 V | 74 | 84 |
| Total | 260 | 215 |

## What was cut

**Divider swing searches.** Each mode's search was a bisection of five runs from the middle of a 32-step grid
between 0.05 and 1.6 V. It now starts at the grid swing where run S7 ended at that corner and mode, and walks
from there (`least_passing_index` in tools/bench_divider.cpp, described in "Divider input swing from the tank"). With a right
start it takes two runs a mode, the least passing swing and the one below it, which fails. Both searches give
the same grid swing wherever the chain counts at every swing above its least one and at none below, which the
bisection assumed as well, so the figure does not move. Six runs of 37 to 50 s are left out of each blocks run.

**Model's fine tables.** The model tunes every code that a lock point picks every 0.05 V from 0.3 to 0.9 V. The
0.3, 0.6 and 0.9 V points of those codes had been tuned already by the coverage rows of the same run, and a
tuning point gives the same frequency in any run because each point is reset before it starts (see "Repeated transients in one ngspice run"). `tune_codes_fine` now reads them from the rows' files, which leaves 9 of the 39 points out
at typical (about 26 s).

**Pump bench's oscillator code.** The pump bench tuned all 16 high-mode codes at 0.6 V to find the one nearest
3.40 GHz. It now bisects over the codes (`bisect_nearest_code` in tools/bench_vco.cpp), which takes four or five
runs of one point. On a table whose frequency falls with every code, which the band overlap row requires at
0.6 V, this is the code that the whole scan picks. A tried code out of the mode, or tried codes that do not fall,
make the bench tune all 16 codes as before. The gain step went from 41 s to 12 s.

Nothing else was left out. Every other run feeds a row, a model parameter, a review aim or a figure of the
README's tables. The pump bench's charge run for the model keeps its eight cases, because the pending item on the
model's pump gain needs the charge run's slope over the whole ±0.7 ns. No transient was made
shorter or coarser, so no step check had to be repeated. The faults stay on the rows they had:
`fault_varactor_half` must move a model row, and every model row but the jitter rows, which already fail, is at
all three corners of the blocks bench, while `fault_pump_mirror` is already on the shortest bench with its row
(`static_phase_error`, pfdcp).

## Runs and figures

Each bench ran before (commit bbca946) and after (commit 8949039) on the schematic, from `source
tools/dev_env.sh CORNER DIR` then `build/bin/characterise blocks` or `pfdcp`, with at most two ngspice processes
of these runs at a time until 22:00 UTC and three after, beside other jobs. The pump bench's runs at tt and of the
sample were made on a build of the same oscillator and pump code before the divider's change was added, which
the pump bench does not call. The mismatch sample ran with a header
that selects the kit's mismatch libraries and `.option seed=1`, with SIGNOFF_SEED=1.

| Run | ngspice CPU before (s) | after (s) | Runs left out, at their CPU before (s) |
|---|---|---|---|
| blocks, tt | 1408 | 942 | 287 (6 swing runs, 9 tuning points) |
| blocks, slow | 1097 | 775 | 268 |
| blocks, fast | 1223 | 859 | 305 |
| pfdcp, tt | 260 | 210 | 29 (gain step 41 s, now 12 s) |
| pfdcp, mismatch sample 1 | 215 | 160 | 29 (gain step 42 s, now 13 s) |
| pfdcp, slow | not run | 260 | gain step now 25 s |
| pfdcp, fast | not run | 247 | gain step now 17 s |

The measured drop is larger than the CPU of the runs left out, because the load on the machine moved between
the runs. The last column is the saving to count on.

No figure moved. At tt, slow and fast the blocks bench printed the same 93, 73 and 73 figures as before, digit
for digit, and wrote the same loop model parameters. At tt the pump bench printed the same 17 figures and the
mismatch sample the same 12. At slow and fast the pump bench printed a static phase error of 4.75 and 25.00 ps and
a reference spur of -72.46 and -71.98 dBc, the figures of run S7 to the README's digits. Its bisection picked
code 2 at slow and 12 at fast, whose tried neighbours lie farther from 3.40 GHz, on tables that fall with every
code (the band overlap row passed at both corners). The pump bench was not run at slow and fast before the change. The divider's searches ended at the swings of run S7 in both modes at every
corner, after two runs each.

| Least swing that counts (V) | tt | slow | fast |
|---|---|---|---|
| low mode, 2.56 GHz | 0.1646 | 0.2278 | 0.1189 |
| high mode, 3.48 GHz | 0.1325 | 0.1646 | 0.1067 |

## Expected CI time

Counting each saving at its CPU before, the blocks bench's three corners save 860 s, and the varactor fault's
rerun of them the same again. The pump bench saves about 25 s in each of its fourteen runs. CI then needs about
390 - 29 - 6 = 355 CPU minutes, of which the loop bench takes 153 unchanged here, so the other benches and the
faults come to about 200 CPU minutes. The blocks bench is still the largest of them (about 45 CPU minutes for
three corners, run twice). Its divider ratio run, the oscillator rows and, at tt, the jitter estimate's ISF runs
are each needed as they are.

The faults' stage reruns the blocks bench at three corners beside the pump bench at three corners. Its CPU falls
by about a quarter, from about 4500 s to about 3300 s of ngspice CPU (the blocks and pump runs of this note), so
on eight cores its wall time should fall from 16 to about 12 minutes. That stage has not been
rerun.

## Three processes, KLU and the divider decks

The blocks bench ran up to six ngspice processes at once, since the divider's swing searches, its count runs and
the oscillator's three workers each held one. Every bench run now waits for one of three slots before it starts
ngspice (`RunSlot` in tools/bench.cpp), so a bench run never holds more than three processes, whatever its
threads do. The order of the runs and their decks are unchanged.

KLU was tried by hand on copies of the decks of a blocks run at tt (commit 209ccf8), each with `.option klu`
after its title line, beside other jobs. No deck gained the 10% that would justify a change of numerics, so none
uses it. Where a deck and its KLU copy ran in turn, both CPU figures come from that pair. The others are set
against the bench run.

| Deck (run) | Without KLU (s) | With KLU (s) | How compared |
|---|---|---|---|
| div_ratio | 231.0 | 237.5 | bench run |
| vco_tune (low, 0.6 V) | 26.0 | 31.5 | bench run |
| vco_tune (high, 0.6 V) | 29.6 | 39.0 | bench run |
| noise_vco_isf (high) | 128.3 | 128.2 | in turn |
| div_swing (high) | 32.9 | 30.5 | in turn |
| vco_tune (kvco, low, lower) | 9.3 and 9.9 | 8.9 and 9.3 | in turn, twice |
| vco_start (high) | 8.2 and 8.0 | 6.6 and 6.9 | in turn, twice |
| vco_start (low) | 12.0 | 12.2 | in turn |

The ratio run and the cell 1 run are now the plain decks benches/div_ratio.cir and benches/div_cell.cir with the
same circuits. A blocks run at tt before the move (commit 209ccf8) and after it (the same commit with the decks)
printed the same 95 figures, digit for digit. The cell 1 run's waveforms came out byte for byte the same. The
ratio run's waveforms differ from the sixth digit on, because its P lag is now computed in the deck (12/fin)
where the driver had written it rounded to six digits. The bench's total ngspice CPU was 1419 s before and 1197 s
after under a changing load. Neither run's steps changed, so no step check had to be repeated.

The varactor fault had stopped applying when the slices were widened by 3.5%. It was remade against the current
core, and its header carries the figures of a blocks run at tt on a patched copy of commit 209ccf8.

## Pump review runs out of CI

Run S10 spent about 140 s of ngspice CPU in each pump bench run at a corner on three runs that no row judges: the
preset levels, the dummy node through a modulated pulse train and the reference stop. They back the pending items
dummy_error, case_reference_stop_shift and preset_settle. Those runs now belong to `make pump-review`
(`characterise pump-review` at tt, slow and fast), which writes doc/pump_review.md. The phase-error threshold runs
stay in the bench and now run after the charge runs instead of beside the DAC and lock runs, so the bench holds
one ngspice process at a time, as every bench run under CI should.

A mismatch sample no longer runs the DC deck, whose currents no later run of a sample uses. The review target
runs it on samples 1 to 8 instead, since the pending items on the pump's mismatch budget and DAC ratio quote the
samples' figures.

Runs on the schematic, `source tools/dev_env.sh tt DIR [SEED]` then `build/bin/characterise pfdcp`, before at
commit f848001 and after at commit 3d0a8b6, with up to six other ngspice processes on the machine. Runs that both
versions made took 10 to 40% more CPU in the later runs at tt, under a heavier load.

| Run | ngspice CPU before (s) | after (s) | Runs left out, at their CPU before (s) |
|---|---|---|---|
| pfdcp, tt | 710.5 | 596.6 | 173.4 (modulated 123.3, reference stop 37.7, preset levels 12.4) |
| pfdcp, mismatch sample 1 | 246.7 | 219.1 | 18.1 (DC) |
| pfdcp, mismatch sample 7 | 330.0 | 263.4 | 26.6 (DC) |

Every figure that both runs printed was the same to its six printed digits, apart from static_phase_drift_ps at
tt and in sample 7, which moved in its last digit (10⁻⁶ and 10⁻⁵ ps). The static phase error was 23.5048 ps at tt,
42.3509 ps in sample 1 and 22.4347 ps in sample 7, before and after. The lock runs of these runs also came from the
plain lock deck after the change (pump_design.md).

Counted at S10's CPU, the six pump runs at a corner (three in the specification's stage and three in
fault_pump_mirror) save about 840 s, and the eight samples about 140 s, together about 16 CPU minutes of CI.

## Where the time goes at commit 1ed0f30

The landing's `.ci/run` of commit 1ed0f30 (run S11) passed in 44.4 minutes, too near the 45 that CI must keep. Runs
P1 to P3 are the loop, blocks and pump benches at tt on that commit, run by hand beside each other (P3 from the middle of P1) on an otherwise idle
machine (`source tools/dev_env.sh tt DIR`, then `/usr/bin/time -v build/bin/characterise BENCH`).

| Run | Wall (min) | User CPU (s) | Largest ngspice runs (s of CPU) |
|---|---|---|---|
| P1, loop | 29.1 | 3358 | settling 1428, ten cycles 1245, comparison 285, stand-in fit 227 |
| P2, blocks | 11.5 | 1549 | divider ratio 211, ISF 146 and 148, pump DAC 85, charge 60 |
| P3, pfdcp | 9.0 | 539 | lock 53 to 57 at each vctrl, charge 69 to 70 at each, DAC 78 |
| P3, mismatch sample 1 | 4.8 | 286 | lock 56 to 57, charge 33 to 34 |

The loop bench's longest path is its preparation (314 s) and then the settling run (1428 s). Every other bench of
the specification's stage ends long before it, but under sign-off they all start at once, some 27 ngspice
processes on 8 cores, and slow the loop's runs by the share of the cores that they take.

## Tried and not kept

**A larger step ceiling in the settling run.** The settling run at typical (P1's run folder and inputs) was run by
hand at ceilings of 100 and 200 ps beside each other. After 457 s of CPU both had reached 504 and 516 ns, where P1's
run at 50 ps, at its own mean rate, would have reached 528 ns. Its 56,935 steps (29 ps on average) are set by the
reference and divider edges and the pump pulses, not by the ceiling, so the ceiling stays at 50 ps and no step
check was needed. Both runs were stopped there.

**The pump's model runs beside the divider in the blocks bench.** Starting the pump's DC, charge, DAC, preset and
phase-error runs on their own thread at the start of the blocks bench (instead of after the oscillator, bias and
filter runs) printed the same 95 figures at tt but took 728 s instead of 691 s, because the divider's ratio run, on
the bench's longest path, then waited for a free process slot. The change was taken back.

**The block and pump benches at a lower priority.** The blocks and pfdcp benches lowered their own priority
(nice 10) before they started, so that the loop bench's settling run, the stage's longest path, would get its cores
first. A clean-clone `.ci/run` of that version (commit 634ebf0, run S12) showed why it cannot work: sign-off runs at
most eight bench runs at once, and it started the three loop runs, the three blocks runs and the pump bench at tt
and slow. After 28 minutes the loop runs (eleven ngspice processes at normal priority) had taken almost every core,
the blocks and pump runs were still holding their slots, and the pump bench at fast and the eight mismatch samples
had not started, so the stage would have ended well after the loops. The run was stopped there and the change taken
back. Under sign-off's limit on bench runs, a bench that holds its slot longer delays the runs queued behind it.

## Run S14

Run S14 is `.ci/run` on a clean clone of commit e59f8d1, whose code is that of commit 1ed0f30, on this machine
with an empty HOME. After 49 minutes its three loop runs were still in their settling runs, at 0.75 to 0.81 of
1.65 µs, and the run was stopped at 57 minutes when the session ended. On this machine, then, CI takes well over the 45 minutes that the landing's run of the same code kept (S11,
44.4 minutes). Under CI's load every ngspice run here takes about twice its CPU time on an idle machine (the loop's
stand-in fit took 442 to 483 s of CPU in run S13, a clean-clone `.ci/run` of a version with the drawn bank that was stopped after 40 minutes, and 247 s by hand on an idle machine).

## Pump bench

The profile below is that of the pump bench at typical and of mismatch sample 1 before the changes of this section
(runs H1 and H2, commit 951a796, schematic, `source tools/dev_env.sh tt DIR [1]` then `build/bin/characterise
pfdcp`), beside other benches' runs with a load average of 8 to 11 on the eight cores. Each figure is the
"ngspice NAME: X s CPU" line of its run.

| Part | Corner run (s) | Mismatch sample (s) |
|---|---|---|
| Oscillator gain, 5 runs | 16.6 | 17.4 |
| DC currents | 30.0 | left out |
| Charge runs at 0.3, 0.6 and 0.9 V | 80.3, 84.1, 82.1 | 45.9, 45.6, 37.8 |
| Phase-error probe and both sweeps | 15.6, 23.3, 22.5 | left out |
| DAC charge run | 95.1 | left out |
| Lock runs at 0.3, 0.6 and 0.9 V | 70.4, 70.1, 66.1 | 66.6, 66.7, 65.3 |
| Total | 656.3 | 345.2 |

Every run of the detector and pump also pays a fixed cost before its first time step. ngspice's own account
(`rusage all`) of the charge deck at 0.6 V cut to a 20 ps transient gave 4.8 s of elapsed time to read and expand
the netlist (of which 2.6 s for the subcircuits and parameters of the kit's devices) and 633 Newton iterations
for the operating point, 4.2 s, in 5.6 s of CPU. The direct Newton solve fails in every deck of the detector and
pump, at every corner and in the sample (each log says "Starting dynamic gmin stepping"), and only then does
dynamic gmin stepping find the point. In the transients most time points fall on the edges. In a lock cycle of
run H1, 281 of 340 points lie between 0.5 ns before and 1 ns after the reference edge, and the remaining 6.5 ns run
at the 100 ps step ceiling.

### Cuts tried

**No direct Newton try for the operating point (kept).** `option noopiter` in the charge, DAC, lock, phase-error
and latch decks starts the operating point with gmin stepping at once. Dynamic gmin stepping clears the node
voltages and states before it starts, so the failed direct try carried nothing over. Each deck, cut to a 20 ps
transient with `rusage all` and run with and without the option on the folder of run H9 (tt, beside other jobs):

| Deck | Newton iterations without / with | Analysis time without / with (s) |
|---|---|---|
| charge | 625 / 524 | 3.03 / 2.82 |
| DAC | 625 / 524 | 3.64 / 2.83 |
| lock | 607 / 506 | 3.20 / 2.95 |
| phase-error | 352 / 251 | 0.96 / 0.65 |
| latch (two copies) | 607 / 506 | 7.13 / 5.62 |
| DC, both sweeps | 2000 / 1998 | not kept |

Each run saves 101 iterations, a fraction of a second, about 5 s of a corner run's eleven such runs and 3 s of a
sample's six. In the DC deck the direct try stops at its first iteration on a singular matrix, so the option saves
nothing there and was taken back. Run H13 (commit f48badf, without the option) and run H9 (commit f1baf99, with
it), both at typical, printed the same 31 figures to the digit, and the operating points printed in the logs of the
0.9 V charge, 0.3 V lock, DAC and up-sweep runs are the same. Under the machine's load the whole runs' CPU moved by
more than the saving (766.6 s for H13, 797.4 s for H9).

**Runs repeated with the same inputs.** None were found. In a corner run every deck runs once with its own
inputs, and the mismatch sample's gain, charge and lock runs each differ from the others in vctrl or phase.

**Runs whose results nothing in a sample uses.** None are left. The sample's gain sets the lock runs' oscillator,
its charge runs give each lock run its starting phase (and the overlap, the window and the early-flag check), and
the lock runs give the judged static phase error. The DC, phase-error and DAC runs were already left out.

**Transients longer than what they measure (not cut).**

- The lock runs go on for 2 ns after the last reference edge. The offsets and the spur are judged up to that edge,
  but lock_perr_max_v covers the whole run, and perr answers a pulse only T_pe after it starts (1.67 ns at
  typical, 2.14 ns at slow). A shorter tail would leave the last pulse unwatched, so it stays.
- The charge and DAC runs idle for 16 ns before their first edge. In the 0.9 V charge run of H1 that is 168 of
  4441 time points, all at the step ceiling, so at most a few per cent of the run. Moving the cases earlier would
  move every charge figure a little, so it was not done.
- Each phase-error sweep runs seven 4 ns cases, and only those up to the first that raised perr are read (in run
  H1 both sweeps raised perr in their fifth case, so two cases were left over). The case that raises perr is read
  on after perr rises, since its pulse width is taken there, so the run would have to stop at a time found during
  the run, which one `tran` cannot do. Not tried.

**Moving runs that no row judges into `make pump-review` (not done).** The DC, phase-error and DAC runs took
186 s of run H1 (28%) and feed no row of the specification. They were kept, because their figures back open items
of the pending list and the detector's own checks (perr at zero phase, the threshold brackets), and moving them
would change what CI prints rather than cut a repeat.

### What was added

The latch start run (benches/pfdcp_latch.cir, see "Start of the detector's latches") costs 50 to 54 s of CPU in
each corner run (H9, H11, H12) and is left out of the samples. With six pump runs at a corner in CI (three in the
specification's stage and three for fault_pump_mirror) it adds about 5 CPU minutes, against about 1 CPU minute
that the operating-point cut saves over the whole of CI (six corner runs and eight samples). This section's
changes therefore do not bring the pump bench's share of CI down. The bench holds one ngspice process at a time, as
before.

## Blocks bench

### Where the CPU goes at commit 951a796

Run M2 is the blocks bench at tt on the schematic at commit 951a796 (`source tools/dev_env.sh tt DIR`, then
`build/bin/characterise blocks` with `THUDRA_VCO_THREADS=1` and a local build whose process slots were set to one),
on this machine beside run M3 and other jobs, which kept the load near 10. Its ngspice runs took 1950 s of CPU and
the bench 38 minutes of wall time. The load shows in single runs: the divider's ratio run took 312 s, where it
took 211 s in run P2.

| Part of the blocks bench at tt (run M2) | Runs | CPU (s) |
|---|---|---|
| Oscillator rows, every code at 0.3, 0.6 and 0.9 V in both modes | 6 | 280 |
| Search codes every 0.05 V | 4 | 53 |
| Mode starts and vctrl capacitance | 5 | 34 |
| Divider swing searches, both modes | 4 | 218 |
| Divider ratio run | 1 | 312 |
| Divider cell 1, listings, output buffer, level shifter | 8 | 16 |
| Bias and filter | 6 | 43 |
| Pump for the model: DC, charge at 0.6 V, DAC, preset levels, phase-error threshold | 7 | 321 |
| Model: lock codes tuned every 0.05 V (two low-mode and four high-mode codes) | 12 | 174 |
| Jitter estimate: oscillator bias and ISF runs | 4 | 462 |
| Jitter estimate: .noise runs | 26 | 37 |
| Total | 83 | 1950 |

The jitter estimate runs at tt only, so the bench at slow and fast takes about a quarter less.

### Kept: each deck saves only what it writes

The tuning, start, bias and ISF decks of the oscillator had no `save` line, so ngspice stored every node of the
oscillator (about 180 vectors) at every step. The ISF run alone held 606 MB. Each of these decks now saves the
nodes that its `wrdata` lines write (the tanks, the supply current and, in the tuning deck, the two tail nodes for
Vce). Note that `reset` drops the list, so the tuning and bias decks set it again before every `tran`. A first
version without that saved every node from the second point on, as a `display` after each run showed.

The saves leave the numerics alone. Each deck was run by hand before and after the change, one run after the
other, and every file that it wrote came out byte for byte the same. The decks of M7 and M8 are those that run M1
wrote (a first blocks run at tt at commit 951a796, whose log was lost), and M9 and M10 ran the decks of M2 and M3
with the header and temperature of slow and fast:

| Run | Deck | Corner | CPU before (s) | CPU after (s) | Memory before / after (MB) |
|---|---|---|---|---|---|
| M7 | noise_vco_isf, high mode, inputs of run M1 | tt | 181.8 | 176.8 | 606 / 30 |
| M8 | vco_tune, search code 7, high mode, 0.35 to 0.55 V | tt | 16.33 | 14.93 | 28 / 21 |
| M9 | vco_tune as M8 / vco_start high / noise_vco_bias high | slow | 15.60 / 9.67 / 43.24 | 14.63 / 8.54 / 39.03 | 28, 51, 81 / 21 |
| M10 | the same three | fast | 16.21 / 11.60 / 47.27 | 16.87 / 10.11 / 47.70 | 28, 51, 81 / 21 |

Run M3 is run M2 at commit 13b6a61, which has the saves. It printed the same 95 figures as M2, digit for digit,
and wrote the same model parameters and jitter source table. Its ngspice runs took 1870 s of CPU, 80 s less than
M2's. The decks with the saves account for all of it: the oscillator rows took 29 s less, the lock codes 16 s
less and the bias and ISF runs 38 s less, while the groups that did not change moved by up to 6 s either way
under the changing load. The bench's largest resident size fell from 606 MB to 214 MB.

| Run | Commit | Corner | Figures | ngspice CPU (s) | Wall (min) |
|---|---|---|---|---|---|
| M2 | 951a796 | tt | 95 | 1950 | 38.3 |
| M3 | 13b6a61 | tt | 95, the same | 1870 | 38.2 |
| M5 | 951a796 | slow | 74 | 1414 | 17.5 |
| M6 | 13b6a61 | slow | 74, the same | 1635 | 18.6 |

Runs M5 and M6 ran one after the other with two ngspice processes each, and M6 printed the same 74 figures and
model parameters as M5, digit for digit. Their CPU cannot show the saving, because the load rose between them:
the runs that did not change took 17% more CPU in M6 and those with the saves 13% more. The bench was not run at
fast, where runs M10 showed the same files with and without the saves.

The pump's decks also save every node. On the charge deck at 0.6 V (run M11, tt, by hand in turn) a save line
took the CPU from 92.4 to 91.9 s and the memory from 148 to 68 MB, so those decks, which belong to the pump bench,
were left as they are.

### Tried and not kept

**Tails after the last edge.** The divider's ratio run (M2) went on 3.2 ns after its last counted out edge, 2.7%
of its 118.5 ns, and the swing runs 3.6 to 4.0 ns, about 10% of their 34 to 44 ns. Both stop times allow for
the first out edge after the 4 ns start-up to come as late as 16 input cycles, and where it comes depends on how
the chain started. The deck has no signal that marks the end in time: the P bits change 12 input cycles after
the last edge, about as late as the stop time already is. A counter in the deck would add nodes and change the
numerics, and a stop and resume in ngspice can change its breakpoints. The stop times stay.

**Repeated runs.** None of M2's runs repeats another's inputs. Its 81 deck files, compared without their
comments, differ in their parameters, apart from the pump's two phase-error runs, whose case files differ. The
model's fine tables already leave out the row points, and the search codes are not tuned again.

**Fewer points.** The capacitance decks compute 0.3, 0.6 and 0.9 V, of which only 0.6 V is a figure, but each
run takes 1 s. Every other deck's points each feed a figure, a model parameter or the model's tables.

**Shorter settling.** The bias runs of the jitter estimate settle 10 ns before their 10 ns count, and the ISF
run settles 20 ns before its kicks. Their mean frequency places the kicks, so a shorter settling would move the
ISF and every jitter figure in its last digits. They were not shortened.

**KLU.** It was not tried again. The trials earlier in this note found no deck of this bench that gained 10%.

**One process at a time.** Runs M2 and M3 ran side by side, each holding one ngspice process at a time, and each
took 38 minutes of wall time under a load near 10. That is longer than the loop bench's 29 minutes on an idle
machine, which is CI's longest path, so the bench keeps its three process slots.

### What it leaves for CI

Counted at M3's saving, the saves take about 80 s of ngspice CPU from the bench at tt and about 45 s at slow and
fast, where the jitter estimate does not run, so about 6 CPU minutes from CI's six blocks runs. That is far from
what CI needs. What is left is measured work: the divider's ratio and swing runs (530 s in M2), the oscillator's
rows, starts, search codes and lock codes (541 s), the jitter estimate at tt (499 s) and the pump's runs for the
model (321 s, in the pump bench's code). The varactor fault reruns the whole bench at three corners for one model
row, `bandwidth_low_min`, which is half of the bench's CPU in CI and is set in the sign-off configuration.

## Ten-cycle run

The ten-cycle run and the stand-in fit are the loop bench's transistor runs. Each starts from an operating point
held by seeds (the divider's state as `.ic`, the first guess as `.nodeset`, a 1 TΩ shunt on every node) and runs
at a 5 ps ceiling. Runs K1 and K15 to K17 below were made on this machine while other benches ran, with a load
average of 8 to 11 on its 8 cores, so their CPU times are longer than on an idle machine and compare with each
other, not with the figures of earlier sections.

Run K1 is the loop bench's transistor part at typical on commit 951a796 (schematic): the fits, the preparation
and the ten-cycle run, from a copy of the bench that left out the settling run and the comparison (not committed). It spent 299.1 s in the stand-in fit, 43.9 s
in the preparation (divider state 27.6 s, guess 12.4 s, HBT listing 3.9 s) and 1642.3 s in the ten-cycle run.

### Where the time goes

Runs K15 and K16 repeat K1's stand-in fit deck by hand in a copy of its run folder, with KLU and with ngspice's
default solver (Sparse 1.3). ngspice's own account (`rusage all`) splits them:

| Part | KLU, K15 (s) | Sparse, K16 (s) |
|---|---|---|
| Operating point | 9.2, no stepping | 207.9, dynamic gmin stepping |
| Transient, 14 ns, 2,834 points | 153.7 | 163.3 |
| of which device evaluation | 132.1 | 135.1 |
| of which matrix factor and solve | 10.4 | 18.1 |
| Whole run, user CPU | 144.6 | 339.7 |
| Loaded oscillator, 6 to 14 ns | 3393.535 MHz at 0.6449 V | 3393.534 MHz at 0.6449 V |

The transient's time goes into evaluating the devices, 86% of it, so no solver can gain much there. KLU's
transient is 6% faster, below the 10% that a solver change has to gain. The operating point is another matter.
With the seeds of K1 and the detector's own latch seeds, KLU solved it directly in 9.2 s, where the default
solver needed dynamic gmin stepping for 208 s. The ten-cycle run solves the same operating point, and in K1 it
went through the same dynamic gmin stepping. In K15 the divider's ckbias carried no `.ic`, since KLU refuses one there. Run K17, the
default solver with that hold left out as well, went into dynamic gmin stepping again and was stopped after
119 s, so the gain is KLU's and not the missing hold's.

### Cuts tried

| Cut | Runs | Result | Kept |
|---|---|---|---|
| Start without seeds, from the supplies or from en, to drop the guess deck, the divider-state run and the guess retry | K7 to K14 | no start got past 149 ns or found an operating point ("Start of the ten-cycle transistor run", section "Starts without seeds") | no |
| KLU for the stand-in fit and the ten-cycle run | K15 to K17, K1 against K22, K23 | 20% less CPU at typical with the same figures, failed at fast | yes, except on fast transistors |
| An earlier first pause | none | the pause waits for the modulator's first 8 divider edges at P = 0 (144 oscillator cycles and 3.5 ns), which a deck cannot shorten | no |
| Block cost, one block at a time replaced by its stand-in | none | not run for lack of time | |
| Larger step ceiling | none | not tried, as required | |

Moving the first pause earlier needs a modulator that starts with its pipeline filled (the MASH in d_cosim and its
wrapper), which this work did not change. At typical the 46.5 ns before the pause are about a third of the run's
143.7 ns.

### KLU, checked against the run it replaces

Run K22 (commit 721a110) is K1 again with KLU, the divider's ckbias not held, and the detector's two latches held
clear by the ten-cycle deck instead of the detector's netlist ("Start of the ten-cycle transistor run"). The
latch hold is needed, because without it the loop's operating point at typical went through dynamic and then true
gmin stepping with KLU and had not converged after 8 minutes (run K2), and the guess at slow failed (run K3).

| Figure | K1, before | K22, KLU |
|---|---|---|
| tencycle_count_errors | 0 | 0 |
| tencycle_correction_mv | 104.403 | 104.404 |
| power_mw | 53.0834 | 53.0834 |
| hbt_vce_max_v | 1.18497 | 1.18496 |
| loaded oscillator under preset | 3393.534 MHz at 0.6449 V | 3393.535 MHz at 0.6449 V |
| standin_error_pct | 0.00258265 | 0.00258259 |
| stand-in fit, CPU (s) | 299.1 | 144.0 |
| ten-cycle deck, CPU (s) | 1642.3 | 1403.0 |

The figures agree, and the two runs together took 394 s (20%) less CPU at typical, most of it from operating
points solved without gmin stepping. At fast KLU's gmin stepping failed at the oscillator's tail (run K23), as in
an earlier trial, so the deck keeps the default solver on fast transistors (commit 11ee8dd).

At slow and fast the stand-in fit was run before and after (runs K26 and K24 at slow, K27 and K25 at fast): 276.5
and 218.7 s at slow, with the same loaded oscillator, and 303.8 and 309.7 s at fast, where the solver did not
change. The ten-cycle run was not repeated at slow or fast on the final commit. Counted at these runs' CPU, the
change saves about 6.5 CPU minutes of the loop bench at typical, 1 minute in the stand-in fit at slow (the
ten-cycle run there was not measured), and nothing at fast. The guess deck, the divider-state run and the guess
retry stay, because no start without seeds was found.

## Settling run

The settling run now starts from its supplies, with no operating point (`loop_settling_run.md`, "Start from the
supplies"). The runs below were made by hand, `ngspice -b loop_settle.cir` in run folders made by
`source tools/dev_env.sh CORNER DIR`, on the stand-ins of a `characterise loop-fits` run at tt (commit 7510843,
schematic), with the deck's parameters taken from that run's log. SR1 is the deck and circuits of commit 951a796,
with its operating point and seeds. The machine carried 8 to 10 other ngspice processes throughout, so every CPU
figure here is 1.6 to 1.9 times what the same run takes on an idle machine (1054 to 1229 s at 1.65 µs).

| Run | Deck | Ceiling | ngspice CPU (s) | settle_freq_ppm | settle_phase_drift_ps | settle_start_error_ps | settle_lock_v (V) | pump / vctrl ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| SR1 | operating point and seeds (commit 951a796) | 50 ps | 1976.6 | 23.5678 | 4.60894 | −481.888 | 0.68913 | 176.47 / 66.24 |
| SR2 | from the supplies, reference 225 ps late (commit 6b9e051) | 50 ps | 2038.6 | 22.2579 | 4.69069 | −710.815 | 0.689112 | 176.40 / 66.04 |
| SR3 | as SR2 | 25 ps | 2315.1 | 27.6532 | 4.53349 | −1143.41 | 0.689196 | 177.25 / 66.45 |
| SR9 | from the supplies (commit d000399) | 50 ps | 2002.3 | 21.1081 | 4.2842 | −482.681 | 0.689132 | 176.72 / 66.40 |
| SR11 | as SR9 | 25 ps | 2230.8 | 21.3542 | 4.29073 | −482.467 | 0.689132 | 176.98 / 66.25 |

The figures are computed from each run's two output files with the bench's own definitions (`settle_figures` in
`tools/bench_loop.cpp`, compiled against the project's measurement library), because the runs were not made by the
bench. The start at 9 µs costs 19.0 s of CPU in SR9's deck (run SR12, the deck stopped at `tpower`, 16.6 s of it in the analysis). At the
settling run's 50 ps ceiling the same 9 µs would have cost about 2900 s (run SR4: 182 s for 558 ns).

The model comparison depends on the settling run's files, so it was rerun on both (`echo settled |
characterise loop-agreement` in copies of the two run folders with the present circuits, runs A1 and A2, 292 and
320 s of ngspice CPU). SR1 gives model_error_pct 6.14783 at cycle 54 and model_start_shift_ps −7.18857, SR9 gives
6.22149 at cycle 55 and −6.39768.

### Run length

The lock figures come from cycles 64 to 128 and 128 to 192 after the release, so the run is only longer than it
needs to be if the loop has settled well before cycle 64. It has not. The frequency error over 32-cycle windows,
from the same files:

| Cycles after the release | 0 to 32 | 32 to 64 | 64 to 96 | 96 to 128 | 128 to 160 | 160 to 192 |
|---|---|---|---|---|---|---|
| SR1 (ppm) | −1675.0 | +639.0 | +40.8 | +6.3 | +3.4 | −4.7 |
| SR9 (ppm) | −1675.1 | +642.3 | +41.3 | +0.9 | +5.0 | −6.2 |

SR9 against SR1 shows what the start changes. Both hold vctrl at 0.597147 V at the release, every reference edge of
the two runs lies within 1.3 ps and every divider edge within 6.1 ps over all 192 cycles, about what a run at half
the ceiling moves them, and the lock figures move as little (21.1 against 23.6 ppm, 4.28 against 4.61 ps).
SR9 took 1.3% more CPU than SR1 under the same load, which is within the load's spread.

A run of 160 cycles would put its first window over cycles 32 to 96, about 340 ppm at tt against the lock row's
50 ppm, so the length was not cut. The 111 ns under preset before the release and the release order stay as they
were. The slow and fast corners were not run on the final deck (see below), so their windows are not known here.

### Step check

Runs SR9 and SR11 are the final deck at 50 and 25 ps, the pair that `make loop-step-check CORNER=tt` runs, here by
hand on the same stand-ins and compared with the bench's `step_check` definitions. Over 192 cycles every reference and divider edge agreed
within 5.86 ps (tolerance 10 ps), the last window's mean vctrl within 0.0005 mV (1 mV) and its mean offset within
0.039 ps (2 ps), so the two agree. The make target
itself was not run, because its own stand-in fit would have added some 15 minutes before its two runs.

### KLU

KLU was tried again on the final deck now that no operating point is solved, with `option klu` in the control
block, on a short copy at tt that stops 69 ns after the release (runs SR13 without and SR14 with KLU, one after the
other). SR14 took 244.6 s against SR13's 282.1 s, 13% less, and its edges lay within 1.4 ps (reference) and 3.9 ps
(divider) of SR13's and vctrl within 0.40 mV. One pair under a load that moves a run's CPU by up to 30% does not
show a 10% gain, and a whole run with KLU was not made to compare its lock figures, so the deck keeps the default
solver. A full settling run with and without KLU, side by side under the same load, would settle it.

### Where the CPU goes

Short copies of SR13 with one block at a time replaced show what each block costs in the run (the same 180 ns,
start included, one after another on the loaded machine). Neither stand-in can stay in the deck, since the run
must keep the IP's blocks on transistors, so these only say where the time goes.

| Run | Replaced | ngspice CPU (s) | Against SR13 |
|---|---|---|---|
| SR13 | nothing | 282.1 | |
| SR15 | bias block by an ideal 50.2 µA sink on ibias_cp | 207.0 | −27% |
| SR16 | the pump's cancellation DAC (units, bit steering and window switches) removed | 193.6 | −31% |
| SR17 | filter by ideal R and C of the same values | 231.3 | −18% |

The bias block carries the junctions and large devices of its core and output mirrors, and the DAC, held at code
zero, still switches its window steering in every reference cycle and evaluates its 12 large source and sink
devices at every step. The detector's stand-in (pulses from the reference and divider through ideal delays) was
not run.

### What was not done

The settling run was not run at slow or fast on the final deck. A slow run on the stand-ins of a slow fit (commit
7510843, built with one ngspice process) was started and stopped after a minute, because the half-ceiling run had
to be repeated once the start's phase fault showed (SR3 above), and the two runs of the check left no time for the
two corners. The start alone did run at both corners (SR6 and SR7 in `loop_settling_run.md`). In that slow fit the
ten-cycle run's first-guess deck (`loop_guess`) found no operating point ("Transient op failed, timestep too
small") without the detector's seeds, and the fit carried on without a first guess. No cut of the settling run
was kept, so the loop bench's CPU does not come down by this work: the start adds about 19 s a corner and the
operating point it replaces is gone.

## Run S15

Run S15 is `.ci/run` on a clean clone of commit 4427228, with an empty HOME and nothing else on this 8-core
machine. It passed (`SIGNOFF OPEN`, 33 of 40 rows, 3 of 3 faults) in 87 minutes with 566 minutes of user CPU.
The specification's benches took 3741 s and the faults 1394 s. Its bench runs took 1.7 to 2.2 times the ngspice
CPU of the same benches in the review's CI run at commit 951a796 on another machine, so the machines are not
compared figure for figure. The previous landing on this machine (commit 1ed0f30) also took 87 minutes.

| Bench run | ngspice CPU in S15 (s) | In the review's run (s) |
|---|---|---|
| loop, a corner | 4660 to 5410 | 2663 to 3104 |
| settling run, a corner | 1847 to 2056 | 1054 to 1229 |
| ten-cycle run, a corner | 1499 to 2032 | 1012 to 1297 |
| blocks, a corner | 1745 to 2417 | 844 to 1114 |
| pfdcp, a corner | 798 to 841 | about 400 |
| pfdcp, a mismatch sample | 365 to 436 | about 205 |

The cuts of this round (KLU in the ten-cycle run and the stand-in fit at tt and slow, the oscillator decks'
saves) took about 5 to 8% off the loop and blocks benches where they were measured, and the new runs (the start
bench, about 100 s a blocks run, and the latch run, about 52 s a pfdcp corner) added about as much. CI is
therefore still over both of its limits, and `ci_cpu_time` stays on the pending list. The first-guess deck still
fails at slow (365 s of CPU in S15) before the bench goes on without it, which is the cheapest cut left in the
loop bench.
