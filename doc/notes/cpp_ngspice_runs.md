# ngspice runs from the C++ benches

`run_ngspice` writes the deck into the run folder, makes sure the folder's `.spiceinit` loads the kit's OSDI
modules (psp103, psp103_nqs, r3_cmc and mosvar), runs `ngspice -b` there and scans the log. A run fails on a
non-zero exit, a missing log, or a log line that contains one of the marks kept in `error_marks` in
tools/bench.cpp. The marks were taken from runs of broken decks on this machine:

| Broken deck | Line that ngspice prints |
|---|---|
| unknown subcircuit | `Error: unknown subckt: ...` |
| element with an unknown model | `Error on line ...`, `could not find a valid modelname` |
| MOS without the OSDI modules | `Unknown model type psp103va`, `Unable to find definition of model ...` |
| expression syntax error | `Expression err`, `Cannot compute substitute`, `ERROR: fatal error in ngspice` |
| missing include file | `Error: Could not find include file ...` |
| failed `meas` | `Error: measure ... out of interval`, `meas ... failed!` |
| `let` or `print` of a missing vector | `... is not available or has zero length` |
| transient that cannot converge | `doAnalyses: TRAN:  Timestep too small`, `tran simulation(s) aborted` |

A failed `meas` still exits with status 0, so the log scan is what catches it. Add a new form to `error_marks`
when you meet one.

## Problems met

- `v(0)` is not a vector in a control block (`Error: no such vector 0`). The Vce lines therefore write a
  ground node as `0`, so an HBT with its emitter on ground gives `let vce_1 = v(c2) - 0`.
- ngspice redraws its transient progress with carriage returns, so a whole transient can arrive as one long
  line. The log is split on both `\n` and `\r` before it is scanned.
- A `let` with about a thousand terms fails with `let: too many args.`, while a `wrdata` with 1500 vectors
  was accepted. The Vce lines use one `let` a device and at most 50 vectors a `wrdata` line. The first 50 go
  to FILE, the next to FILE.1 and so on, and `max_vce` reads the same split.
- A deck whose operating point fails to converge (gmin and source stepping both failing) ran for over a
  minute without ending. `run_ngspice` has no time-out of its own and waits for ngspice.
- Hand runs in a folder from `tools/dev_env.sh` first copied the kit's `.spiceinit`, whose `osdi` lines name the
  modules through `$PDK_ROOT/$PDK`, and the bench program then added its own lines with the full paths. ngspice
  loaded every module twice, and a divider run took about 14% longer (25.7 s against 22.4 s). `dev_env.sh` now
  writes the same four `osdi` lines that the bench program writes, so each module loads once.
- Under a full machine (eight bench runs, plus other jobs) the blocks bench took 25 to 30 minutes and the pump
  bench 12 to 15, against time-outs of 12 and 8 minutes, so both ended as failures without a figure. Each
  time-out is now twice the time measured in the clean-clone run named S3 in the README.
