#pragma once

#include <memory>

namespace model {

struct LogicInputs {
    bool ref_clock = false, div_clock = false, phase_ok = false, reset_n = false, bus_clock = false;
    bool bus_select = false, bus_enable = false, bus_write = false;
    int bus_address = 0, bus_write_data = 0;
};

struct LogicOutputs {
    int bus_read_data = 0, band = 0, code = 0, p = 0, s = 0;
    bool force_low = false, force_mid = false, force_high = false, ladder_enable = false;
    bool pump_enable = false, divider_reset = true, ring_hold = true, bias_enable = false;
    bool locked = false, loss_of_lock = false, reference_present = false;
    bool calibration_done = false, calibration_failed = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOutputs evaluate(const LogicInputs& inputs, double time) = 0;
};

// the Verilated pll_control, or an error where the logic is not built
std::unique_ptr<Logic> make_logic();

}  // namespace model
