# Thudra

Thudra is a spread-spectrum clock generator IP for IHP SG13G2. It is a fractional-N charge-pump PLL that runs
from a 125 MHz reference and makes a system clock in two modes, 2.44 to 2.56 GHz and 3.32 to 3.48 GHz. The
oscillator is a pair of transformer-coupled LC tanks with npn13G2 cross-coupled pairs. Steering the tail current
between the pair on tank 1 and the pair across the tanks selects the low or the high resonance of the coupled
tanks. A 4-bit switched cap_cmim bank sets the band and a sliced MOS varactor tunes within it. A MASH 1-1-1
modulator dithers the divide ratio, and a 31.25 kHz triangle profile gives a 0.5% down-spread.

A signed current DAC in the pump cancels the modulator's accumulated phase in a 0.59 ns window after each
reference edge. The control logic (registers, start-up sequencer, band search by counting, pump trim per mode, lock
and loss-of-lock detection, reference watchdog, spread profile and cancellation) is SystemVerilog. Verilated, it
runs inside an event-driven C++ loop model that takes its gains, currents and noise from the block benches of each
corner.

## Block diagram

```
 clk_ref 125 MHz ----+---------------------------------------------------------------+
                     |                                                               v
                     |   +------------------------------------------------------------------+
                     |   | thudra_ctrl: registers, sequencer, band search, pump trim, lock  |
                     |   | detect, reference watchdog, spread profile, mash111, cancellation |
                     |   +------------------------------------------------------------------+
                     |      | en, preset, pump code, res    | band, mode, tail      | p[3:0]   ^ clk_div
                     v      v                               v (lvl_up, 2.5 V)       v          |
                  +-----+  +---------+  +----+  vctrl  +-------------------+   +------------------+
                  | pfd |->| cp, DAC |->| lf |-------->| vco_core,         |-->| divider:         |--+
                  +-----+  +---------+  +----+         | vco_bank,         |   | div_cml23 x 2,   |  |
                     ^                                 | coil_pi x 2       |   | cml2cmos,        |  |
                     |                                 +-------------------+   | div_cmos23 x 2   |  |
                     |                                           |             +------------------+  |
                     |                                           +--> outbuf --> clk_out             |
                     +---------------------------------------- div ----------------------------------+

 bias (bandgap): ibias_cp to cp, ibias_vco to the oscillator, ibias_cml to the divider, ibias_out to outbuf,
                 and the preset levels to cp
```

The levels `vco`, `divider` and `pll` in `circuits/levels/` join the blocks and are included by the decks. Each
block is a hand-written ngspice subcircuit in `circuits/`, with the reasons for its sizes beside its devices.

## How it works

The loop runs at a 2.5 MHz bandwidth with a third-order passive filter. The band search counts each bank code at
two preset levels of the control voltage (0.3 and 0.9 V, taps of the bias block's bandgap resistor) and keeps the
code whose range middle lies nearest the middle of the spread, so one code holds a spread channel from -40 to
125 °C. The varactor is split into four slices on stepped gate biases, so its local gain stays within about 22%
of its mean over the control range at every corner, and the filter is sized from that local gain at the lock
point. The modulator runs at the channel before preset lets the filter go. The phase detector raises perr when a
pulse outlasts its timer, and a down pulse that outlasts it stops the pump until the next reference edge, so a
missing reference edge costs one timer's worth of charge.

The chip starts from its supplies. No circuit carries an initial condition or a nodeset, the detector's hold and
phase-flag latches clear themselves within two reference edges whichever way they power up, and the oscillator's
ladder reference has a start-up that lets go once the reference runs. Before en first rises, the IP draws about
a microamp from each supply. Once en has been high, en low leaves the ladder reference running, so the current
from vdd25 does not fall back to that figure (`doc/notes/bias_start_up.md`).

Every analog block is a transistor netlist on the kit's devices, simulated with junction areas and estimated
wire loads. The closed loop is judged in two runs at each corner, as a full transistor settling run would take
hours. The settling run keeps the bias block, detector, pump and filter on transistors around an oscillator and
divider fitted at the same corner, and starts from its supplies. Ten reference cycles with every block on
transistors then check the divider's count and the sign of the correction (`doc/loop.md`). That run still
starts from an operating point steered by bench seeds, as every start without them failed, and it stands on the
pending list. The event-driven loop
model gives the bandwidth, margin, spread, cold-start and jitter rows, and the loop bench compares it with the
settling run on a phase step (`doc/model.md`). The logic has Icarus testbenches, a reset test and a self-checking
bench that closes it around the model (`doc/logic.md`).

The output divider, the stock flow on the logic and the drawn bank are not built yet. Each unmet row and each
part not built is listed in `signoff/pending`, which CI prints.

## Results

Every figure below comes from run **S15**, `.ci/run` on a clean clone of commit 4427228 with an empty HOME (the
C++ and logic tests, then `signoff run signoff/thudra.toml`), unless the row names another run. All of them are
from the schematic (estimated wire loads, no extracted layout) in ngspice. Rows marked model come from the loop
model on the block figures of the same corner in the same run. Corners are tt (27 °C, 1.2/2.5 V), slow (ss,
125 °C, 1.14/2.375 V) and fast (ff, −40 °C, 1.26/2.625 V). S15 ended `SIGNOFF OPEN`: 33 of 40 rows passed, the
three faults were caught, and the seven open rows are the output windows and the six flow rows, whose parts are
not built.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Low mode, lowest / highest frequency (MHz) | ≤ 2440 / ≥ 2560 | 2308 / 2751 | 2211 / 2632 | 2422 / 2889 | blocks |
| High mode, lowest / highest frequency (MHz) | ≤ 3320 / ≥ 3480 | 3126 / 3699 | 2999 / 3539 | 3279 / 3886 | blocks |
| Least overlap of adjacent codes (% of step) | ≥ 30 | 146 | 123 | 180 | blocks |
| Largest HBT Vce, block benches / whole loop (V) | ≤ 1.4 | 1.28 / 1.18 | 1.20 / 1.06 | 1.33 / 1.21 | blocks, loop |
| Static phase error, DAC held off (ps) | ≤ 50 | 23.5 | 12.8 | 39.9 | pfdcp |
| Static phase error, DAC held off, 8 mismatch samples (ps) | ≤ 50 | 11.7 to 42.3 | | | pfdcp |
| Reference spur (dBc) | ≤ −42 | −77.5 | −72.5 | −79.8 | pfdcp |
| Bandwidth, low mode, least / largest (MHz) | 1.875 to 3.125 | 2.23 / 2.39 | 2.21 / 2.31 | 2.35 / 2.60 | model |
| Bandwidth, high mode, least / largest (MHz) | 1.875 to 3.125 | 2.33 / 2.37 | 2.22 / 2.30 | 2.27 / 2.66 | model |
| Phase margin, low / high mode, least (°) | ≥ 55 | 59.6 / 59.7 | 60.5 / 60.5 | 58.3 / 58.0 | model |
| Peak down-spread over both modes (%) | 0.45 to 0.55 | 0.499 to 0.501 | | | model, all corners |
| Cold-start lock, settled, later mode (µs) | ≤ 30 | 21.0 | 22.0 | 22.0 | model |
| Random jitter, low / high mode, ideal net-charge comparator (ps) | ≤ 1.8 | 1.27 / 1.60 | | | model estimate |
| Lock, frequency error of the last two 64-cycle windows (ppm) | ≤ 50 | 24.1 | 9.2 | 18.3 | loop, settling run |
| Lock, phase drift between those windows (ps) | ≤ 50 | 4.71 | 2.55 | 3.28 | loop, settling run |
| Ten transistor cycles, count errors | 0 | 0 | 0 | 0 | loop, transistor run |
| Ten transistor cycles, signed correction (mV) | ≥ 1 | 104.4 | 97.4 | 116.0 | loop, transistor run |
| Model against the settling run on a phase step (%) | ≤ 20 | 6.5 | 7.5 | 3.8 | loop |
| Power in lock, both supplies, no output divider (mW) | ≤ 60 | 53.1 | | | loop, transistor run |
| Logic bench failures / unreachable windows flagged | 0 / ≥ 1 | 0 / 2 | | | logic, model |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | logic_reset |
| Output windows | 6 | | | | outdiv not built |
| Stock flow on the logic | | | | | flow not set up |

The power row is measured without the output divider, with the divide-by-one buffer on tank 1. The cold-start
row gives the settled time. The lock flag rises later, and that difference is not in the figure yet.

The static phase error rows are measured with the cancellation DAC held off. With the DAC running, as the logic
runs it, the row fails. The sources' surplus over the sinks leaves a fixed 228 fC in every window at typical
(schematic, `characterise pfdcp` at commit 212958a), which moves the static phase by about 160 ps by the
project's estimate at the pump's 1.44 fC/ps (`signoff/pending`, pump_dac_balance).

The random jitter row assumes the model's ideal net-charge comparator, which no circuit provides. The
cancellation's gain adapts from that comparator's decision (charge_up in `doc/logic.md`).

The start figures of the same run, from the blocks bench's start bench (`benches/bias_start.cir`) and the pump
bench's latch run (`benches/pfdcp_latch.cir`):

| Start figure (schematic, S15) | tt | slow | fast |
|---|---|---|---|
| vbg after the supply ramps (V) | 0.902 | 0.898 | 0.901 |
| Worst tail / bias current against the operating point, over 8 ramp cases (%) | 0.13 / 0.21 | 0.09 / 0.15 | 0.18 / 0.34 |
| Current with en low, before en first rises, vdd / vdd25 (µA) | 0.015 / 0.98 | 0.20 / 2.58 | 0.003 / 0.65 |
| Tail within 1% after en (µs) | 0.55 | 0.68 | 0.48 |
| Reference edges for the hold / flag latch to clear from set | 1 / 2 | 1 / 2 | 1 / 2 |

![Lock transient at typical](doc/img/lock_transient_tt.png)

The plot is S15's settling run at typical (schematic, transistor pump side around the fitted oscillator and
divider), drawn with `tools/plot_lock.sh` from its run folder. Its time counts from the modulator's start, 9 µs
after the supplies began to ramp. The spikes every 40 ns are the modulator's sequence at a fraction of 0.2.

The random jitter is a model estimate from .noise runs and the oscillator's impulse sensitivity, with the
modulator's residue from an event-driven run through the logic (`doc/model.md`). ngspice's devices are silent in
transient, so no noiseless run is given as random jitter.

![Phase noise by source at typical](doc/img/jitter_sources_tt.png)

The phase noise plot is older, from run S8's blocks bench at typical (commit e403f48, model estimate).

### CI time

S15 took 87 minutes of wall time and 566 minutes of user CPU (3 of system) on this machine, which held nothing
else. Its build and tests took about 2 minutes, the specification's benches 62 minutes (3741 s) and the three
faults 23 minutes (1394 s). On this machine each bench takes 1.7 to 2.2 times the ngspice CPU that it took in the review's CI run on
another machine (49.3 minutes and 308 CPU minutes at commit 951a796), and the loop bench 1.7 times, so S15 is
neither within the 45 minutes nor within the 240 CPU minutes that CI must keep (`doc/notes/ci_time.md`).

| Bench run in S15 | Wall (min) | ngspice CPU (s) | Time-out (min) |
|---|---|---|---|
| loop, tt / slow / fast | 58 / 61 / 62 | 4660 / 4834 / 5410 | 100 |
| of which the settling run | | 2053 / 1847 / 2056 | |
| of which the ten-cycle run | | 1541 / 1499 / 2032 | |
| blocks, tt / slow / fast | 34 / 23 / 25 | 2417 / 1745 / 1855 | 80 |
| pfdcp, tt / slow / fast | 23 / 23 / 22 | 807 / 798 / 841 | 30 |
| pfdcp, each of 8 mismatch samples | 6 to 12 | 365 to 436 | 30 |
| logic bench, reset test | 1 | none | none |

The loop bench's CPU includes its model comparison's block runs. Its ten-cycle run now solves its operating point
with KLU at tt and slow, which took 9 s where gmin stepping took about 200 s, and the settling run's 9 µs start
from the supplies costs about 20 s because it runs with no step ceiling of its own.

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
configuration in `signoff/`, then the pending list), which took 87 minutes on this machine (S15):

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
