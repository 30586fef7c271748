// Block, pump and loop benches
#pragma once
#include "bench.h"

namespace thudra {

// Oscillator, divider and bias benches; the blocks configuration's figures
void run_blocks(const Corner& corner, Figures& figures);

// The divider part of the blocks bench alone: divider, outbuf and lvl_up, with the lv list
void run_divider_blocks(const Corner& corner, Figures& figures);

// Phase detector, pump and filter around the measured oscillator gain
void run_pfdcp(const Corner& corner, Figures& figures);

// Settling run and ten transistor cycles at channel N = 27.2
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
