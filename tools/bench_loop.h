// Block, pump and loop benches
#pragma once
#include <string>

#include "bench.h"

namespace thudra {

// Oscillator, divider and bias benches; the blocks configuration's figures
void run_blocks(const Corner& corner, Figures& figures);

// The divider part of the blocks bench alone: divider, outbuf and lvl_up, with the lv list
void run_divider_blocks(const Corner& corner, Figures& figures);

// Phase detector, pump and filter around the measured oscillator gain
void run_pfdcp(const Corner& corner, Figures& figures);

// Channel of the loop bench, its modulator word, mode and pump code
// The pump code follows the logic's trim rule, base x (N0 / N)^2 with N0 = 20.0 in the low mode and 27.2 in the
// high mode. The bench's base is the logic's reset base, 25, which puts the pump's charge gain back where the
// filter was sized (finding 23), so the transistor loop runs at the product's loop gain.
constexpr int loop_pump_base = 25;

struct LoopChannel {
    double n = 0;               // N as the 20-bit word gives it
    int integer = 0;
    int fraction = 0;           // in units of 2^-20
    bool low_mode = false;
    int pump_code = 0;
    double hz() const { return n * reference_hz; }
};

// Channel from its decimal N; throws for text that is not a number, an N in neither mode's range or a base
// outside 8 to 31
LoopChannel loop_channel(const std::string& text, int pump_base = loop_pump_base);

// Channel from THUDRA_LOOP_CHANNEL (N = 27.2 when it is not set) and pump base from THUDRA_LOOP_PUMP_BASE (20)
LoopChannel loop_channel_from_environment();

// Settling run and ten transistor cycles at the channel of THUDRA_LOOP_CHANNEL (N = 27.2 without it)
void run_loop(const Corner& corner, Figures& figures);

// Stand-ins and the ten-cycle run's start without the two long runs, to compare the stand-ins between versions
void run_loop_fits(const Corner& corner, Figures& figures);

// The loop model on the settling run's conditions, in the folder of a finished loop run, against that run
void run_loop_agreement(const Corner& corner, Figures& figures);

// Settling run against a run at half its step ceiling; figure step_check_pass is 1 when they agree
void run_loop_step_check(const Corner& corner, Figures& figures);

// Ten transistor cycles from the table's lock voltage against the same at half the step ceiling
void run_loop_tencycle_check(const Corner& corner, Figures& figures);

}  // namespace thudra
