# Step check of the pump bench

The charge and lock runs of the pump bench have detector edges. Each forces a time point every 15 ps from
150 ps before each reference edge to 700 ps after the later of the two edges (the zig-zag guide source of
pump_time_step.md), and runs at a 100 ps step ceiling elsewhere, with trap. `characterise pfdcp-step-check`
repeats the charge run and the lock run at vctrl 0.6 V with 7.5 ps guide spacing and a 50 ps ceiling, and
compares them. The tolerances are set by the figures they protect:

| Compared | Tolerance | Reason |
|---|---|---|
| charge of every phase case | 0.2% of the line's charge at 0.7 ns | a fifth of the 1% linearity target |
| overlap at zero phase | 2 ps | about 0.5% of the overlap |
| lock offset | 1 ps | 2% of the 50 ps static phase error limit |

The command fails when any difference is larger.

## Runs

| Commit | Charge | Overlap | Lock offset | Result |
|---|---|---|---|---|
| 23da9cc (window switches four times wide) | 0.53% | 2.34 ps | 0.06 ps | fail |
| 367c1a3 (final netlists) | 0.48% | 2.34 ps | 0.02 ps | fail |
| fa2ecd6 (larger servo and trim amplifiers, lighter dng dummy) | 0.50% | 2.80 ps | 0.79 ps | fail |
| 5ca7069 (and a wider gate from out to bin, not kept) | 0.50% | 2.82 ps | 0.83 ps | fail |

In the failed check every case agreed within 2.5 fC except zero phase (24.3 against 30.2 fC), and the
zero-charge phase moved from −15.0 to −18.3 ps. The lock offset (−15.3 and −15.2 ps) and its 125 MHz ripple
(1.282 and 1.272 mV) agreed. The closing edge of the cancellation window, which no guide covers, was suspected at first, since the four
times wider window switches of that commit put about 30 fC of channel charge on out there. The window switches
are back to their first size for another reason (see pump_dac_ratio.md), and the check below shows that the
difference lies elsewhere.

With the final netlists the check still fails. The cases differ by 5.5 fC at zero phase (11.1 against 16.6 fC),
3.1 fC at −100 ps and 2.1 fC at −700 ps, and by less than 1.3 fC elsewhere. The overlap differs by 2.3 ps, while
the up and dn widths of every other case agree within 1 ps. The zero-charge phase moves from −6.7 to −9.8 ps. The
lock offset (−7.7 ps in both) and its ripple agree, so static_phase_error_ps and ref_spur_dbc hold, but
pfd_overlap_ps and the charge figures carry up to 0.5% of full scale of step error, and the linearity figures
must be read with that.

The full-step charge run was repeated by hand (benches/pfdcp_charge.cir at vctrl 0.6 V, same folder and
settings) and its charges split by time against the half-step run. Of the 5.5 fC at zero phase, 5.5 fC falls
between 1.5 ns before and 2.4 ns after the reference edge, inside the guided pulse, and less than 0.2 fC at the
window's close (2.4 to 4.8 ns) or after it. The 15 ps guide therefore resolves the pulse edges to about 2.5 ps of
a 2 mA pulse. A third hand run at a 3.75 ps guide and a 25 ps ceiling differed from the 7.5 ps run by up to 3.0 fC
(0.26% of full scale), so halving the guide once more would not pass the 0.2% tolerance either, and each halving
costs about 55 s more a run. The charge per case converges only slowly with the step, by about 3 fC between
settings, and that sets how finely the charge runs can judge the 1% linearity target. The trade between a finer
guide, the bench's CPU time and this tolerance is left open.

The check was repeated at typical after each of the circuit changes of pump_static_phase_mismatch.md
(`characterise pfdcp-step-check`, 391 s of ngspice CPU at fa2ecd6, the netlists as kept). It fails in the
same way. The zero-phase case differs by 5.5 fC (−5.7 against −0.2 fC), every other case by at most 2.8 fC, and
the overlap by 2.8 ps. The lock offsets (+3.2 and +2.4 ps) now differ by 0.8 ps, within the 1 ps tolerance, and
both runs start from the full-step run's zero-charge phase. The half-step run still moved by 0.3 ps over its
last 4 cycles, so part of that difference is settling.

A 200 ps ceiling outside the guides was tried first for the charge runs, to save time. The charge run at
vctrl 0.3 V then stopped with "timestep too small" at the window's closing edge (node ib, 147 ns, typical), and the
same deck at 100 ps ran through. The ceiling is 100 ps.
