# Thudra

Thudra is a spread-spectrum clock generator IP for IHP SG13G2. It is a fractional-N charge-pump PLL that runs from a
125 MHz reference and makes the system clock of a chip in two modes, 2.44 to 2.56 GHz and 3.32 to 3.48 GHz. The
oscillator is a pair of transformer-coupled LC tanks with npn13G2 cross-coupled pairs. Steering the tail current
between the pair on tank 1 and the pair across the tanks selects the low or the high resonance of the coupled
tanks. A MASH 1-1-1 modulator dithers the divide ratio, and a 31.25 kHz triangle profile gives a 0.5% down-spread.

This is a first cut. Every analog block of the loop exists as transistors, and the loop locks in ngspice at
typical, slow and fast. The control logic (registers, start-up sequencer, band search, pump trim, lock detection,
reference watchdog, spread profile and cancellation) exists in SystemVerilog with its own Icarus testbenches, but
it does not run in the loop yet. The event-driven loop model, the logic bench around it, the output divider, the
stock flow on the logic and the drawn bank are not built. The oscillator's gain at the lock point is about three
times the average that the filter was sized for, so the loop is not yet the one the bandwidth rows need. Each unmet
row and each part not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 ref 125 MHz -> pfd --up/dn--> cp --> lf --vctrl--> vco (coil_pi x2, vco_core, vco_bank) --> outbuf --> clk_out
                 ^                                        |
                 |                          div_cml23 -> div_cml23 -> cml2cmos -> div_cmos23 -> div_cmos23
                 +------------------- div <--------------------------------------------------------+
   mash111 (clk_div) --> P[3:0] --> divider           bias --> ibias_cp, ibias_vco, ibias_cml, vpreset
```

| Block | File | Supply |
|---|---|---|
| Coupled coils, pi model | `circuits/coil_pi.sp` | none |
| Pairs A and B, tail DAC, varactors | `circuits/vco_core.sp` | 2.5 V |
| Switched banks and mode steering | `circuits/vco_bank.sp` | 2.5 V |
| CML 2/3 cell | `circuits/div_cml23.sp` | 2.5 V |
| CML to CMOS, CMOS to CML | `circuits/cml2cmos.sp`, `circuits/cmos2cml.sp` | 2.5 V and 1.2 V |
| CMOS 2/3 cell | `circuits/div_cmos23.sp` | 1.2 V |
| Level shifter | `circuits/lvl_up.sp` | 1.2 V and 2.5 V |
| Phase-frequency detector | `circuits/pfd.sp` | 1.2 V |
| Charge pump with servo and DAC | `circuits/cp.sp` | 1.2 V |
| Loop filter | `circuits/lf.sp` | none |
| Bandgap-referenced bias | `circuits/bias.sp` | 1.2 V and 2.5 V |
| CML output buffer | `circuits/outbuf.sp` | 2.5 V |
| MASH 1-1-1 modulator | `rtl/mash111.sv` | logic |
| Control logic, top `thudra_ctrl` | `rtl/thudra_*.sv` (`doc/logic.md`) | logic |

The levels `vco`, `divider` and `pll` in `circuits/levels/` join the blocks and are included by the decks.

## Results

Every figure below is from the schematic (estimated wire loads, no extracted layout) and from ngspice, unless
the row says otherwise. Corners are tt (27 °C, 1.2/2.5 V), slow (ss, 125 °C, 1.14/2.375 V) and fast (ff, -40 °C,
1.26/2.625 V). Runs:

- **S3** is `.ci/run` on a clean clone of commit f932829 with an empty HOME (`make test`: the C++ and logic tests,
  then `signoff run` on every configuration). Other bench runs shared the 8 cores during it. **S4**, the same on
  commit cec2861 on an otherwise idle machine, gave the same figures in 80 minutes.
- **C1** is `make loop-step-check CORNER=tt` at commit b8cdeb5, whose settling run started from a probe run and
  lasted 256 cycles. **C2** is `make loop-tencycle-check CORNER=tt` at commit 6673d31.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| Low mode, lowest / highest frequency (MHz) | ≤ 2440 / ≥ 2560 | 2265 / 2704 | 2169 / 2584 | 2377 / 2841 | S3 blocks | met |
| High mode, lowest / highest frequency (MHz) | ≤ 3320 / ≥ 3480 | 3140 / 3730 | 3006 / 3563 | 3297 / 3921 | S3 blocks | met |
| Least overlap of adjacent codes (% of step) | ≥ 30 | 110 | 96 | 126 | S3 blocks | met |
| Largest HBT Vce, block benches (V) | ≤ 1.4 | 1.17 | 1.09 | 1.19 | S3 blocks | met |
| Static phase error (ps) | ≤ 50 | 19.2 | 10.3 | 23.6 | S3 pfdcp | met |
| Static phase error, 8 mismatch samples at tt (ps) | ≤ 50 | 18.8 to 51.9 | | | S3 pfdcp | unmet (sample 6) |
| Reference spur (dBc) | ≤ -42 | -68.5 | -63.8 | -69.7 | S3 pfdcp | met |
| Lock: frequency error of the last two 64-cycle windows (ppm) | ≤ 50 | 17.7 | 1.6 | 29.6 | S3 loop, settling run | met |
| Lock: phase drift between those windows (ps) | ≤ 50 | 2.4 | 6.0 | 0.4 | S3 loop, settling run | met |
| Ten transistor cycles: count errors | 0 | 0 | 0 | 0 | S3 loop, transistor run | met |
| Ten transistor cycles: correction, signed (mV) | ≥ 1 | 64.3 | 35.8 | 86.2 | S3 loop, transistor run | met |
| Power in lock, both supplies, no output divider (mW) | ≤ 60 | 40.3 | | | S3 loop, transistor run | met |
| Largest HBT Vce, whole loop (V) | ≤ 1.4 | 1.19 | 1.06 | 1.21 | S3 loop, transistor run | met |
| Bandwidth, phase margin, jitter, spread, cold start, model agreement | see the specification | | | | | model not built |
| Output windows | 6 | | | | | output divider not built |

The power row is measured without the output divider, which is not built, with the divide-by-one buffer on tank 1.

Block figures behind those rows (S3, schematic):

| Block | tt | slow | fast |
|---|---|---|---|
| Oscillator Kvco over 0.3 to 0.9 V near 3.40 / 2.50 GHz (MHz/V) | 132 / 124 | 131 / 116 | 132 / 128 |
| Oscillator local Kvco at the loop's lock point, high mode (MHz/V) | 440 | 320 | 369 |
| Oscillator vctrl capacitance at the high-mode code, 0.6 V (pF) | 2.26 | 1.77 | 2.83 |
| Varactor span, least over codes, low / high (steps) | 2.56 / 2.12 | 2.26 / 1.97 | 2.93 / 2.29 |
| Start from rest, low sequence / high mode (MHz) | 2433 / 3360 | 2338 / 3231 | 2535 / 3514 |
| Oscillator power (mW) | 11.4 | 13.4 | 9.6 |
| Divider: count errors over N = 16..31 / cell 1 top frequency (GHz) | 0 / 11.0 | 0 / 8.9 | 0 / 13.4 |
| Divider power (mW) | 13.0 | 11.8 | 14.2 |
| Bias: V_BG (V) / ibias_cp (µA) / PTAT ibias_vco (µA) | 0.802 / 50.2 / 100.3 | 0.804 / 44.0 / 118.5 | 0.800 / 57.9 / 87.0 |
| Pump: Iup / Idn at code 16 (µA), worst mismatch (%) | 1624 / 1619, 0.43 | 1566 / 1562, 0.49 | 1700 / 1695, 0.44 |
| Detector up/down overlap (ps) | 496 | 706 | 361 |

The closed loop uses the two-run form (`doc/loop.md`). A 2 µs settling run with every block on transistors would
take about two hours of CPU at typical, extrapolated from the transistor run's rate, not run. The settling run
keeps the bias, detector, pump and filter on transistors around an oscillator and a divider fitted at the same
corner, and ten reference cycles with every block on transistors follow from its settled vctrl. The oscillator
stand-in is the chosen code's table tuned every 0.05 V, and its slope at the lock point is 2.4 to 3.3 times the
0.3 to 0.9 V average that the filter was sized for, so the loop runs at a wider bandwidth than planned.

The plot shows the settling run at typical (S3): vctrl starts 50 mV above the table's lock voltage with the divider
edge 0.5 ns ahead of the reference, settles within about 0.3 µs, and then carries the modulator's uncancelled
phase error as spikes every 40 ns, since the cancellation is not in the loop.

![Lock transient at typical](doc/img/lock_transient_tt.png)

Each run with logic edges was checked once against a run at half its step ceiling. The settling run (C1) agreed
within the bench's tolerances: every reference and divider edge within 7.2 ps (tolerance 10 ps), and the last
window's mean vctrl within 0.005 mV and mean edge offset within 0.02 ps. The transistor run (C2) did not: its
edges moved by up to 82 ps and its correction by 13 mV (64.8 against 77.9 mV), against tolerances of 5 ps and
2 mV, because trap's frequency error at 59 steps an oscillator cycle shifts the free-running oscillator before the
release. Its counts, the sign of its correction and its power agreed, and the miss is on the pending list.

### Run times

| Bench | Wall time in S3 | Time-out |
|---|---|---|
| loop, each corner | 78 to 90 min | 180 min |
| blocks, each corner | 25 to 30 min | 60 min |
| pfdcp, each corner or sample | 12 to 15 min | 30 min |
| logic testbenches and reset test (Icarus) | under 1 min | none |

S3 took 90 minutes in all. The loop bench sets CI's length: its settling run took 31 to 37 minutes of CPU
and its transistor run 28 to 35 minutes. Each time-out is twice the time the bench took in S3, which ran with
other jobs on the machine, so the loop's is above the 120 minutes that CI may take at most.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and Icarus Verilog, CMake
and a C++17 compiler, and the sign-off command `signoff`, which this project needs and does not contain. Only a
last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

To run the loop bench at one corner and plot its lock transient to `doc/img/lock_transient_CORNER.png` (this
needs gnuplot, and takes about an hour at typical):

    make lock-typical CORNER=tt

To check the loop's settling run or its ten transistor cycles against a run at half the step ceiling (about two
hours each at typical):

    make loop-step-check CORNER=tt
    make loop-tencycle-check CORNER=tt

To run the whole test suite as CI does (the C++ tests, the logic testbenches, `signoff run` on every
configuration in `signoff/`, then the pending list):

    make test

`.ci/run` installs what is missing and then runs `make test`.
