# Corner crossings

The three signed-off corners (tt, slow and fast) move every device class, the temperature and the supplies
together. The specification's ranges also allow them to cross, so before the corners count as closed the two
shortest benches, `characterise blocks` and `characterise pfdcp`, are run once at four crossings outside CI. The
blocks bench measures the oscillator, bank, divider, level shifter, output buffer, bias and filter and runs the
loop model on them. The pfdcp bench measures the detector, pump and filter with the oscillator's measured gain.

## Crossings

| Name | MOS | Resistors, capacitors | HBT | Diodes | Temperature | vdd / vdd25 | SIGNOFF_CORNER |
|---|---|---|---|---|---|---|---|
| `slow_cold` | mos_ss | res_wcs, cap_wcs | hbt_wcs | dio_ss | -40 °C | 1.14 / 2.375 V | slow |
| `fast_hot_low` | mos_ff | res_bcs, cap_bcs | hbt_bcs | dio_ff | 125 °C | 1.14 / 2.375 V | fast |
| `fast_mos_slow_passives` | mos_ff | res_wcs, cap_wcs | hbt_bcs | dio_ff | -40 °C | 1.26 / 2.625 V | fast |
| `slow_mos_fast_passives` | mos_ss | res_bcs, cap_bcs | hbt_wcs | dio_ss | 125 °C | 1.14 / 2.375 V | slow |

`tools/dev_env.sh` takes each name as a corner. It writes a header with one `.lib` line a device class and the
crossing's `.temp` and supply parameters, and it names the crossing in the header's first line. SIGNOFF_CORNER
carries the transistor corner's name, because the benches key some settings on it (the divider's ratio run, for
example, runs at 3.83 GHz for slow and 3.93 GHz for fast). For the same reason the `model_parameters.txt` that a
blocks run writes names the transistor corner in its command line, so take the crossing from the run folder.

## Running the sweep

Build and run every crossing with

    make crossings

The target builds with `make cpp` and then runs the blocks bench at each crossing in turn, with the pfdcp runs
beside them in a second lane. Each run gets its own folder `build/crossings/NAME-BENCH` with the figures
(`figures.txt`, the bench's stdout), the log (`log.txt`, its stderr), its exit status and the commit it ran on.
A run that fails is recorded and the sweep goes on. At the end the target prints `build/crossings/summary.txt`
(status, figure count and ngspice CPU of every run, with the last log line of any failed run) and exits non-zero
if a run failed or printed no figures.

| Variable | Default | Effect |
|---|---|---|
| `CROSSINGS` | all four | the crossings to run; a run replaces only its own folder |
| `CROSSING_LANES` | 2 | 1 runs the pfdcp runs after the blocks runs instead of beside them |
| `CROSSING_VCO_THREADS` | 1 | oscillator threads of a blocks run (`THUDRA_VCO_THREADS`, 1 to 3) |

A blocks run holds up to three ngspice processes for its divider beside its oscillator threads, so the defaults
keep the sweep to five processes at a time. On a loaded 8-core machine the whole sweep took 57 minutes. To run one
bench by hand, use `source tools/dev_env.sh slow_cold build/RUN && build/bin/characterise blocks`.

## Results

Run X1 is `make crossings` at commit 363a295, whose circuits, benches, bench driver and model are those of commit
bbca946. All eight runs ended with status 0 and a full set of figures (73 from blocks, 17 from pfdcp), in 5113 s
of ngspice CPU (blocks 1281, 911, 1073 and 841 s and pfdcp 297, 230, 239 and 241 s, in the order of the table
above). Every
figure is from the schematic in ngspice, with estimated wire loads and no extracted layout, except the bandwidth,
margin, spread and cold-start rows, which come from the loop model on the same run's block parameters. The
signed-off corners' figures are in the README and were not rerun here.

No block stopped working at any crossing. The oscillator started in both modes, every code read in its own mode
by the tanks' correlation, the divider counted every modulus with no error, the detector gave no early error and
the bias block started within 1.17 µs.

### Specification rows

| Row | Limit | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives |
|---|---|---|---|---|---|
| Low mode, lowest frequency (MHz) | ≤ 2440 | 2205.2 | 2418.4 | 2201.6 | 2420.2 |
| Low mode, highest frequency (MHz) | ≥ 2560 | 2641.1 | 2880.1 | 2634.4 | 2879.3 |
| High mode, lowest frequency (MHz) | ≤ 3320 | 2985.0 | 3279.9 | 2981.2 | 3281.7 |
| High mode, highest frequency (MHz) | ≥ 3480 | 3550.6 | 3874.5 | 3540.2 | 3872.6 |
| Least margin at a coverage end (bank steps) | | 1.80 (high, top) | 1.04 (low, bottom) | 1.53 (high, top) | 0.96 (low, bottom) |
| Least overlap of adjacent codes (% of step) | ≥ 30 | 103.0 | 118.7 | 92.3 | 115.1 |
| Largest HBT Vce, block benches (V) | ≤ 1.4 | 1.336 | 1.168 | 1.335 | 1.200 |
| Static phase error (ps) | ≤ 50 | 16.8 | 25.2 | 24.5 | 3.0 |
| Reference spur (dBc) | ≤ -42 | -69.7 | -71.1 | -74.5 | -70.5 |
| Bandwidth, low mode, least / largest (MHz, model) | 1.875 to 3.125 | 2.51 / 2.75 | 2.25 / 2.34 | 2.64 / 2.83 | 2.16 / 2.20 |
| Bandwidth, high mode, least / largest (MHz, model) | 1.875 to 3.125 | 2.41 / 2.88 | 2.27 / 2.35 | 2.34 / 2.96 | 2.22 / 2.23 |
| Phase margin, low / high mode, least (°, model) | ≥ 55 | 60.1 / 59.8 | 58.2 / 58.2 | 58.9 / 58.6 | 58.2 / 58.4 |
| Peak down-spread, low / high mode (%, model) | 0.45 to 0.55 | 0.500 / 0.499 | 0.500 / 0.499 | 0.500 / 0.499 | 0.500 / 0.499 |
| Cold-start lock, later mode (µs, model) | ≤ 30 | 24.24 | 24.24 | 24.25 | 24.24 |

Every specification row that these benches print is met at every crossing. The coverage margin is the distance
from the window's end to the last frequency reached, divided by the step between the two end codes at 0.6 V,
both taken from the run's `model_parameters.txt`. Every end keeps at least half a step. The bandwidth rows take
the pump's DC current at an ideal bias, as at the corners, so they read high (finding 23 of the design review).

### Review aims

| Figure | Aim | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives |
|---|---|---|---|---|---|
| Local Kvco spread about its mean, low / high (%) | ≤ 30 | 24.9 / 26.1 | 17.0 / 16.8 | 8.5 / **32.7** | 17.1 / 10.6 |
| Varactor span, least over codes, low / high (steps) | ≥ 1.8 | 2.03 / 2.22 | 2.19 / 2.35 | 1.93 / 2.03 | 2.15 / 2.38 |
| Least tank 1 swing, low / high (V, differential peak-to-peak) | 0.8 (high mode) | 0.508 / **0.308** | 0.865 / **0.547** | 0.587 / **0.369** | 0.786 / **0.480** |
| Divider swing margin, low / high | ≥ 2 | 4.76 / 3.58 | 3.06 / 2.40 | 6.13 / 4.79 | 2.78 / 2.11 |
| sg13_lv pairs over 1.32 V / largest pair (V) | 0 / ≤ 1.32 | **20 / 1.375** | **4 / 1.350** | **501 / 1.495** | **12 / 1.338** |
| sg13_lv pairs over the model card's 1.6 V | 0 | 0 | 0 | 0 | 0 |
| Pump charge against phase, largest departure from a line (%) | ≤ 1 | **8.30** | **8.25** | **1.97** | **10.65** |
| DAC source over sink less one, largest magnitude (%) | ≤ 1 | **13.1** | **12.9** | **2.80** | **23.0** |
| Pump up/down mismatch over codes and out 0.3 to 0.9 V (%) | ≤ 2 | 0.48 | **2.05** | 0.29 | 1.20 |
| Detector up/down overlap (ps) | ≤ 700 | 591 | 402 | 309 | 619 |

Figures in bold miss their aim. Each miss is on the pending list with its cause. In short:

- The local Kvco spread misses the ±30% aim in the high mode at fast_mos_slow_passives (32.7%), and comes
  nearest it at slow_cold (24.9% low, 26.1% high). Hand runs of the search code every 0.05 V, made from the run's
  own decks in `build/crossings/kvco_split` (about half a minute of CPU each), reproduce the bench's figures
  exactly. In the high mode the swing sets the spread. With the tail mirror's legs 29% wider and the ladder
  unchanged, the swing at slow_cold rises from 0.37 to 0.46 V and the spread falls from 26.1 to 17.8%, and at
  fast_mos_slow_passives from 32.7 to 21.9%. With the ladder's current 29% higher and the tail unchanged, the
  spread at slow_cold rises to 39.7%. A smaller swing spreads each slice's edge less, as the note on the varactor
  slices found. In the low mode at slow_cold the dip lies at 0.85 to 0.90 V, the top slice's edge, and the wider
  tail makes it worse (28.8%), so there the top tap's place sets it. That was not isolated further.
- The high mode's least swing is under the 0.8 V aim everywhere, as at the corners. The divider's margin of 2,
  which replaced that aim, holds at every crossing (least 2.11 at slow_mos_fast_passives).
- The pump's charge bends and the DAC's source and sink part at out 0.9 V at the three crossings with a 1.14 V
  supply, where the up sources and the DAC's sources (behind two switches) run out of headroom. At
  fast_mos_slow_passives the departure is worst at vctrl 0.3 V, where the -700 ps case falls 22 fC short of the
  line as out drops by 138 mV to about 0.16 V. The DAC there is 1.6 to 2.8% strong at every out, an offset
  like the 2.8% at fast.
- The up/down mismatch at fast_hot_low is -1.46 to -2.05% at code 8 over the whole out range. The off groups'
  sinks leak into out through the shared down switches at 125 °C (the note on the servo range, whose hand run at
  this crossing gave -1.68 to -1.84%).

### sg13_lv pairs over their rating

| Crossing | P register flip-flops (kit sg13g2_dfrbpq_1) | div_cmos23 flops | cmos2cml inverters | Cell 1 follower sinks |
|---|---|---|---|---|
| slow_cold | 16 pairs, 1.375 V | 4 pairs, 1.357 V | none | none |
| fast_hot_low | none | none | none | 4 pairs, 1.350 V |
| fast_mos_slow_passives | 192 pairs, 1.495 V | 289 pairs, 1.467 V | 20 pairs, 1.345 V | none |
| slow_mos_fast_passives | 8 pairs, 1.326 V | none | none | 4 pairs, 1.338 V |

The flip-flops' largest pairs are drain-source pairs of XN5, XP6, XP11 and XN10, the clocked devices of the
cell's stacked feedback branches. To tell whether the divider's inputs or the supply drive them, one
sg13g2_dfrbpq_1 was run alone at each crossing's header from ideal rail-to-rail sources (192 MHz clock with 30 ps
edges, data toggling every other cycle, reset held high, an inverter as load, ideal supply), by hand in
`build/crossings/lv_cell` (a few seconds of CPU each). It gave 1.378, 1.283, 1.496 and 1.326 V, within 3 mV of
the blocks runs wherever they list the pair (at fast_hot_low they list none, and 1.283 V is under the rating). The
floating stack nodes (net7 and net9, and net3 and net12 on the slave side) are pushed 0.22 to 0.27 V past the
rails at -40 °C and 0.14 to 0.20 V at 125 °C. That fits a clamp by their junctions, which was not checked
further. A 200 ps clock edge lowered the figure by 6 mV, and a 1.2 V supply at slow_cold raised it by 68 mV (1.445
against 1.377 V). The cause is the kit cell's own overshoot on top of its supply, not the divider's drive, so at
slow_cold any supply above about 1.08 V puts the cell over 1.32 V.

The div_cmos23 flops and the cmos2cml inverters are the project's own cells on the same 1.2 V supply. The cell 1
follower sinks (xd.x1.xfp.xm1 and xd.x1.xfn.xm1) exceed only at the 125 °C crossings with bcs passives. Their
drains sit one Vbe and a 6 kΩ rppd drop below cell 1's clock input, which is biased at 0.98 vdd25. The Vbe is
smaller when hot and the drop is smaller with bcs resistors, so the drains rise. That reading comes from the
netlist and was not simulated apart.
