# Start of the detector's latches

The detector holds two latches of nand gates, the dn hold and the phase-error flag (see "Phase-error timer and dn
hold"). Neither has a reset input, so either can power up set. The detector netlist used to start both clear with
an `.ic` and a `.nodeset` on hold and perrq. A chip has no such seed, so both lines are gone, and each latch must
clear itself from a set start.

| Latch | Cleared by | From a set start |
|---|---|---|
| hold | the release flop, which the hold frees, on the next reference edge | the first reference edge, about 0.43 ns after it at typical |
| perr flag | the two count flops, which the flag frees, on the second reference edge | the second reference edge, about 0.46 ns after it at typical |

A hold that starts set keeps both detector flops in reset, so the first reference edge and its divider edge start
no pulse. Neither latch reads the other, so they clear independently. No change to the circuit was needed, and
the comments in the netlist say how each latch clears from a set power-up.

## Bench

benches/pfdcp_latch.cir holds two copies of the detector, the pump at code 20 with the DAC off and the filter with
the 2 pF stand-in for C3, loaded as in the lock runs. Both copies share reference and divider sources at 125 MHz
with their edges together (integer lock at zero phase), the first rising edge at 2 ns, three edges in 20 ns. Copy
xclr starts both latches clear and copy xset starts both set, each by an `.ic` on both nodes of each latch, which
here is the stimulus. The pump bench (`characterise pfdcp`) counts the rising reference edges before each latch's
last fall and prints the worst of the two copies as latch_hold_clear_edges and latch_flag_clear_edges. The run
fails when a latch is still set at the end, or did not start in the state that the deck gives it. The corner runs
include it; the mismatch samples leave it out, since it costs about a quarter of a sample.

Schematic, `source tools/dev_env.sh CORNER DIR` then `build/bin/characterise pfdcp`, commit f1baf99:

| Figure | tt (run H9) | slow (run H11) | fast (run H12) |
|---|---|---|---|
| latch_hold_clear_edges | 1 | 1 | 1 |
| hold falls after that edge (ps) | 429 | 600 | 311 |
| latch_flag_clear_edges | 2 | 2 | 2 |
| flag falls after that edge (ps) | 463 | 646 | 338 |
| ngspice CPU of the run (s) | 51.6 | 50.3 | 54.2 |

Both latches of copy xclr stayed clear at every corner. A hand run at typical of an earlier four-copy version of
the deck, five edges long (run L1, the netlists of commit f39a607), started the mixed states too: the hold set with
the flag clear, and the flag set with the hold clear, gave the same falls as both set, at 2.457 and 10.491 ns.

The run was checked at typical against the same deck at half its guide spacing (7.5 ps) and step ceiling (50 ps),
run L2 against run H3 (commit 124d53b): the same edge counts, the hold's fall 428.95 against 428.81 ps after its
edge and the flag's 462.91 against 463.22 ps. `characterise pfdcp-step-check` now makes the same comparison (equal
counts and falls within 5 ps). It was run at typical up to that comparison and then stopped (run H14, commit
67361f9): the counts agreed and the falls within 0.31 ps. The rest of the step check was not run.

## The bench's other decks

Without the seed, the operating point of the charge, DAC and lock decks at typical put the hold half-way (hold
0.613 V, holdq 0.609 V, the latch's balanced point), and the transient let it fall set, so the first reference edge
of each run started no pulse (seen on up and dn in the 0.9 V charge run and on the pump's supply current in the
0.9 V lock run). In the charge and DAC runs that edge is the warm-up cycle's, so their first judged cycle became the
first pulse after the start. The figures that moved, run H1 (commit 951a796, with the seed) against run H3
(commit 124d53b, without it), tt:

| Figure | H1 | H3 |
|---|---|---|
| static_phase_error_ps | 23.5048 | 24.5879 |
| static_phase_drift_ps | 0.841595 | 1.20624 |
| ref_spur_dbc | −77.521 | −77.4375 |
| cp_linearity_03_pct | 3.84818 | 3.81956 |
| cp_linearity_09_pct | 5.25591 | 5.3395 |
| lock_perr_max_v | 2.35491e-05 | 2.38816e-05 |
| pump_power_mw | 10.1097 | 10.1088 |

cp_linearity_06_pct and cp_dac_charge_error_pct moved in their last digit. The detector-only phase-error decks
found the hold clear, and their figures did not move. In mismatch sample 1 every deck found both latches clear,
and all nine figures were the same to the digit (runs H2 and H4). Which way the balanced point falls depends on
rounding in the solver, so it can change with any edit of a deck or the netlist.

The decks that start the detector in lock (charge, DAC, lock and phase-error, and the review and hand decks
modulated, refstop and open) therefore set `.ic v(xpfd.hold)=0 v(xpfd.perrq)=0` as a bench stimulus, beside the
`.ic` on the filter. With it, every figure is that of the seeded detector except those below, which moved in their
last printed digit. Runs H1, H5, H7 and H2 are the seeded detector (commit 951a796); H9, H11, H12 and H10 have the
stimulus and the operating-point cut of "Pump bench" in "CI time of the blocks and pump benches" (commit f1baf99).

| Run pair | Figure | Seeded | Stimulus |
|---|---|---|---|
| tt, H1 and H9 | cp_linearity_09_pct | 5.25591 | 5.2559 |
| | static_phase_drift_ps | 0.841595 | 0.841586 |
| slow, H5 and H11 | cp_linearity_09_pct | 8.41319 | 8.4132 |
| | static_phase_drift_ps | 1.23481 | 1.23483 |
| | static_phase_error_ps | 12.8446 | 12.8447 |
| fast, H7 and H12 | cp_linearity_09_pct | 0.344163 | 0.344164 |
| | static_phase_drift_ps | 0.676394 | 0.676398 |
| mismatch sample 1, H2 and H10 | static_phase_drift_ps | 1.14006 | 1.14007 |

Of the 29 figures that a corner run printed before, the other 27 (26 at slow) are the same to the digit, and so are
the sample's other 8. The two latch figures are new. The seeded detector also had
the `.nodeset`, which ngspice applies to the transient's own operating point as well. The `.ic` alone reaches the
same point by another path, and nodes inside the flops held in reset differ in the sixth digit (xpfd.xfr.net9 at
0.0640645 against 0.0640646 V in the 0.9 V charge run at typical). Run H13 (commit f48badf, the stimulus without
the operating-point cut) printed the same figures as H9 at typical, so the differences come from the missing
`.nodeset`.

benches/pfdcp_preset.cir, a hand deck of the pump alone, had lost its six DAC sink ports and no longer ran. With
the ports back, its operating point and release were the same with and without `.nodeset v(xcp.dmy)=1.2` at
typical, slow and fast (vctrl 0.59743, 0.59838 and 0.59645 V, release step 0.7696, 0.6329 and 0.9447 mV, hand runs
on commit f1baf99's netlists), so the nodeset is gone. Its header says how to add one back for a uniqueness check.

## Not covered

The loop bench's decks (not changed here) include the detector too and now start it without the seed. Their
first-guess deck (loop_guess) needed the `.nodeset` to converge at slow (see "Phase-error timer and dn hold"). A
hand run of that deck at slow with the deck's default channel parameters, rather than the bench's, found no
operating point even with the seed (run H15, killed after 261 s of CPU), so it says nothing about the seed, and the
loop bench was not run on this detector.
