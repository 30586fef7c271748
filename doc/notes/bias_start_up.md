# Bias and oscillator start-up from the supplies

## Ladder reference start-up

The oscillator's ladder reference (XMN1, XMN2, XRREF, XMP1, XMP2 in `circuits/vco_core.sp`) is a threshold
reference with a second state at zero current. It used to be held out of that state by two injections into
vref: 1.4 to 1.8 uA mirrored from the tail reference, and 0.5 to 1.5 uA from a long PMOS (XMPK) with its gate at
vss, which was always on. With the bias block off, XMPK alone started the reference, so the reference and ladder
drew about 63 uA from vdd25.

The new start-up acts only while the reference is at zero:

| Device | Size | Job |
|---|---|---|
| XMM | hv NMOS 0.5/12 um | copies about 1 uA (1/130) of the tail reference |
| XMPD, XMPS | hv PMOS 0.5/2 um | mirror that current into node kick as its pull-up |
| XMK | hv NMOS 2/1 um, gate on vref | pulls kick to vss once vref is a threshold up |
| XMST | hv NMOS 0.5/4 um, gate on kick | pulls pref down while kick is high, which starts the loop |

Once the reference runs, kick sits within 5 mV of vss, so XMST passes only leakage and the reference carries no
start-up current. The sense chain keeps about 2 uA while ibias carries current. Because MN1 no longer takes the
injected current on top of its mirrored one, XRREF was shortened from 69.25 to 68.3 um to keep the ladder current.

The taps from a hand operating point of the former tail-start circuit (bias block with the oscillator core and
bank, solved with that deck's seed on vbg) before (commit 951a796) and after (commit 8d7458e), run U4, schematic:

| Tap (V) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vb1 | 1.0412 | 1.0413 | 1.0139 | 1.0126 | 1.0235 | 1.0237 |
| vb2 | 1.2774 | 1.2776 | 1.2388 | 1.2367 | 1.2586 | 1.2590 |
| vb3 | 1.4827 | 1.4830 | 1.4342 | 1.4314 | 1.4631 | 1.4637 |
| vb4 | 1.6997 | 1.7001 | 1.6408 | 1.6372 | 1.6792 | 1.6799 |

At slow the taps sit up to 3.6 mV lower, because the old injection was largest there. The oscillator bench
(`bench_vco` alone, the tuning part of the blocks bench) at tt before (run U3, commit 951a796, 316 s of ngspice
CPU) and after (run U12, commit 8d7458e, 334 s), schematic:

| Figure | Before | After |
|---|---|---|
| vco_low_fmin_mhz / vco_low_fmax_mhz | 2307.98 / 2750.60 | 2307.97 / 2750.57 |
| vco_high_fmin_mhz / vco_high_fmax_mhz | 3126.27 / 3698.96 | 3126.26 / 3698.91 |
| vco_span_low_steps / vco_span_high_steps | 2.4678 / 2.6219 | 2.4675 / 2.6210 |
| vco_kvco_local_low_mean_mhz_per_v (min to max) | 101.255 (93.55 to 108.09) | 101.234 (93.52 to 108.12) |
| vco_kvco_local_high_mean_mhz_per_v (min to max) | 141.975 (126.13 to 153.79) | 141.929 (126.03 to 153.78) |
| vco_kvco_local_low_spread_pct / high | 7.609 / 11.160 | 7.618 / 11.204 |
| vco_cvctrl_high_pf | 2.1302 | 2.1309 |
| vco_power_mw | 17.325 | 17.309 |

## Tail reference off with the codes

XRR, the 22.5 kOhm from vdd25 into the oscillator's tail reference (ibias), used to conduct whether the bias
block ran or not. With en low it kept ibias near 60 uA, so the ladder start-up still saw a tail reference and
started the ladder, and the start bench read 129.9, 108.8 and 153.8 uA from vdd25 at tt, slow and fast (runs U20,
U18 and U19, commit 4c23728). Hand runs of the start deck at tt with XRR taken out of the netlist (vdd first,
10 us ramps, en raised after the ramps) showed what the ladder reference itself does:

| Run | Ladder start-up | vdd25 current with en low |
|---|---|---|
| U22 (commit 4c23728, XRR removed) | new | 0.31 uA |
| U23 (commit 951a796, XRR removed) | always-on PMOS | 63.35 uA |

In U22 the reference stays off (vref 0.055 V) until en rises, then starts from the bias block's current within
0.3 us.

XRR now reaches ibias through an hv PMOS switch at its vdd25 end, driven by a NOR of the three tail codes. The
sequencer holds the codes at zero whenever en is low, so the switch opens with the bias block, and vco_core keeps
its ports. At code zero the tail is off, so the tail reference is not needed there.

| Device | Size | Job |
|---|---|---|
| XMRS | hv PMOS 80/0.45 um, 16 fingers | switch, 80 Ohm at typical, 120 at slow, 57 at fast (Vsg = vdd25) |
| XMRN0 to XMRN2, XMRP0 to XMRP2 | hv NMOS 0.5/0.45 um, hv PMOS 1/0.45 um | NOR of tail0, tail1 and tail2 onto the switch's gate |
| XRR | rppd 0.5/42.65 um | 42.8 um before, shortened by the switch's resistance at typical |

In the sequencer's zero-tail holds with en high (before each mode start, and after a failed calibration) ibias
carries the bias block's 100 uA alone, which is enough to start the ladder reference. When the codes leave zero,
ibias takes the extra 55 uA within a few ns, which is far shorter than the oscillator's start.

Note that the IP's off current now depends on the codes being low with en. With vdd down and vdd25 up, the code
level shifters and so the switch are undefined, as before.

The tail current of vco_core and bank alone (ideal PTAT source of 100 uA at 27 C into ibias, code 7, tanks held,
each corner's supplies) before (commit 87d305f) and after (commit df81fce), run U30, schematic:

| Corner, temperature | Tail before (mA) | Tail after (mA) | Change |
|---|---|---|---|
| tt, -40 C | 5.4363 | 5.4368 | +0.010% |
| tt, 27 C | 6.6777 | 6.6772 | -0.006% |
| tt, 125 C | 7.9158 | 7.9144 | -0.017% |
| slow, -40 C | 4.8802 | 4.8797 | -0.010% |
| slow, 27 C | 6.0786 | 6.0774 | -0.020% |
| slow, 125 C | 7.2031 | 7.2015 | -0.023% |
| fast, -40 C | 6.1164 | 6.1181 | +0.027% |
| fast, 27 C | 7.3915 | 7.3920 | +0.006% |
| fast, 125 C | 8.6842 | 8.6832 | -0.012% |

The changes stay below the 0.1% that ngspice's reltol allows, and the ladder taps vb1 and vb4 agree to 1 uV in
every row. The switch adds the thermal noise of about 80 Ohm in series with 22.5 kOhm, 0.4% of that branch's
noise power. That is an estimate; no .noise run was made for this change.

The oscillator bench (`bench_vco` alone) at tt before (run U12, commit 8d7458e, 334 s of ngspice CPU) and after
(run U32, commit df81fce, 380 s), schematic:

| Figure | Before | After |
|---|---|---|
| vco_low_fmin_mhz / vco_low_fmax_mhz | 2307.97 / 2750.57 | 2307.97 / 2750.57 |
| vco_high_fmin_mhz / vco_high_fmax_mhz | 3126.26 / 3698.91 | 3126.26 / 3698.91 |
| vco_span_low_steps / vco_span_high_steps | 2.4675 / 2.6210 | 2.4675 / 2.6210 |
| vco_kvco_local_low_mean_mhz_per_v (min to max) | 101.234 (93.52 to 108.12) | 101.234 (93.52 to 108.12) |
| vco_kvco_local_high_mean_mhz_per_v (min to max) | 141.929 (126.03 to 153.78) | 141.929 (126.02 to 153.79) |
| vco_kvco_local_low_spread_pct / high | 7.618 / 11.204 | 7.616 / 11.207 |
| vco_cvctrl_high_pf | 2.1309 | 2.1309 |
| vco_power_mw | 17.309 | 17.308 |

## Seeds removed

`benches/bias_tail_start.cir` seeded vbg with a `.nodeset`. Without it, its operating point with en high fails at
slow in gmin stepping, source stepping and the transient operating point (run U1 at commit 951a796, and run U5
with the new ladder start-up). Its job, the tail current's settling after en, is now done by the start bench's
cases that raise en after the ramps, so the deck was removed and `bias_tail_settle_us` comes from there (worst
of four cases). The other bias decks (bias_op, bias_temp, bias_enable, bias_step, bias_ramp) carry no seed and
run at tt, slow and fast (run U13).

The start bench needs its own operating point as the reference. A plain op of that circuit fails at slow as
above, and a DC sweep of vdd25 alone failed at tt and fast (hand runs U16). The deck therefore sweeps vdd from
zero at DC with vdd25 and the codes following it in proportion (controlled sources in series with the vdd25
supply and the code source, active only in that mode) and en high. The last point of the sweep is the operating
point, found with no seed at all three corners. The codes used to sit at full vdd25 from the first point of the
sweep. With XRR's switch in place that sweep stopped at fast at 0.04 V of vdd, with timestep too small at a Q1
junction of the bias core (run U31, commit df81fce), and with the codes following vdd25 it converged (run U34).

## Start bench

`benches/bias_start.cir` holds the bias block with its users as loads: the oscillator core and bank on ibias_vco
(high mode, code 7, band 8, the tanks held at vdd25 through ammeters so nothing oscillates), the pump's input
diode on ibias_cp, the six bias mirror inputs of the divider on ibias_cml and the output buffer's on ibias_out.
Both supplies rise from zero one after the other, in either order, in 10 us or 100 ns each. With en tied to vdd
the codes follow vdd25. With en raised, en and the codes stay low for 2 us after the ramps, the supply currents
are read over the last 1 us of that hold, and then both rise. `bench_bias` runs the operating point and the eight
cases and compares the mean over the last 0.5 us of each case with the operating point.

@@START@@
