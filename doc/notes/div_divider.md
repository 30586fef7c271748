# Feedback divider

The feedback divider counts N = 16 + P[3:0] oscillator cycles, from 16 to 31. It is a chain of four 2/3 cells in
the modular structure of Vaucher: two CML cells at 2.5 V, a converter to 1.2 V CMOS, and two CMOS cells. Each cell
divides by 2, or by 3 once per division cycle when its P bit is set and the modulus request from the slower cell
is active. P0 drives the first, fastest cell. You include circuits/levels/divider.sp in a deck and instantiate
`divider`.

## Blocks

| Block | Supply | What it does |
|---|---|---|
| div_cml23 | 2.5 V | CML 2/3 cell: output flop, swallow flop, modulus flop clocked by its own output, modulus gate; inputs at CML level (vdd25 to vdd25 - 0.3 V) |
| cml2cmos | 2.5 / 1.2 V | follower and resistor shift into an lv differential stage with a mirror load, then two inverters |
| cmos2cml | 1.2 / 2.5 V | lv inverters drive an hv pair with 2 kOhm loads to vdd25, 0.3 V swing |
| div_cmos23 | 1.2 V | the same 2/3 logic with dynamic master-slave flops; the modulus output is retimed on the falling input edge |
| divider (level) | both | input coupling, the P register, the chain and an output buffer |

Every HBT runs at Vce of at most about 1.3 V by construction: the CML data pairs sit one Vbe below vdd25, the clock
pairs are fed by followers, and the modulus gate has a cascode so that its lv tail stays below 1.2 V.

## Ports and bias

| Port | Level | Notes |
|---|---|---|
| inp, inn | tank, at least div_swing_least_v differential peak-to-peak | AC coupled on cap_cmim through a 0.30 capacitive divider and biased at 0.98 vdd25, so any tank common mode works |
| p0 to p3 | 1.2 V CMOS | registered on the rising edge of `out` |
| out | 1.2 V CMOS | modulus output of cell 4 after a kit buffer, high for about 8 input cycles |
| ibias | current into the pin | 600 uA for the level (six mirror inputs of 100 uA); 100 uA for a single leaf |
| vdd25, vdd, vss | supplies | |

The cells take their tails from ibias through lv nmos mirrors: 200 uA for each CML latch and gate, 100 uA for each
follower, 200 uA for the cml2cmos stage and 150 uA for each cmos2cml pair. Every lv sink whose node sits high has
an rppd resistor above it, so no lv device sees more than 1.2 V (see div_lv_sinks.md).

## Timing of P

Clock the logic on the rising edge of `out`. The word written after edge k is taken by the divider's register at
edge k+1 and sets the interval from edge k+1 to edge k+2, a latency of one output period. P may change at any time
from just after edge k until the register's setup time before edge k+1, that is up to about 15 input cycles after
edge k for N = 16. The ratio bench changes P 12 input cycles after each edge.

The register is needed because the cells read their bits at different times within each cycle (see
div_modulus_window.md). A lag of 15 input cycles at N = 16 was run once at the slow corner outside the bench.

## Behavioural stand-in

tools/bench_divider.cpp returns a DividerFit for the loop bench: the input frequency of its runs, the delay from an
input rising edge to the `out` rising edge it causes, the `out` high time in input cycles, the one-period latency
of P and the tested P lag. The delay is the sum of the measured hops input to cell 1, cell 1 to cell 2, cell 2 to
the converter, converter to cell 3, cell 3 to cell 4 and the output buffer.

## Testbenches

| Deck | Written by | What it checks |
|---|---|---|
| benches/div_ratio.cir | bench_divider | the level at the corner's top input frequency with P stepped on every edge through every N from 16 to 31 and 27, 28, 27, 28; counts, delay, power and Vce |
| benches/div_cell.cir | bench_divider | cell 1 in divide-by-3 loaded by a second cell, driven by a 2 to 14 GHz chirp; highest frequency with correct counts |
| benches/div_swing.cir | bench_divider | the level from the tank at the top of each mode, for the least swing that counts 16, 31 and 23 (see div_tank_swing.md) |
| benches/div_lvl_up.cir | blocks bench | lvl_up switching both ways with a 10 fF load; lv terminal voltages |
| benches/div_outbuf.cir | blocks bench | outbuf from the tank at 3.48 GHz into 150 fF a side; swing, power, Vce and lv terminal voltages |

You can run every deck by hand in a folder prepared by `source tools/dev_env.sh CORNER DIR`, which holds the
kit's OSDI lines in its .spiceinit. div_swing.cir and div_ratio.cir need the P sequence file that the bench
writes (div_swing_pseq.txt and div_pseq.txt). div_ratio.cir, div_cell.cir, div_outbuf.cir and div_lvl_up.cir
include a file of check lines (`*_check.inc`), and div_ratio.cir also a file of save lines (div_ratio_save.inc),
for which empty files will do. The bench first runs each of these with `listonly=1`, which writes the expanded
netlist and stops, and reads the HBTs and lv devices from it.

## Results

All figures are from the schematic with estimated wire loads. The ratio run drives the level with 1 V peak a side
through 100 Ohm a side and changes P 12 input cycles after each `out` edge. Vce is taken from the first checked
edge on (see div_startup_vce.md).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| input frequency (GHz) | 3.83 | 3.83 | 3.93 | div_ratio |
| intervals whose count differs from N | 0 of 17 | 0 of 17 | 0 of 17 | div_ratio |
| cell 1 highest frequency, divide by 3 (GHz) | 11.04 | 8.88 | 13.40 | div_cell1 |
| input edge to `out` edge (ps) | 836 | 1123 | 637 | div_ratio |
| `out` high time (input cycles) | 8.04 | 8.07 | 8.02 | div_ratio |
| divider power, vdd25 and vdd (mW) | 13.0 | 11.8 | 14.2 | div_ratio |
| largest HBT Vce (V) | 1.17 | 1.09 | 1.19 | div_ratio and div_cell1 |
| ngspice CPU time of the ratio run (s) | 150 | 144 | 198 | div_ratio |
| whole bench, wall clock (s) | 158 | 151 | 206 | bench_divider |

The power excludes the 600 uA that the bias block sends into ibias. Against the budget of 15 mW for the two CML
cells and 2.5 mW for the converters, the divider takes 13.0 mW at typical in total. The fast corner's bench
takes longer than the 3 minutes a corner that it aims at (see div_simulation_time.md).

A 0.5 V peak drive was also run once at slow and fast over the first eight periods, and counted every N there.

| Block | Figure at tt | Deck |
|---|---|---|
| lvl_up | in to out 1.02 ns rising, 0.28 ns falling; out 2.50 V and 0 V; 25 nA static (slow: 1.76 ns, 0.53 ns) | benches/div_lvl_up.cir |
| outbuf | 0.47 V peak to peak a side, 0.93 V differential, at 3.48 GHz into 150 fF a side from a 0.6 V tank swing; 9.6 mW; Vce at most 1.28 V with a 1.2 V tank swing (see div_outbuf_coupling.md) | benches/div_outbuf.cir |

The lvl_up figures are from the deck before it moved into the blocks bench. The outbuf figures are from the blocks
bench's divider part (`characterise divider`, commit d3cf06a).

## Tank swing and terminal voltages

These figures come from the divider part of the blocks bench, `source tools/dev_env.sh CORNER DIR` and then
`build/bin/characterise divider` at commit d3cf06a, on the schematic. The slow corner was not run with these
benches. The swing figures are differential peak-to-peak at the tank (see div_tank_swing.md), and the lv figures
are described in div_lv_ratings.md.

| Figure | tt | fast |
|---|---|---|
| least tank swing that counts, 3.48 GHz (V) | 0.1325 | 0.1067 |
| least tank swing that counts, 2.56 GHz (V) | 0.1646 | 0.1189 |
| div_swing_least_v (V) | 0.1646 | 0.1189 |
| outbuf swing a side and differential (V) | 0.472, 0.932 | 0.454, 0.896 |
| outbuf power (mW) | 9.59 | 10.44 |
| outbuf largest HBT Vce, 0.6 and 1.2 V tank swing (V) | 1.28 | 1.33 |
| lv pairs checked | 1992 | 1992 |
| lv pairs over 1.32 V (lv_over_rating_count) | 33 | 492 |
| lv pairs over 1.6 V (lv_over_soa_count) | 0 | 0 |
| largest lv pair voltage (V) | 1.414 | 1.495 |
| ngspice CPU, swing search high / low (s) | 345 / 472 | 450 / 570 |
| ngspice CPU, ratio run (s) | 477 | 620 |
| whole divider part, CPU (s) | 1323 | 1672 |

The ratio run took 477 s of CPU at typical on a loaded machine, where it took 150 s before the lv maxima were
added. The search and the ratio run without those lines (a blocks run at commit 38ed3c6 that stopped on the
unsaved nodes) took 375 s, 460 s and 423 s on the same machine, so most of the rise is the load.

At typical every pair over 1.32 V lies in the 1.2 V part of the divider: the drain-source pairs of stacked
transistors in the kit flip-flops of the P register (xd.xr0 to xd.xr3, up to 1.414 V) and of the dynamic flops of
div_cmos23 (xd.x3, xd.x4, up to 1.392 V), and a few gate pairs at 1.32 to 1.33 V. Their inner stack nodes are pushed
beyond the rails by the clock edges. This was found at the end of the work and was not investigated further.
outbuf stays under 0.98 V and lvl_up under 1.26 V at typical.

At the fast corner (vdd 1.26 V) 492 pairs exceed 1.32 V, nearly all in the same 1.2 V flops and in cmos2cml's lv
inverters (xd.xp0, xd.xp1, up to 1.34 V), where a swing from rail to rail plus a small overshoot is enough. The lv
sinks under cell 1's clock followers (xd.x1.xfp.xm1 and xd.x1.xfn.xm1) reach 1.435 V drain-source, so the
resistors of div_lv_sinks.md are too small at that corner. No pair reaches the 1.6 V model limit. outbuf and lvl_up
have no pair over 1.32 V at fast.
