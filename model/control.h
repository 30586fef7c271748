// Control logic as the loop sees it
#pragma once
#include <cstdint>
#include <deque>
#include <memory>
#include <utility>
#include <vector>

namespace thudra {

struct ControlOutputs {
    int p = 0;
    int band = 8;
    bool mode_a = false;
    bool mode_b = false;
    int tail = 0;
    int code = 0;
    int res = 0;
    bool preset = false;
    bool preset_low = false;
    bool preset_high = false;
    bool en = false;
    bool lock = false;
    bool cal_done = false;
    bool cal_fail = false;
    bool ref_lost = false;
    double ratio = 0;  // the modulator's word N_int.F after the profile, 0 where the logic does not show it

    bool oscillating() const { return en && tail != 0 && (mode_a != mode_b); }
    // DAC source and sink units, and the signed code, positive to source
    int dac_source() const { return res & 63; }
    int dac_sink() const { return (res >> 6) & 63; }
    int dac() const { return dac_source() - dac_sink(); }
};

struct ControlInputs {
    bool early = false;
    bool charge_up = false;
    bool phase_error = false;
};

class LoopControl {
public:
    virtual ~LoopControl() = default;
    virtual void reference_edge(bool level, const ControlInputs& inputs) = 0;
    virtual void divider_edge(bool level, const ControlInputs& inputs) = 0;
    virtual const ControlOutputs& outputs() const = 0;
};

// Settings held constant, for runs of the loop without the logic
class FixedControl : public LoopControl {
public:
    explicit FixedControl(const ControlOutputs& outputs) : outputs_(outputs) {}
    void reference_edge(bool, const ControlInputs&) override {}
    void divider_edge(bool, const ControlInputs&) override {}
    const ControlOutputs& outputs() const override { return outputs_; }

private:
    ControlOutputs outputs_;
};

// thudra_ctrl, Verilated, held in reset until release()
class ControlLogic : public LoopControl {
public:
    ControlLogic();
    ~ControlLogic() override;

    void release();
    void write(int address, uint16_t data);

    // Queue a read behind the writes; each result lands in reads() as (address, data)
    void read(int address);
    const std::vector<std::pair<int, uint16_t>>& reads() const { return reads_; }

    void reference_edge(bool level, const ControlInputs& inputs) override;
    void divider_edge(bool level, const ControlInputs& inputs) override;
    const ControlOutputs& outputs() const override { return outputs_; }


private:
    struct Model;
    std::unique_ptr<Model> model_;
    ControlOutputs outputs_;
    struct Access {
        int address;
        uint16_t data;
        bool read;
    };
    std::deque<Access> writes_;
    std::vector<std::pair<int, uint16_t>> reads_;
    bool writing_ = false;
    int edges_since_release_ = -1;

    void settle(const ControlInputs& inputs);
};

// Channel word N_int.F in the 5.20 form of CHANNEL_FRACTION and CHANNEL, with the mode bit
struct ChannelWords {
    uint16_t fraction = 0;
    uint16_t channel = 0;
};
ChannelWords channel_words(double n, bool high_mode);

}  // namespace thudra
