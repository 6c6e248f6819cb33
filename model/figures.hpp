#pragma once

#include <string>
#include <vector>

#include "engine.hpp"
#include "linear.hpp"
#include "parameters.hpp"

namespace model {

constexpr double reference_hz = 50e6;

struct ColdStart {
    int ratio = 0;
    double reference = 0;
    int band = -1, code = -1;
    bool calibrated = false, failed = false, locked = false;
    double lock_time = -1;  // s from the enable write
    RangeCheck range;
    bool ring_hold = false, pump_enable = false, reference_present = false;
};

// phase error at each reference edge from t_from on, against the nearest divided edge
std::vector<double> phase_errors(const Engine& engine, double t_from, double period);

ColdStart cold_start(const Parameters& p, const Oscillator& table, int ratio, double reference, bool to_lock,
                     int code_override = -1, const ReferenceFault& fault = {});

struct LockPoint {
    double vctrl = 0, margin = 0, bandwidth = 0, crossover = 0, phase_margin = 0, kvco = 0, icp = 0;
    double table_low = 0, table_high = 0;  // where both the pump and the band table have points
    bool extrapolated = false;
    Loop loop;
};

LockPoint lock_point(const Parameters& p, const Oscillator& table, int band, int code, int ratio, double target);

std::string extrapolated_text(const LockPoint& point, int ratio);
std::string range_text(const RangeCheck& range);

struct FigureOptions {
    std::string spectrum_path;
    double pump_scale[4] = {1, 1, 1, 1};  // what-if scales of the measured pump currents by code
    double c2_scale = 1;
};

int print_figures(const std::string& parameters_path, const std::string& noise_path, const FigureOptions& options);

}  // namespace model
