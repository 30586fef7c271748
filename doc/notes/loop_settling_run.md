# Loop settling run

The settling run went through several failures before it ran to the end.

## Co-simulated divider

The first stand-in was a behavioural divider and the modulator in one Verilog module under d_cosim, counting the
edges of an XSPICE oscillator (d_osc). ngspice stopped with "time reversal in Icarus Shim VPI" whenever it
rejected a time step after the Verilog had already moved on, which happened on most oscillator edges, and d_cosim
needs a step ceiling of 10 ps, which made 120 ns cost 150 s of CPU. The modulator's output does not depend on any
analog timing, so the run now takes the modulator's sequence from `rtl/mash111.sv` in Icarus before the run
(`benches/models/mash_sequence.sv`) and places the divider edges where the oscillator phase passes the running sum
of that sequence.

## XSPICE stand-ins

The phase was first integrated by the XSPICE `int` model and the divider edges came from the XSPICE `pwl` model.
Both stopped the run with "timestep too small" on a reference driver node at points that moved with small changes
of the deck (173 ns, 1.48 us, 1.63 us, 30 ns). Replacing the `pwl` model by a B-source table left the failures,
and replacing the `int` model by a current into a capacitor removed them. ngspice also cuts the truncation
tolerance to 1 when any XSPICE device is present, which had doubled the number of time steps.

## Stops on the time step

Even with every XSPICE model gone, ngspice stopped the settling run now and then with "timestep too small", at
points that moved with the step settings (30 ns, 414 ns, 478 ns, 743 ns, 2.0 us in different runs). Gear, a shunt
on every node (rshunt) and a tighter reltol did not cure it. A deck that stopped at 21.5 ns ran through once the
reference's pulse source was replaced by a smooth source (a tanh of a sine with the same 50 ps edges), so the pulse
source's breakpoints were the cause. The reference, reset and preset drivers see 100 ohm source resistors.

Those runs used a 1 ns step ceiling, which stepped across the detector's edges, so their figures were numerical.
The settling run now uses a 50 ps ceiling with trtol 1 and is never repeated with another setting
(`loop_step_ceiling.md`).

## Preset operating point

The transient's operating point settled with the preset buffer's output at 1.15 V while its input was at 0.65 V.
The pump's servo had latched against a node that preset ties to the filter. The pump now compares against the
buffer's input instead, and the operating point is unique.
