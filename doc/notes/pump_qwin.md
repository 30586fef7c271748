# Cancellation window

The window is a flop started by ref and reset from its own output through an RC delay. While qwin is high it
charges about 25 fF (cap_cmim, 4 × 4 µm) through about 2.6 kΩ of rppd (0.5 × 5 µm), and a nand2 of the
capacitor voltage and qwin resets the flop once the capacitor passes the gate's threshold. The window must close
before the divider output falls again, no sooner than 1.7 ns after the reference edge, because the DAC code
changes on that edge (jitter_cancellation_timing.md). At this width the flop's and gates' own delays give most of
it.

| Corner | Width (pfd_qwin_ps) | Against typical |
|---|---|---|
| tt | 586 ps | |
| slow | 829 ps | +41% |
| fast | 427 ps | −27% |

These come from the pump bench's charge run at vctrl 0.6 V (circuits at commit c6bfe73).

## The 3.5 ns window

The window before it charged about 200 fF (cap_cmim, 11.5 × 11.5 µm) through 16.1 kΩ of rppd (0.5 × 31 µm). An NMOS on the flop's
Q_N empties the capacitor within about 0.3 ns of the window's end, so the generator is ready again long before
the next reference edge, whatever the corner.

| Corner | Width (pfd_qwin_ps) | Against typical | Capacitor before the next edge |
|---|---|---|---|
| tt | 3511 ps | | 0.000 V |
| slow | 4431 ps | +26% | 0.000 V |
| fast | 2764 ps | −21% | 0.000 V |

The widths come from the detector deck that tools/bench_pump.cpp ran before its charge runs replaced it, at zero
phase with the pump as load. The width stays
within 45 ps over every phase case of that deck. The kit's rppd and cap_cmim corners each move by 10%,
which gives most of the spread, and the flop's delays give the rest. The cancellation DAC's step scales with the
width, so its gain adaptation has to cover 0.79 to 1.26 times the typical step.

## Earlier designs

The first window used a chain of eight sg13g2_dlygate4sd3_1 cells from the flop's output to its reset. At slow the
window (4.5 ns) plus the time the chain took to clear exceeded the 8 ns reference period, so the flop was still
held in reset at every second edge and qwin appeared at 62.5 MHz. ANDing the window into every second cell cured
that (3.5 ns at tt, 2.5 ns fast, 4.9 ns slow), but the generator then held 124 transistors, more than the phase
detector itself, and dominated the detector's simulation cost (see pump_simulation_cost.md). The RC generator
uses 39 transistors, one resistor and one capacitor.
