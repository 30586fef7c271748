# Static phase error in mismatch samples

In lock the loop settles where the net charge of each comparison is zero. Up and dn are both on for the reset
overlap (about 420 ps at typical), so any difference between the up and down currents during that time, and any
charge that the switches and the dummy node put on out, has to be balanced by a phase offset. At typical the
charge at zero phase is about zero at vctrl 0.3 V and rises to about +40 fC at 0.9 V, where the up sources have
0.24 V of headroom, so the typical static phase error is +6, −7 and −27 ps at 0.3, 0.6 and 0.9 V. Mismatch adds
to that, and signoff's eight samples at typical (static_phase_error_ps at most 50 ps in each) spread the offset at
0.9 V from −12.5 to −59.1 ps in the clean-clone run S6 (commit 24b89ea, schematic).

This is the row's third attempt. The first loop gave 51.9 ps in sample 6, and the shorter reset overlap (see
pump_reset_overlap.md) took that sample to 28.6 ps but left sample 1 at 59.1 ps.

## Cause in sample 1

ngspice draws a device's mismatch in the order in which the kit instances are expanded, so a deck that keeps
the lock deck's instances in the same order (reference and divider inverters, pfd, cp, lf, the early load) sees
the same detector and pump. Ideal sources and probes draw nothing. Sample 1's lock deck at vctrl 0.9 V was run
from its signoff header and gave −59.07 ps, as in S6. Copies of it were then changed in their ideal parts only:
out held at 0.9 V with the divider at zero phase, and a DC deck with the pump's switches driven from sources.
An ideal source in series with the inverting input of the servo or the trim amplifier cancels that amplifier's
offset without changing a draw. These hand runs used the netlists of commit 88b6ad6 (schematic, typical), and
the tables with the larger amplifiers or other dummy sizes used copies of them with only those sizes changed.
The decks are not kept in benches/.

Charge per reference cycle into out held at 0.9 V, divider at zero phase, mean of three cycles (positive is up
charge), with the replica midpoint (rm) and the dummy node (dmy) against out:

| Case (vctrl 0.9 V) | Charge | rm − out | dmy − out |
|---|---|---|---|
| typical | +48.3 fC | +3.2 mV | +0.8 mV |
| sample 1 | +100.5 fC | +10.2 mV | +5.7 mV |
| sample 1, servo offset cancelled (−7.04 mV) | +86.5 fC | +2.8 mV | +5.9 mV |
| sample 1, servo and trim offsets cancelled (−7.04 and −4.87 mV) | +77.4 fC | +2.7 mV | +1.1 mV |

Up/down mismatch of the lock deck's own pump at code 20 (DC, out held, the same instance order):

| Case | Out 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| typical | +0.00% | +0.10% | +0.57% |
| sample 1 | +2.32% | +2.16% | +3.16% |

The detector's pulses in sample 1 differ from typical by the same amount on both sides (dn is 12 ps wider
than up at zero phase and 0.9 V in sample 1, and 13 ps at typical). Of the 52 fC that sample 1 adds at 0.9 V, the servo amplifier's offset gives
14 fC (the replica's up source works 7 mV nearer its edge of saturation than the group sources, which raises
the up current by about 1% at 0.9 V), the trim amplifier's offset 9 fC (charge shared through the up sources'
drains each time they move between dmy and out), and the 2.2% up/down mismatch that remains at every out level
about 20 fC during the overlap. The rest, about 10 fC, comes at the end of each pulse, where the dn switch gates
fall a few ps earlier against the up switch gates than at typical. The reset overlap, the servo's residual in
typical, the DAC (at code zero, its units all in dmy) and the settling of the lock run (0.3 ps of drift over the
last 8 cycles) do not differ between the sample and typical.

Each amplifier is cp_ota_servo, whose NMOS input pair (2 by 0.5 µm) alone works at inputs near 0.9 V. The
kit's mismatch gives those devices 3.9 mV of threshold spread each, 5.5 mV across the pair, and sample 1's
7.0 and 4.9 mV are within 1.3 sigma.

## Where the remaining 2% comes from

Current meters placed inside the pump (ideal sources, so no draw moves) split the DC currents of sample 1's lock
pump with the larger amplifiers below. Per unit, both sink groups carry 93.0 µA at out 0.3 V against 94.5 µA in
the replica's sink XRN, and the source groups 94.75 to 95.0 µA against 94.6 µA in the replica's source XRP. The
two sink groups agree with each other, so the replica's own sink (20 by 1 µm, 0.9 mV of threshold spread) gives
most of the 2.1% that is left, and its source the rest. The servo can only match the replica's up and down
currents, so a replica error passes to every code.

## What was changed

Two changes, both of device sizes only, so every sample keeps its draws and sample 1 is still the same pump.

Both input pairs of cp_ota_servo are now 16 times their first area at the same W/L (NMOS 8 by 2 µm, PMOS 16 by
2 µm), and its four NMOS mirror devices 4 times (2 by 4 µm). The currents, and with them the amplifier's
transconductance and the pump's power, are unchanged. In the held-out deck sample 1's charge at 0.9 V fell from
+100.5 to +81.2 fC, with rm 4.5 mV and dmy 1.2 mV above out, and typical stayed at +46.8 fC.

The gate-load dummy on dng (XLDN) is now 36 µm instead of 62 µm. The dummies were sized to give the four switch
drives equal loads, but equal loads do not give equal switch timing. The up switch to out is driven from the up
flop's Q_N through upb, and the dn switch to out from the dn flop's Q through dn. Q_N falls about 61 ps before Q
rises at the clock edge but rises only about 13 ps before Q falls at reset, so at typical and vctrl 0.9 V the
drive upb is 459 ps wide against 411 ps for up and 423 ps for dn. At vctrl 0.9 V the PMOS switch turns on near
mid-swing and takes that lead as charge, while at 0.3 V its late turn-on (its source sits near 0.55 V) mostly
cancels it. A lighter load on dng makes the dn switch's edges faster and shifts the charge at zero phase almost
equally at every vctrl. Held-out charge per cycle at typical against the dng dummy's width, with the larger
amplifiers:

| XLDN | vctrl 0.3 V | vctrl 0.9 V |
|---|---|---|
| 2 µm | −33.4 fC | +4.4 fC |
| 30 µm | −19.1 fC | +24.2 fC |
| 40 µm | −13.6 fC | +31.6 fC |
| 62 µm (before) | +0.1 fC | +46.8 fC |
| 124 µm | +52.0 fC | +104.9 fC |

A heavier dummy on dnbg (124 and 186 µm) moved the charge the wrong way (+52.6 and +64.3 fC at 0.9 V), and a
2 µm one hardly at all (+45.5 fC). The width of 36 µm was taken from this table and put the zero-charge phases
at +13.3 and −18.1 ps at vctrl 0.3 and 0.9 V at typical. In S6 the samples reached about 10 ps above typical at
0.3 V and, with the larger amplifiers, about 21 ps below it at 0.9 V, so both sides keep about the same room.

## Results

Schematic figures from `characterise pfdcp`, run by hand in folders made with tools/dev_env.sh. A sample's run
uses the header that signoff wrote for that sample in S6 and sets SIGNOFF_SEED to its number. Lock offsets at
vctrl 0.3 / 0.6 / 0.9 V, in ps. 77ec09d has the larger amplifiers, and 5e13c51 also the lighter dummy. fa2ecd6
and be66cdd differ from 5e13c51 in comments and notes only. The runs at 59f3aa9 carry the bench's new DC deck
and the cut charge runs in samples, and give S6's figures.

| Run | Commit | Offsets | static_phase_error_ps | ref_spur_dbc | pump_power_mw | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 59f3aa9 (before) | +6.1 / −7.4 / −27.5 | 27.5 | −73.67 | 4.242 | 545 s |
| tt | 77ec09d | +5.4 / −7.6 / −26.7 | 26.7 | −73.69 | 4.242 | 483 s |
| tt | 5e13c51 (after) | +13.8 / +3.2 / −18.6 | 18.6 | −72.82 | 4.242 | 474 s |
| sample 1 | 59f3aa9 (before) | −10.9 / −25.3 / −59.1 | 59.1 | −70.72 | 4.270 | 395 s |
| sample 1 | 77ec09d | −9.7 / −22.8 / −47.4 | 47.4 | −71.74 | 4.262 | 356 s |
| sample 1 | 5e13c51 (after) | −1.4 / −13.4 / −39.9 | 39.9 | −70.99 | 4.262 | 338 s |
| sample 4 | S6, 24b89ea (before) | +13.0 / +1.5 / −25.5 | 25.5 | −73.24 | 4.230 | 499 s |
| sample 4 | 77ec09d | +15.8 / +5.0 / −16.1 | 16.1 | −74.20 | 4.221 | 393 s |
| sample 4 | fa2ecd6 (after) | +23.0 / +14.1 / −8.5 | 23.0 | −73.78 | 4.221 | 362 s |
| slow | S6, 24b89ea (before) | −12.7 / −12.6 / −0.7 | 12.7 | −70.87 | 3.869 | 500 s |
| slow | fa2ecd6 (after) | −0.1 / −0.1 / +4.7 | 4.7 | −72.46 | 3.871 | 432 s |
| fast | S6, 24b89ea (before) | +22.1 / +5.2 / −18.7 | 22.1 | −72.38 | 4.663 | 532 s |
| fast | fa2ecd6 (after) | +25.0 / +10.5 / −12.1 | 25.0 | −71.98 | 4.662 | 458 s |

The CPU times are from a shared machine and vary by about 20% between runs of the same deck. A sample's run is
shorter because its charge runs stop after the ±100 ps cases.

All eight samples at typical, static_phase_error_ps in ps, after both changes (sample 1 at 5e13c51, 2 to 4 at
fa2ecd6, 5 to 8 at be66cdd):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| S6, 24b89ea (before) | 59.1 | 34.3 | 46.8 | 25.5 | 31.0 | 28.6 | 16.9 | 16.5 |
| after | 39.9 | 25.5 | 31.3 | 23.0 | 17.9 | 27.2 | 21.8 | 24.4 |
| worst vctrl, after | 0.9 V | 0.9 V | 0.9 V | 0.3 V | 0.3 V | 0.9 V | 0.3 V | 0.3 V |

The worst sample now has 10 ps to the 50 ps limit. Samples 7 and 8, whose offsets are positive, rose by 5 and
8 ps at vctrl 0.3 V, as the lighter dummy moves every offset the same way. The samples' spur is −70.99 dBc at
worst (sample 1) and their pump power 4.12 to 4.26 mW.

The enlarged amplifiers leave the typical figures as they were. The lighter dummy lowers the typical static phase
error from 27.5 to 18.6 ps at the same power, but it raises the typical spur at vctrl 0.9 V by 0.85 dB (V1
0.414 against 0.376 mV) and sample 1's by 0.7 dB, while the spur at 0.3 and 0.6 V falls by about 1 dB. The spur
stays about 31 dB inside its −42 dBc limit. It also raises the fast corner's static phase error from 22.1 to
25.0 ps, at vctrl 0.3 V. If the spur must not move at all, reverting the dummy commit alone leaves sample 1 at
47.4 ps.

Other figures at typical (5e13c51 against 59f3aa9): cp_mismatch_max_pct 0.48 against 0.62%, cp_dac_ratio_pct 3.98
against 3.88%, cp_linearity_pct 4.53 against 4.81%, cp_charge_gain_fc_per_ps 1.564 against 1.602. The charge of
the long pulses fell by about 2% with the larger amplifiers (1.563 against 1.599 fC/ps at slow), although the DC
currents are unchanged. At slow the up/down mismatch at out 0.9 V rose from 0.91 to 1.12% (code 31), and the
linearity at vctrl 0.9 V from 8.20 to 8.70%.

## What was tried

- A replica of two units (XRP 160 µm, XRN 40 µm, their switches twice as wide and XRL at half the resistance, so
  the servo's loop gain is unchanged) on top of the larger amplifiers took sample 1's DC mismatch from 2.10 to
  1.71% at 0.3 V and from 2.32 to 2.02% at 0.9 V, but left its held-out charge at 0.9 V at +82.2 fC (+81.2 fC
  without it). It would have cost 0.12 mW (2.8%) and was not kept.
- A half-size PMOS dummy on out, driven from the window's other phase, was meant to take back the channel charge
  of the window switch. The window's closing edge puts about 11 fC of up charge on out at 0.9 V and 7 fC at 0.3 V
  at typical, although the DAC is at code zero. With the dummy the deck's operating point failed (gmin and source
  stepping) and the transient advanced about 20 times slower, so it was stopped unevaluated.

- A wider gate from out to bin (XIN1 and XIP1 at 8 and 16 µm instead of 1 and 2 µm, commit 5ca7069). bin
  carries out to the inputs of the buffer, the servo and the trim, and the larger input pairs add about 0.7 pF
  to it, so dmy follows out more slowly during a long pulse. With the wider gate the typical run gave a static
  phase error of 18.0 ps, a spur of −73.80 dBc (the 0.85 dB rise gone), cp_linearity_pct 3.77% and a charge
  gain of 1.597 fC/ps, sample 1 38.9 ps, slow 4.6 ps and 7.83%, fast 24.5 ps and 2.76%, and samples 2 to 5 and
  7 gave 24.9, 30.7, 22.4, 17.5 and 21.2 ps. In sample 6, however, the DC deck found no operating point (gmin and
  source stepping failed, then "Transient op failed, timestep too small" after 489 s of CPU), so the bench
  cannot run that sample, and the gate is back at 1 and 2 µm. The step check at 5ca7069 gave 0.50%, 2.82 ps and
  0.83 ps.

## Open

- The replica's sink (XRN) sets most of the up/down mismatch that is left in a sample. Only more area helps it
  (the replica must keep the units' geometry), so a larger replica costs power, about 0.12 mW a unit, and two
  units took sample 1's mismatch down by only 0.4%.
- The window switch puts about 11 fC on out at the window's close at vctrl 0.9 V even with the DAC at code zero.
  Taking it back would lower both the static phase error and the spur at 0.9 V, because that charge arrives
  about 3 ns after the pulse that balances it.
- The larger input pairs slow bin, which costs about 2% of the long pulses' charge and, through the lighter
  dummy's timing, 0.85 dB of spur at vctrl 0.9 V. A wider gate to bin removed both but stopped the DC deck's
  operating point in sample 6. A gate between the two sizes, or a separate follower for the amplifiers' inputs,
  has not been tried.
- With the larger amplifiers the up/down mismatch at slow and out 0.9 V is 0.2% higher (1.12% at code 31). The
  longer input pairs need more gate voltage, which leaves the NMOS pair less drain room at that crossing (see
  pump_servo_range.md), but this has not been checked.
- Only the eight fixed seeds at typical were run. The crossing of pump_servo_range.md (ff, 125 °C, 1.14 V) was
  not rerun.
