#pragma once

namespace model {

// R in series with C1 to cap_top, C2 across vctrl; the ladder drives cap_top
// through its Thevenin resistance when a force gate is on
struct LoopFilter {
    double r = 0, c1 = 0, c2 = 0;
    double cap_top = 0;
    double vctrl = 0;

    void advance(double dt, double current, double ladder_conductance, double ladder_voltage);
    double vctrl_after(double dt, double current, double ladder_conductance, double ladder_voltage) const;
};

}  // namespace model
