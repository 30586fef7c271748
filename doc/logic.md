# Logic

The control logic is SystemVerilog in `rtl/`, one module a file, with `thudra_ctrl` as its top. It runs on two
clocks. The 125 MHz reference (clk_ref) runs the registers, the sequencer, the band search, the pump trim and the
lock detector. The divider output (clk_div) runs the MASH 1-1-1, the spread profile, the cancellation DAC code and
the reference watchdog. After reset the logic starts by itself with the register defaults, so the IP brings up
3.40 GHz in the high mode with a 0.5% spread and no software.

Every register has an asynchronous active-low reset, and reset is released in each clock domain through its own
two-flop synchroniser. If clk_div is not running when reset is released, the clk_div side stays in reset until
the oscillator starts, and its outputs stay at their reset values.

## Ports

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| rst_n | in | 1 | none | reset, active low |
| clk_ref | in | 1 | | 125 MHz reference |
| clk_div | in | 1 | | divider output, up to 246 MHz during the band search |
| addr | in | 5 | clk_ref | register address |
| wdata | in | 16 | clk_ref | write data |
| we | in | 1 | clk_ref | write enable, one cycle a write |
| rdata | out | 16 | clk_ref | read data of the address given one cycle earlier |
| lock | out | 1 | clk_ref | loop locked, cleared at once by the watchdog |
| cal_done | out | 1 | clk_ref | band search and pump trim finished |
| cal_fail | out | 1 | clk_ref | the mode did not start in three tries, or no code reaches the target |
| ref_lost | out | 1 | clk_div | the reference stopped for 30 to 32 clk_div cycles |
| p | out | 4 | clk_div | N - 16 to the divider, 0 (divide by 16) while the modulator is held |
| band | out | 4 | clk_ref | bank code, a higher code lowers the frequency |
| mode_a, mode_b | out | 1 each | clk_ref | steer the tail to pair A (low mode) or pair B (high mode), never both |
| tail | out | 3 | clk_ref | tail code, 0 is off; at 27 °C tail0 and tail1 give 0.6 and 1.2 mA and tail2 3.6 mA, so code 3 gives 1.8 mA and code 7 5.4 mA, with 1.5 mA more into pair B when tail2 and mode_b are high |
| code | out | 5 | mixed | pump code, Icp = 100 µA × code, 8 to 31, 0 while the pump is held off |
| res | out | 12 | clk_div, falling edge | cancellation DAC in 75 µA units, res[5:0] source and res[11:6] sink |
| preset | out | 1 | clk_ref | holds the filter at the preset voltage |
| preset_low, preset_high | out | 1 each | clk_ref | select the preset's low or high level, the middle level when both are low, never both |
| en | out | 1 | clk_ref | bias enable |
| early | in | 1 | async | the detector's edge order, 1 when the divider edge came first, read back only |
| charge_up | in | 1 | async | net-charge comparator at the pump node, 1 when the charge left after qwin is positive. No circuit drives it yet. Tie it low and clear adapt_on (CONTROL bit 3), so that the gain keeps its start value. With adapt_on set and charge_up tied, the gain does not converge |
| phase_error | in | 1 | async | the detector's perr, 1 when a pulse outlasted its timer, held to the second reference edge after |

charge_up must hold its decision from the end of its window until the next window closes. phase_error must stay
high for at least one reference cycle. Each of the three analog inputs goes through a two-flop synchroniser.
`code` combines the sequencer's pump enable on clk_ref with the watchdog flag on clk_div, so it drops to 0 even
while clk_ref is stopped.

## Registers

A write takes effect on the clock edge that samples `we`. A value outside a field's range is never stored as
written. It is clamped to the nearest end of the range and the sticky `clamped` flag in STATUS is set. You clear
the flag by writing 1 to STATUS bit 6. A value wider than its field counts as out of range, so 33 written to a
5-bit pump base is stored as 31, not as 1.

| Address | Name | Access | Bits | Reset | Range |
|---|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0 enable, 1 spread_on, 2 cancel_on, 3 adapt_on (clear it while charge_up is tied, since no circuit drives charge_up yet and the gain then does not converge), 4 restart (write only, reads 0) | 0x000F | |
| 0x01 | CHANNEL_FRACTION | read/write | F[15:0], held until CHANNEL is written, reads back the committed word | 0x3333 | |
| 0x02 | CHANNEL | read/write | 3:0 F[19:16], 8:4 N_int, 12 mode (0 low, 1 high) | 0x11B3 (27.2, high) | low 19.52 to 20.48, high 26.56 to 27.84 |
| 0x03 | SPREAD_DEPTH | read/write | 9:0 depth in units of 2^-16 | 328 (0.50%) | 0 to 655 (1.0%) |
| 0x04 | SPREAD_HALF_PERIOD | read/write | 15:0 clk_div cycles | 2000 (31.25 kHz) | 250 to 65535 |
| 0x05 | PUMP_BASE_LOW | read/write | 4:0 pump code at N0 = 20.0 | 25 | 8 to 31 |
| 0x06 | PUMP_BASE_HIGH | read/write | 4:0 pump code at N0 = 27.2 | 25 | 8 to 31 |
| 0x07 | TAIL_START | read/write | 2:0 low-mode start code | 3 | 1 to 7 |
| 0x08 | GAIN_START_LOW | read/write | 11:0 low-mode start gain a pump code step, DAC units per oscillator period, 10 fraction bits | 950 (0.928) | 0 to 4095 |
| 0x09 | ADAPT_STEP | read/write | 2:0 LMS step of 2^k gain LSBs | 2 | 0 to 7 |
| 0x0A | GAIN_START_HIGH | read/write | 11:0 the same for the high mode | 699 (0.683) | 0 to 4095 |
| 0x10 | STATUS | read, write 1 to clear bit 6 | 0 lock, 1 cal_done, 2 cal_fail, 3 ref_lost, 4 unreachable, 5 mode_fail, 6 clamped, 7 early, 8 arithmetic busy, 15:12 sequencer state | 0 | |
| 0x11 | CALIBRATION | read | 3:0 band, 8:4 pump trim, 10:9 failed mode tries | 0 | |
| 0x12 | GAIN | read | 12:0 adapted gain, 8 fraction bits, 15 valid | 0 | |
| 0x13 | LAST_COUNT | read | 11:0 last clk_div count | 0 | |

To change the channel you write CHANNEL_FRACTION first and then CHANNEL. The write to CHANNEL commits the whole
word N_int.F with its mode, clamps it to that mode's window, and restarts the calibration from zero tail with the
bias left on. The windows are those of the frequency plan, and each edge is the 5.20 word nearest the plan's
figure. A write of 1 to CONTROL bit 4 restarts the calibration in the same way. Clearing CONTROL bit 0 switches
everything off, bias included.

A write to CHANNEL, SPREAD_DEPTH, SPREAD_HALF_PERIOD, a pump base or the spread_on bit starts the channel
arithmetic again. It takes about 95 reference cycles and publishes the search target, the pump trim and the
profile's settings (the channel word, the half-period, spread_on and the step made from them) together, from the
copy of the registers it took when it started. A new pump base therefore changes the pump code in lock. The
profile takes its settings at the top of a triangle, so a half-period never runs with a step made for another one.

A write that changes spread_on, or changes the depth while the spread is on, moves the search target, so it also
starts a new band search. The mode is kept, and the preset holds the filter at its middle level while the search
runs. A new search was chosen over clamping the depth to what the code's span carries, because the span left
after placement and drift differs by corner and temperature, which the logic cannot know. A half-period write
does not move the target and starts no search.

The sequencer states read in STATUS are 0 idle, 1 bias, 2 mode off, 3 mode start, 4 mode check, 5 search,
6 compare, 7 settle, 8 run and 9 fail.

## Start-up sequence

The sequencer leaves idle as soon as CONTROL bit 0 is set, which is the reset value.

| Step | Outputs | Time |
|---|---|---|
| Bias | en and preset on, divider held at 16 | 250 cycles (2 µs) |
| Mode off | tail 0, both pairs off, band 8, pump code loaded | 8 cycles |
| Mode start | mode_a with the tail at TAIL_START (3) and then one code up every 6 cycles to 7 in the low mode, mode_b with tail 7 in the high mode | 8 cycles, plus 24 in the low mode |
| Mode check | count clk_div over 125 cycles at band 8, after 16 cycles of run-in | about 147 cycles |
| Search | four 1 µs counts at the middle level, then four 2 µs counts at the low and high levels, each after a 1 µs guard or, for the code change, a 4-cycle one | about 1940 cycles (15.5 µs) |
| Settle | preset back at the middle level for 1 µs, modulator, profile and cancellation started 20 cycles before the preset falls, then 500 cycles | 645 cycles (5.2 µs) |
| Run | lock detector on | |

The pump code is loaded at the mode-off step, long before the preset is released, so that the pump's groups and
bias lines settle into the dummy node while the preset holds the filter. The tail always passes through code 0
with both pairs off before a pair is steered, so a retry and a mode change start from zero tail.

The mode check counts clk_div at band 8 with the divider at 16, where a count c means c × 16 MHz at the
oscillator. The low mode passes from 125 to 183 counts (2.00 to 2.94 GHz) and the high mode from 184 to 257
(2.94 to 4.11 GHz). In the oscillator's start runs at band 8 the low mode lies at 2.34 to 2.54 GHz and the high
mode at 3.23 to 3.51 GHz over the three corners, so the split tells them apart there even though counting cannot
at the ends of the bank. A failed check returns to the mode-off step. After
the third failure the sequencer sets cal_fail and mode_fail, turns the tail and both pairs off and holds the
pump off until a restart.

The modulator runs before the preset lets go, so the divider already divides by the channel when the loop
closes. The 20-cycle lead covers the control synchroniser, the settings handshake and the modulator's own reset
synchroniser and pipeline, which hold the divider at 16 for a few more cycles, and leaves the divider at the
channel for 10 to 15 reference cycles before the preset falls (14 in tb_thudra_ctrl, 12 to 15 in the logic
bench). Released from 16 instead, the divider would run ahead by some 4.5 oscillator cycles a reference cycle at
3.4 GHz and the pump would drain the filter toward ground.

The cold start in the top-level testbench, at 27.2 in the high mode with spread on, raises lock 28.2 µs after
reset is released. The lock flag comes 4 µs of settle step and two 256-cycle windows after the release. The
specification's cold-start row is taken on the loop model as the time to a settled frequency and phase (see the
loop model's document), which the logic bench gives as 21 to 22 µs on the parameter sets of all three corners.

## Band search

The search aims at the middle of the spread, N_t = N × (1 - depth/2) with N the channel word, or N itself with
spread off. A 1 µs window at divide-by-16 gives 125 × N_t / 16 counts at the target. Each count is compared with
the target in units of 2^-12 of a count, from N_t rounded to 8 fraction bits.

The binary part runs at the preset's middle level. It keeps bit k of the code when the trial code counts above
the target, from bit 3 down to bit 0, so it ends on the highest code c whose frequency at the middle level is above
the target. Codes c and c + 1 (14 and 15 when c is 15) are then counted at the bias block's low and high preset
levels (preset_low, preset_high), 2 µs at each, in the order c low, c high, c + 1 high, c + 1 low. The two counts
of a code add up to a 4 µs count at the middle of its range, and the code whose sum lies nearer four times the
1 µs target is kept. Its distance from the target must be at most 1/128 of the target count (0.78%), which is
half a bank step plus the counting error of one count in the 4 µs sum (0.16%, 0.14 step). A larger distance means
that no code reaches the channel, and the sequencer sets cal_fail and unreachable and turns the oscillator and the
pump off.

Every level change is followed by a guard of 125 reference cycles (1 µs, parameter LEVEL_GUARD_CYCLES) before a
count starts, twice the 0.5 µs that the model's preset_settle gives for vctrl to come within 2 mV of a new level
after a step from the low to the high level. A code change at a fixed level keeps the 4-cycle guard. If the
preset's bench shows a slower settle at some corner, the guard must grow with it.

The cold start's budget from reset release, in the loop model's trace at 27.2 on the typical set (`start_trace`
at commit 26872e9), is 2.2 µs of bias and mode start, 1.2 µs of mode check, 4.3 µs of binary search, 11.2 µs of
compare (four 2 µs counts, three 1 µs guards and a code guard) and 1.2 µs of return to the middle level and
modulator lead, so the preset falls at 20.0 µs. The loop is settled from the next whole window, 21.0 µs (22.0 µs
in the low mode), which leaves 8 µs of the specification's 30 µs, or 6.5 µs after one mode retry. The lock flag
follows at 28.3 µs, after the 4 µs settle step and two 256-cycle windows.

## Pump trim

The pump code is base(mode) × (N0/N)² rounded to the nearest code and limited to 8 to 31, with N0 = 20.0 in the
low mode and 27.2 in the high mode. It is computed from the channel word as written, without the spread. The
arithmetic rounds N to 8 fraction bits and forms floor(2 base N0² / N²) by shift-and-add and a restoring divider,
so the code is off by one only where the formula lies within about 0.01 of a half. Both bases reset to 25, which
puts the model's bandwidth near the middle of 1.875 to 3.125 MHz in both modes at every corner on the pump's
charge gain at the bias block's current (the note on the loop model's pump gain). The trim follows the channel
word alone. Whether it holds the bandwidth over the 5:1 change of Kvco with temperature is a question for the
loop model.

## Lock detection

The lock detector runs once the settle step is over. It counts clk_div over back-to-back 256-cycle reference
windows through the same counter as the search. A window is good when the count is 255 to 257 and phase_error
was low from the request to the result. Lock is declared after two good windows in a row and cleared after any
window that is not good. A loop with a dead pump 0.3% from its target passes the count but not the flag, so it
never reports lock.

## Reference watchdog

A flop on clk_ref toggles on every second reference edge, and the watchdog watches the toggle on clk_div through
two flops. When it has not moved for 27 cycles, ref_lost is set 30 to 32 clk_div cycles after the last reference
edge. A toggle on every edge would alias in lock, where clk_div samples it once a period and the modulator can
leave the divider edges alternately just before and just after the reference edges (see the note on the
watchdog's false flag). ref_lost clears lock and forces the pump code to 0 at once, without
clk_ref, and holds the cancellation code at 0 with the gain frozen.

When the reference returns, the clk_ref side sees the flag through two flops, puts the sequencer back to the
start of the settle step with the band and pump trim kept, and echoes the flag back as the acknowledge. The
watchdog clears ref_lost only on that acknowledge, so a short return of the reference always restarts the settle
step. If the reference stops during the search, the calibration restarts from the mode-off step instead.

## Modulator and spread profile

`mash111` is the MASH 1-1-1 described in the note on the MASH 1-1-1 modulator. It is held in reset, which gives
P = 0 and divide-by-16, until the settle step starts. It then takes the word from the spread profile.

The profile subtracts the triangle from the whole word N_int.F, never from F alone. Its accumulator holds the word
with 4 more fraction bits and moves by the step for SPREAD_HALF_PERIOD clk_div cycles down and as many up, so it
returns exactly to N. The step is 16 × N × depth / SPREAD_HALF_PERIOD in units of 2^-24, rounded down. The accumulator
is split at bit 16 and its upper part takes the carry a cycle later, which keeps every adder within 16 bits at
the 4 ns clk_div budget. In lock clk_div averages 125 MHz, so 2000 cycles give 31.25 kHz.

Clearing spread_on lets the current triangle finish and stops the profile at N. A new depth or half-period is taken
at the top of the triangle, together with the step that the channel arithmetic made from it. While the modulator
is held, the profile sits at the top with the latest published settings.

## Cancellation

The residue from the MASH (oscillator periods, 9 fraction bits) is multiplied by the gain (DAC units per period,
8 fraction bits) and limited to ±62 units. It is then rounded with first-order error feedback, which keeps the
summed rounding error within one unit and leaves the 63rd code for the feedback. The code c goes out as source
units res[5:0] = 31 - floor(c/2) and sink units res[11:6] = 31 + ceil(c/2), so the sink takes c units more
than the source for a positive residue, because a late divider edge gives an up pulse. Both halves run in every
window and add up to 62 or 63 units, so a source stronger than the sink adds a fixed charge, which the loop's
static phase takes up, rather than one that follows the residue's magnitude. While the cancellation is off both
halves are 0. The residue carries 9 fraction bits rather than 6, because its own rounding error
reaches the loop unshaped and uncancelled.

The residue shown after rising edge k belongs to divider edge k + 2. Its code is registered on edge k + 1 and
launched on the falling edge between k + 1 and k + 2, so it holds from before that edge's window until the next
falling edge. The code is stable through the window when qwin closes before clk_div falls again. The divider
output is high for 8 oscillator cycles, at least 3.13 ns in the low mode and 2.30 ns in the high mode, and its
rising edge can lead the reference edge by up to 2 oscillator periods (0.57 ns in the high mode), so clk_div
falls no sooner than 1.7 ns after the reference edge. qwin is 0.59 ns wide at typical and 0.83 ns at slow, which
leaves about 0.9 ns of margin. The cancellation testbench moves every divider edge by its own phase error and
counts no code change in 4000 windows of 0.9 ns at either mode's shortest high time, and 322 changes with a
2.0 ns window in the high mode. With the earlier 3.5 ns window and a 2.35 ns high time it counts 999 changes in
1000 windows.

The gain starts from the mode's GAIN_START register times the pump code when the modulator starts, since the
right gain is the pump current times the oscillator period over the DAC's charge a code, and the pump code
carries the current. The registers' reset values are the design values at each mode's centre channel (100 µA a
pump code for 0.4 and 0.294 ns, over 43.1 fC a DAC code). One gain serves both signs of the code. A gain for each
sign was tried in the loop model and wandered, because the loop's static phase takes up most of an imbalance
between them (jitter_cancellation_timing.md). The split into source and sink units above is what removes the
imbalance's effect instead.

The gain adapts by sign-LMS. The comparator's decision for the window at divider edge m is taken on edges m + 1
and m + 2 through two flops and meets the code launched for that window, delayed to edge m + 3. Agreement of the
comparator with the code's sign means that the DAC took too little, so the gain rises by the step, otherwise it
falls. Windows with a zero code are skipped. The error is the net-charge comparator and never
`early`, whose sign is the residue's whatever the gain, so it would drive the gain to a limit.

The path from the residue through the product and the rounding to the code register is longer than one 4 ns
clk_div cycle. It must be given a two-cycle exception in the flow, which holds because the cancellation starts
only after the search, when clk_div stays within a few percent of 125 MHz.

## Rules from the design review

| Rule | Status in the logic |
|---|---|
| The search aims at N × (1 - depth/2) | met |
| Each code is compared at the middle of its own range | met by counting both neighbours at the preset's low and high levels (see Band search); the levels' settling is the model's default until the preset's bench gives it |
| Icp = base(mode) × (N0/N)² from the channel word, in 100 µA steps | met, though the check against the Kvco drift over temperature needs the loop model |
| The triangle is subtracted from the whole N_int.F word | met |
| A watchdog on clk_div clears lock, holds the pump off and sets ref_lost, and the sequence resumes at the settle step | met |
| The low mode starts pair A at the PTAT start code and ramps the tail, a mode change restarts from zero tail, three tries, then cal_fail | met |
| Lock also needs the phase-error flag low throughout both windows | met, and the logic bench shows that an open loop whose count passes never locks, though the flag has no source in the detector yet |
| The LMS error is the net-charge comparator after qwin, never `early` | met, though the comparator is not in the pump yet |
| The scaled residue is rounded with first-order error feedback, with one code of range kept for it | met, and its share of the jitter is left to the model |
| The DAC code never changes while qwin is open | met by the 0.59 ns window (0.83 ns at slow) against a divider that falls at least 1.7 ns after the reference edge (tb_thudra_cancel and the model's count) |
| The DAC code is launched on the falling clk_div edge and held through qwin | met, see Cancellation |

## Clock-domain crossings

| Signal | From | To | Method |
|---|---|---|---|
| Reset release | rst_n | clk_ref, clk_div | two-flop reset synchroniser each |
| Modulator run, cancellation run, adapt_on | clk_ref | clk_div | two flops each |
| Channel word, profile step, half-period, spread_on, gain start, LMS step (74 bits) | clk_ref | clk_div | toggle handshake, the first four as the channel arithmetic published them |
| Adapted gain (13 bits) | clk_div | clk_ref | toggle handshake |
| Count gate | clk_ref | clk_div | two flops |
| Count held flag | clk_div | clk_ref | two flops, and the count bus is read only while it is held |
| Reference toggle | clk_ref | clk_div | two flops |
| ref_lost | clk_div | clk_ref | two flops |
| Acknowledge of ref_lost | clk_ref | clk_div | two flops |
| early, phase_error | analog | clk_ref | two flops each |
| charge_up | analog | clk_div | two flops |

The flow needs these constraints: a false path into the first flop of every synchroniser, a maximum delay of one
destination period on the handshake buses and the count bus, and the two-cycle path in the cancellation.

## Modules

| Module | Clock | Function |
|---|---|---|
| `thudra_ctrl` | both | top, reset synchronisers, counter sharing, output gating |
| `thudra_regs` | clk_ref | register block with clamping |
| `thudra_channel_math` | clk_ref | search target, pump trim, and the profile's settings with their step |
| `thudra_sequencer` | clk_ref | bias, mode start and check, band search, settle |
| `thudra_cycle_counter` | both | clk_div count over a window of reference cycles |
| `thudra_lock_detect` | clk_ref | lock and loss of lock |
| `thudra_ref_watchdog` | both | reference watchdog |
| `thudra_spread_profile` | clk_div | triangle on the whole word |
| `mash111` | clk_div | MASH 1-1-1 |
| `thudra_cancel` | clk_div | DAC code with error feedback, sign-LMS gain |
| `thudra_handshake` | both | toggle handshake for a bus |
| `thudra_sync` | either | two-flop synchroniser |

`rtl/mash_cosim.sv` wraps `mash111` for co-simulation in ngspice and is not part of the control logic.

## Verification

`make rtl-test` compiles every file in `rtl/` except the co-simulation wrapper with each testbench and reset test
in `tests/rtl/` and runs them in Icarus. `make logic-reset` runs the reset test of `thudra_ctrl` and prints the
number of unknown output samples. Every testbench is deterministic, with fixed seeds and run lengths counted in
cycles.

| Testbench | What it checks | Result |
|---|---|---|
| tb_thudra_sync | reset values, two-edge latency, asynchronous reset | 6 passed, 0 failed |
| tb_thudra_handshake | no mixed word and the last value delivered, at 246, 125.3 and 40 MHz | 11 passed, 0 failed |
| tb_thudra_cycle_counter | count within one of the ratio from 62.5 to 246 MHz, saturation, stopped and restarted divider, aborted window | 20 passed, 0 failed |
| tb_thudra_ref_watchdog | no false flag in 2000 cycles of a locked divider whose edges come alternately 0.3 ns before and 0.5 ns after the reference edges, nor at 100 to 246 MHz, flag within 32 clk_div cycles (30 and 31 seen), held for 5 µs, cleared by the acknowledge | 26 passed, 0 failed |
| tb_thudra_lock_detect | lock after the second good window and not the first, loss after one bad window, 257 and 258 counts, dead pump 0.3% off with the flag | 14 passed, 0 failed |
| tb_thudra_regs | reset values (both start gains among them), read-back, channel windows in both modes, every clamp and the sticky flag | 104 passed, 0 failed |
| tb_thudra_channel_math | pump trim at N = 19.52, 20.0, 20.48, 26.56, 27.2 and 27.84 for five bases against the formula, target and step | 48 passed, 0 failed |
| tb_thudra_sequencer | search on a behavioural oscillator at three corners in each mode, four 1 µs windows at the middle level and four 2 µs windows at low, high, high and low, a 1 µs guard after each level change, the preset falling 20 cycles after the modulator starts and 1 µs after the middle level returns, the code kept by its range middle when the levels move a code by 0.9 and 0.1 of a step, mode start order, a wrong first start, three failed tries, start at full tail, unreachable targets, settle, ref_lost, restart, mode change, and a new search on a spread change in lock | 133 passed, 0 failed |
| tb_thudra_spread_profile | exact triangle on the whole word at N = 20.000, 20.05 and 27.05, mean ratio of each eighth and of the period with the MASH, no wrap, stop and new depth at the top | 29 passed, 0 failed |
| tb_thudra_spread_writes | `thudra_ctrl` with the modulator forced on and SPREAD_DEPTH, SPREAD_HALF_PERIOD and spread_on written at points spread over a running triangle, from 1 to 400 clk_div cycles before its top and 1 to 300 after it: at 27.2 with the reset depth and the half-period alternating 250 and 2000, and at 27.84 and 19.52 with depths of 200 to 655 and half-periods of 250 to 3000; every bottom within the step's rounding of N (1 − depth) for a register state with that half-period (worst 1.4e-4 of N), every top at N, the modulus inside 16..31 (24..31 and 16..23 seen) | 12 passed, 0 failed |
| tb_thudra_cancel | code changes only on falling edges and never in a 0.9 ns window (above qwin at slow) at 50% duty and at each mode's shortest divider high time (3.13 ns at 20.48, 2.30 ns at 27.84) with every divider edge moved by its own phase error, and 322 changes in 4000 windows of 2.0 ns seen in the high mode, code against each edge's own phase, error feedback, source and sink adding up to 62 or 63 units in every window, limit at 62, LMS from 6.0 and 24.0 to 13.85 and 13.84 (13.9 expected) with 27.5 dB of cancellation, runaway to 0.02 when fed `early`, 999 changes in 1000 windows seen with the earlier 3.5 ns window, hold | 23 passed, 0 failed |
| tb_thudra_ctrl | cold start to the lock flag in 28.26 µs, divide-by-16 through the search, the divider at the channel for 14 reference cycles before the preset falls with the middle level held 145 cycles, reference stopped for 5 µs and relock 8.28 µs after its return, low-mode channel with the gain started at 950 × 25 / 1024 = 23.193, gain adaptation in lock from 16.76 to 17.43 against the testbench's 17.10, dead pump, unreachable channel, clamped channel | 32 passed, 0 failed |
| tb_mash111 | the MASH alone | 40 passed, 0 failed |
| reset_mash111 | the MASH reset | 10 passed, 0 failed |
| reset_thudra_ctrl | no unknown output through power-up, release between edges, on an edge, with clk_div stopped and with both clocks stopped, mid-cycle reset, stopped reference | 14 passed, 0 failed, 0 unknown output samples |

Synthesis was checked with `yosys -p "plugin -i slang; read_slang <every rtl file but the wrapper>; hierarchy
-top thudra_ctrl; proc; check -assert; synth -top thudra_ctrl; stat"`. At commit 25e9954 it passes with no latch
and gives 6886 generic cells, 1237 of them flip-flops. `verilator --lint-only -Wall --top-module thudra_ctrl`
gives five warnings, the same five as before the two-level search (unused low bits of the start-gain product and
of the DAC's unit sums, and the start-gain product's width), none in the search, the profile's settings or the
release. The logic has not been mapped to the kit's cells or timed, because the flow is not set up yet.

## Logic bench

The logic bench closes `thudra_ctrl`, Verilated, around the event-driven loop model of `doc/model.md` and checks
what the logic does with a loop that answers it. You run it from the top of the tree:

    make logic-bench
    build/bin/logic_bench [PARAMETER_FILE [DRIFT_FILE]]

Without an argument it reads the parameter sets of the three corners, `tests/cases/model_parameters_tt.txt`,
`_slow.txt` and `_fast.txt`, with the drift data `tests/cases/vco_drift_tt.txt`, `_slow.txt` and `_fast.txt` (see
Parameter sets). The channel cases run on the typical set and the cases of the calibrated loop on all three. With
a parameter file it runs every case on that one set, with the typical drift data unless a drift file is given.
It prints each case and each check with its bound on standard error as it runs, then the failed cases by name,
then `failures = N` and `unreachable_flagged = M` on standard output. N counts failed checks, and a case that
throws (a register read that does not return, a table that does not fit the case) counts as a failure. M counts
the unreachable cases in which the logic set cal_fail and the unreachable flag and never asserted lock. A missing
or garbled parameter or drift file stops the bench with a message and exit status 1, with no figures.

Every case starts from reset with the logic's register defaults (spread on at 0.50%, cancellation and adaptation
on) and writes its channel during the bias step. The first reference edge comes 4 ns after reset release, and
times are counted from the release. The model clamps the pump node at ground and the 1.2 V supply, holds the
oscillator at a table's end value outside 0.3 to 0.9 V, and cuts a dn pulse at phase_error_threshold.

### Cold-start checks

Every case that starts the loop makes the cold-start checks. The figure is the time from reset release to a
settled loop, as the loop model's document defines it: every 125-cycle window to the end of the run keeps the
oscillator within 50 ppm of the modulator's word and the divider's mean lag within 20 ps of its final value, and
the run goes on for at least 10 µs after that time. It must be at most 30 µs, the specification's cold-start row.
Windows are counted from reset release, so the figure falls on a whole microsecond (plus the 4 ns offset). The
lock flag must also rise, and its time is printed. The other checks are cal_done 1 and cal_fail 0, the mode's own
pair alone, a code whose frequencies over the table's vctrl range include the search target N × (1 − depth/2),
and the release order: the divider at a modulus other than 16 for at least 8 reference cycles before the preset
falls, with the preset at its middle level.

### Cases

| Case | Setting | Checks and bounds |
|---|---|---|
| cold_start (6) | 19.52, 20.0 and 20.48 in the low mode, 26.56, 27.2 and 27.84 in the high mode | the cold-start checks; lock held for 5 µs |
| spread (3) | 20.000 and 20.05 low, 27.05 high | the cold-start checks; lock held for 40 µs; peak down-spread of 64-cycle means 0.45 to 0.55% below N × 125 MHz; mean over 4000 reference cycles 0.23 to 0.27% below it |
| unreachable_high_above, unreachable_low_below | every code of the mode scaled so that the target lies 2% outside all of them | cal_fail within 30 µs; STATUS unreachable set and mode_fail clear; no lock and cal_done 0; tail 0, both pairs off and pump code 0 |
| mode_retry_low | 20.0 low, the first start of pair A runs in the high mode | the cold-start checks; CALIBRATION shows one failed try; mode_fail clear |
| lock_needs_phase_error | high mode, spread off, N placed 0.2% below the frequency of its code at the preset voltage | with the pump on, the cold-start checks; with the pump and DAC codes held at 0 from cal_done on, the same code, every 256-cycle window counting 255 to 257, and no lock over 40 µs |
| register_clamps | out-of-range writes to every register with a range during the bias step, and an in-range write after most | read-back at the range's end, the clamped flag and its clearing; the loop at 27.84 with the depth clamped to 1.0%, with the cold-start checks and a peak down-spread of 0.90 to 1.10% |
| worst_placed (2 a corner) | each mode at the channel whose target lies halfway between the range middles of two neighbouring codes, the pair nearest the window's middle, spread on | the cold-start checks; lock held over a 40 µs triangle; vctrl inside the table's 0.3 to 0.9 V throughout; peak down-spread 0.45 to 0.55% |
| code_held_over_temperature (4 a corner) | each mode at its worst-placed channel on the table at −40 °C, swept to 125 °C, and at 125 °C swept to −40 °C | the cold-start checks at the pick temperature; through a 40 µs sweep and 10 µs after it, lock never drops, the code and cal_done hold, the sequencer stays in run (8), and vctrl stays inside 0.3 to 0.9 V |
| reference_stopped (1 a corner) | 27.2 high, the reference stopped for 5 µs at 40 µs | lock before the stop; vctrl's shift at the moment ref_lost rises against its mean over the microsecond before the stop under 20 mV; the pump stopped at most 2 divider cycles after the first missing reference edge; 0.5 µs into the stop ref_lost 1, lock 0 and pump code 0; no lock during it; relock within 12 µs of the return on the same code with no new search |
| spread_writes_in_lock (1 a corner) | 27.2 high, SPREAD_DEPTH written to 500 (0.763%) in lock, then spread_on cleared | each write starts one new search and the loop locks again within 40 µs; after the depth write, the code holds the new target and the profile's bottom (peak down-spread) lies within 10% of the new depth; after spread off, the mean frequency over the last 8 µs lies within 50 ppm of N |

The 30 µs bound is the specification's cold-start row. The spread bounds are its 0.50% ±0.05% row, and the mean
is half the depth with the same relative margin. The 20 mV and two-cycle bounds for the stopped reference, and
the span that placement, spread and drift need, come from the review of the calibrated loop.

### How the cases are built

The temperature cases scale every code of a mode by the drift of that corner's search code, from the drift file,
as a fraction of its frequency at the parameter set's own temperature (27 °C at typical, 125 °C at slow and −40 °C
at fast) at vctrl 0.3, 0.6 and 0.9 V, linear between those points and held beyond them. Every code is taken to
drift like the search code, because only that code was simulated over temperature. The channel is placed worst
on the table at the pick temperature. The sweep blends the two tables in 200 steps over 40 µs, far faster than a
die can change temperature, so it is harder on the loop than the real drift.

The loop is held open for `lock_needs_phase_error` by a wrapper that holds the pump and DAC codes at 0 once
cal_done rises, and `mode_retry_low` uses the same wrapper to show the high mode to the model while pair A is
started the first time. The reference stop is the model's. Its shift is read at the reference edge sample nearest
ref_lost, after the bench has stepped the loop in 0.5 ns steps, and its stop time is the moment the detector cut
the dn pulse that the first missing reference edge left on.

A check that cannot be evaluated is a failure, never a pass. The profile taken from the fraction alone (planted
as `fault_spread_fraction`) fails the spread cases, the typical worst-placed cases and the spread-write cases,
which pass without it (see Results). The bench prints `failures = 7` on the design as it stands, so the fault is
told by the cases it adds, not by a count above zero.

### Parameter sets

The bench has no transistor corner, so it reads committed parameter files. The three are copies of the
`model_parameters.txt` files that `characterise blocks` wrote at typical, slow and fast in run S8 (`.ci/run` at
commit e403f48), from the schematic with no extracted parasitics. The preset's low and high levels and its
settling time (preset_low_voltage, preset_high_voltage, preset_settle) were added to each by hand at the model's
defaults of 0.35 V, 0.85 V and 0.5 µs, because no bench gives them yet, and each file's header says so.

The slow and fast drift files were written by `tools/logic_drift_cases.sh` from the logs of
`tools/vco_drift.sh build/drift_slow slow` and `tools/vco_drift.sh build/drift_fast fast` at commit 8934d41 (the
oscillator at the corner's process and supplies, −40, 27 and 125 °C). Each holds the code that the drift script
picks at 27 °C in each mode (low 3 and high 3 at slow, low 12 and high 12 at fast) at 0.3, 0.6 and 0.9 V. The
typical file holds the figures of the note on bank code drift over temperature (low code 8 and high code 7).
To refresh a corner, you run the script and the generator:

    tools/vco_drift.sh build/drift_slow slow
    tools/logic_drift_cases.sh build/drift_slow.log slow 125 "tools/vco_drift.sh build/drift_slow slow" COMMIT \
        > tests/cases/vco_drift_slow.txt

### Results

These are model figures from `build/bin/logic_bench` at commit 9f5aada on the three parameter sets above, with the
reference-stop shift from the next commit, which takes vctrl's mean over time rather than at the reference edges.
It printed `failures = 7` and `unreachable_flagged = 2`, from six failed cases, and took 34.1 s of CPU (38.8 s
with the time mean).

| Case | Result |
|---|---|
| cold_start, low mode | settled at 22.0, 22.0 and 21.0 µs, lock flag at 28.5 µs |
| cold_start, high mode | settled at 21.0 µs, lock flag at 28.2 to 28.3 µs |
| spread at 20.000, 20.05 and 27.05 | peak down-spread 0.5005, 0.5008 and 0.4998%, mean 0.2500, 0.2500 and 0.2501% |
| unreachable cases | cal_fail with the unreachable flag, no lock |
| mode_retry_low | settled at 23.0 µs, lock flag at 30.0 µs, one failed try |
| lock_needs_phase_error, register_clamps | passed; peak down-spread 0.9962% at 27.84 with the depth at 1.0% |
| worst_placed, typical | low N = 20.0427, vctrl 0.614 to 0.851 V; high N = 27.0669, 0.637 to 0.829 V; both passed |
| worst_placed, slow | low N = 19.9791, 0.656 to 0.874 V; high N = 27.2069, 0.370 to 0.556 V; both passed |
| worst_placed, fast | low N = 20.0628, 0.582 to 0.821 V; high N = 27.1491, 0.594 to 0.797 V; both passed (the low case lost lock once before the watchdog's fix, see the note on the watchdog's false flag) |
| code_held_over_temperature, typical | low −40 to 125 °C **fails**: vctrl reaches 1.164 V and lock drops; high −40 to 125 °C **fails**: vctrl reaches 0.935 V, lock held; both 125 to −40 °C cases pass (0.557 to 0.814 and 0.567 to 0.785 V) |
| code_held_over_temperature, slow | all four pass, vctrl within 0.335 to 0.803 V |
| code_held_over_temperature, fast | low −40 to 125 °C **fails**: vctrl reaches 0.934 V, past the table's end, though lock holds; the other three pass (0.312 to 0.884 V) |
| reference_stopped | **fails** at every corner: vctrl moved −27.6, −30.2 and −27.8 mV (tt, slow, fast) by the time ref_lost rose, 240 ns after the missing edge; the pump stopped 0.31 to 0.32 divider cycles after it; relock 8.30 µs after the return on the same code |
| spread_writes_in_lock | passed at every corner: lock again 26.0 µs after each write, bottom 0.7608, 0.7604 and 0.7614% against 0.7629% |

The temperature failures are the span shortfall of the review's finding 26: at typical and fast the worst-placed
low-mode channel, picked cold, needs more varactor range than its code has once the die is hot. The reference-stop
failures come from the dn pulse that the detector lets through before it holds. At pump code 25 (2.5 mA) the
pulse takes 15.8 mV a nanosecond from the filter's 158 pF until the pump node reaches ground, about 1.4 ns in,
and 3.9 mV a nanosecond after that through R2 and R3. The bound of 20 mV therefore needs a timer of about 1.25 ns
at this code. The same bench on the typical set with the timer set by hand gave −23.6 mV at 1.5 ns, −20.4 mV at
1.3 ns (and a worst-placed low-mode case that no longer held lock) and −18.8 mV at 1.2 ns, where the low-mode cold
starts no longer locked because their pulses in lock outlast the timer. On this filter and pump code no timer
meets both, so the bound needs a smaller pump current when the reference goes, or a shorter largest pulse in lock,
and the cases must be run again on the detector's measured threshold. 
With `fault_spread_fraction` applied to a copy of the tree at commit 9f5aada and built there, the bench printed
`failures = 42` from 20 failed cases (44.1 s of CPU). Fourteen of them pass without the fault: cold_start at 20.0,
all three spread cases, mode_retry_low, both typical and the fast low-mode worst-placed cases, the spread-write
case at every corner, and three temperature cases (low cold to hot at slow, low and high hot to cold at fast).

## Open items

- The preset's levels and settling time in the parameter sets are the model's defaults, not bench figures.
- The reference-stop cases miss their 20 mV bound until the detector's timer is shortened and measured.
- The worst-placed low-mode channel picked at −40 °C does not hold at 125 °C at typical and fast.
- The DAC's charge a code departs from a line by 9% at typical, which the model leaves out.
- The pump has no net-charge comparator and the detector in this tree has no phase-error output yet, so charge_up
  and phase_error have no source in the circuits.
