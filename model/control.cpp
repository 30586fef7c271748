// Verilated control logic
#include "model/control.h"

#include <cmath>
#include <stdexcept>

#include "Vthudra_ctrl.h"
#include "Vthudra_ctrl___024root.h"
#include "verilated.h"

namespace thudra {

struct ControlLogic::Model {
    VerilatedContext context;
    std::unique_ptr<Vthudra_ctrl> top;
    Model()
    {
        context.randReset(1);
        top.reset(new Vthudra_ctrl(&context));
    }
};

ControlLogic::ControlLogic() : model_(new Model)
{
    auto& top = *model_->top;

    // Start from ones and pull reset low, which resets every flop through its asynchronous input
    top.rst_n = 1;
    top.clk_ref = 0;
    top.clk_div = 0;
    top.eval();
    top.rst_n = 0;
    top.clk_ref = 0;
    top.clk_div = 0;
    top.we = 0;
    top.addr = 0;
    top.wdata = 0;
    settle(ControlInputs());
}

ControlLogic::~ControlLogic()
{
    model_->top->final();
}

void ControlLogic::release()
{
    edges_since_release_ = 0;
    model_->top->rst_n = 1;
    settle(ControlInputs());
}

void ControlLogic::write(int address, uint16_t data)
{
    writes_.push_back(Access{address, data, false});
}

void ControlLogic::read(int address)
{
    writes_.push_back(Access{address, 0, true});
}

void ControlLogic::settle(const ControlInputs& inputs)
{
    auto& top = *model_->top;
    top.early = inputs.early;
    top.charge_up = inputs.charge_up;
    top.phase_error = inputs.phase_error;
    top.eval();

    outputs_.p = top.p;
    outputs_.band = top.band;
    outputs_.mode_a = top.mode_a;
    outputs_.mode_b = top.mode_b;
    outputs_.tail = top.tail;
    outputs_.code = top.code;
    outputs_.res = top.res;
    outputs_.preset = top.preset;
    outputs_.preset_low = top.preset_low;
    outputs_.preset_high = top.preset_high;
    outputs_.ratio = top.rootp->thudra_ctrl__DOT__profile_word / 1048576.0;
    outputs_.en = top.en;
    outputs_.lock = top.lock;
    outputs_.cal_done = top.cal_done;
    outputs_.cal_fail = top.cal_fail;
    outputs_.ref_lost = top.ref_lost;
}

void ControlLogic::reference_edge(bool level, const ControlInputs& inputs)
{
    auto& top = *model_->top;

    // Present a queued write for one rising edge, set up on the falling edge before it, once the register
    // block is out of its reset synchroniser
    if (level && edges_since_release_ >= 0)
        ++edges_since_release_;
    if (!level && edges_since_release_ >= 4) {
        if (writing_) {
            writes_.pop_front();
            writing_ = false;
        }
        if (!writes_.empty()) {
            top.addr = static_cast<uint8_t>(writes_.front().address);
            top.wdata = writes_.front().data;
            top.we = !writes_.front().read;
            writing_ = true;
        } else {
            top.we = 0;
        }
    }
    top.clk_ref = level;
    settle(inputs);

    // Take the read data of the address sampled on this edge
    if (level && writing_ && writes_.front().read)
        reads_.emplace_back(writes_.front().address, top.rdata);
}

void ControlLogic::divider_edge(bool level, const ControlInputs& inputs)
{
    model_->top->clk_div = level;
    settle(inputs);
}

ChannelWords channel_words(double n, bool high_mode)
{
    if (!(n >= 16 && n < 32))
        throw std::invalid_argument("channel word must lie in 16 to 32");
    auto word = static_cast<uint32_t>(std::llround(n * 1048576.0));
    ChannelWords words;
    words.fraction = static_cast<uint16_t>(word & 0xFFFF);
    words.channel = static_cast<uint16_t>(((word >> 16) & 0xF) | (((word >> 20) & 0x1F) << 4) | (high_mode ? 1 << 12 : 0));
    return words;
}

}  // namespace thudra
