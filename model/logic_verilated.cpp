#include <cmath>

#include "Vpll_control.h"
#include "logic.hpp"
#include "verilated.h"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vpll_control(context_.get())) { power_up(); }
    ~VerilatedLogic() override { top_->final(); }

    LogicOutputs evaluate(const LogicInputs& in, double time) override {
        context_->time(static_cast<uint64_t>(std::llround(time * 1e12)));
        top_->ref_clock = in.ref_clock;
        top_->div_clock = in.div_clock;
        top_->phase_ok = in.phase_ok;
        top_->reset_n = in.reset_n;
        top_->bus_clock = in.bus_clock;
        top_->bus_select = in.bus_select;
        top_->bus_enable = in.bus_enable;
        top_->bus_write = in.bus_write;
        top_->bus_address = in.bus_address & 0xf;
        top_->bus_write_data = in.bus_write_data & 0xff;
        top_->eval();

        LogicOutputs out;
        out.bus_read_data = top_->bus_read_data;
        out.band = top_->band;
        out.code = top_->code;
        out.p = top_->p;
        out.s = top_->s;
        out.force_low = top_->force_low;
        out.force_mid = top_->force_mid;
        out.force_high = top_->force_high;
        out.ladder_enable = top_->ladder_enable;
        out.pump_enable = top_->pump_enable;
        out.divider_reset = top_->divider_reset;
        out.ring_hold = top_->ring_hold;
        out.bias_enable = top_->bias_enable;
        out.locked = top_->locked;
        out.loss_of_lock = top_->loss_of_lock;
        out.reference_present = top_->reference_present;
        out.calibration_done = top_->calibration_done;
        out.calibration_failed = top_->calibration_failed;
        return out;
    }

private:
    // Verilated flops reset only on an edge of their reset. Every reset, the synchronised ones
    // included, is released here and asserted again before time zero, so the logic starts from
    // its reset values whether or not a reference ever comes.
    void power_up() {
        top_->reset_n = 1;
        for (int k = 0; k < 6; ++k) {
            top_->ref_clock = top_->bus_clock = k % 2;
            top_->eval();
        }
        top_->reset_n = 0;
        top_->ref_clock = top_->bus_clock = 0;
        top_->eval();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_control> top_;
};

}  // namespace

std::unique_ptr<Logic> make_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace model
