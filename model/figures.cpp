#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

#include "noise_file.hpp"

namespace model {

namespace {

constexpr double lock_window = 100e-12;
constexpr double run_limit = 60e-6;
constexpr double hold_after_lock = 4e-6;

void print(const char* name, double value) { std::printf("%s %.6g\n", name, value); }

void note(const std::string& text) { std::fprintf(stderr, "note: %s\n", text.c_str()); }

}  // namespace

std::string extrapolated_text(const LockPoint& point, int ratio) {
    char text[200];
    std::snprintf(text, sizeof text,
                  "at N = %d the loop would lock at vctrl %.3f V, beyond the tables from %.3f to %.3f V, "
                  "so its loop figures are extrapolated",
                  ratio, point.vctrl, point.table_low, point.table_high);
    return text;
}

std::string range_text(const RangeCheck& range) {
    char text[160];
    std::snprintf(text, sizeof text, "the model ran %.0f mV beyond its pump or oscillator table for %.0f ns from %.2f us",
                  range.beyond * 1e3, range.time_beyond * 1e9, range.first_at * 1e6);
    return text;
}

namespace {

struct Worst {
    double bandwidth_min = 1e300, bandwidth_max = 0, phase_margin = 1e300, margin = 1e300;
    void add(const LockPoint& point) {
        bandwidth_min = std::min(bandwidth_min, point.bandwidth);
        bandwidth_max = std::max(bandwidth_max, point.bandwidth);
        phase_margin = std::min(phase_margin, point.phase_margin);
        margin = std::min(margin, point.margin);
    }
};

}  // namespace

std::vector<double> phase_errors(const Engine& engine, double t_from, double period) {
    // the last half period is left out, because its divided edge may not have come yet
    std::vector<double> errors;
    const auto& divided = engine.divided_edges;
    double t_to = engine.time() - 0.5 * period;
    for (double t : engine.reference_edges) {
        if (t < t_from || t > t_to) continue;
        auto next = std::lower_bound(divided.begin(), divided.end(), t);
        double best = 0.5 * period;
        if (next != divided.end() && std::abs(*next - t) < std::abs(best)) best = *next - t;
        if (next != divided.begin() && std::abs(*(next - 1) - t) < std::abs(best)) best = *(next - 1) - t;
        errors.push_back(best);
    }
    return errors;
}

ColdStart cold_start(const Parameters& p, const Oscillator& table, int ratio, double reference, bool to_lock,
                     int code_override, const ReferenceFault& fault) {
    EngineSetup setup;
    setup.reference_fault = fault;
    setup.parameters = &p;
    setup.oscillator = &table;
    setup.reference = reference;
    setup.code_override = code_override;
    Engine engine(setup);
    engine.attach(make_logic(), {{0x1, ratio}, {0x0, 0x1}});

    ColdStart result;
    result.ratio = ratio;
    result.reference = reference;
    double period = 1 / reference;
    while (engine.time() < run_limit) {
        engine.run_until(engine.time() + 1e-6);
        if (!to_lock && engine.outputs().calibration_done) break;
        if (to_lock && engine.locked_at >= 0 && engine.time() > engine.locked_at + hold_after_lock) break;
    }
    result.calibrated = engine.outputs().calibration_done;
    result.failed = engine.outputs().calibration_failed;
    result.band = engine.outputs().band;
    result.code = engine.outputs().code;
    result.range = engine.range();
    result.ring_hold = engine.outputs().ring_hold;
    result.pump_enable = engine.outputs().pump_enable;
    result.reference_present = engine.outputs().reference_present;
    if (result.range.left())
        note(range_text(result.range) + " at N = " + std::to_string(ratio) +
             (result.range.void_run() ? ", so the run is void" : ""));
    if (!to_lock) return result;
    if (result.range.void_run()) return result;

    double start = engine.writes_done_at();
    result.locked = engine.locked_at >= 0;
    if (!result.locked || engine.pump_enabled_at < 0) return result;

    // first reference edge after which every error stays inside the window
    std::vector<double> edges;
    for (double t : engine.reference_edges)
        if (t >= engine.pump_enabled_at && t <= engine.time() - 0.5 * period) edges.push_back(t);
    auto errors = phase_errors(engine, engine.pump_enabled_at, period);
    double settled = edges.empty() ? engine.time() : edges.front();
    for (size_t k = 0; k < errors.size(); ++k)
        if (std::abs(errors[k]) >= lock_window) settled = k + 1 < edges.size() ? edges[k + 1] : engine.time();
    result.locked = settled < engine.time() - 1e-6;
    result.lock_time = std::max(engine.locked_at, settled) - start;
    return result;
}

LockPoint lock_point(const Parameters& p, const Oscillator& table, int band, int code, int ratio, double target) {
    LockPoint point;
    const BandCurve& curve = table.band(band);
    point.vctrl = curve.vctrl_for(target);
    if (std::isnan(point.vctrl)) {
        point.margin = -p.vdd;
        point.vctrl = target > curve.frequency(curve.low_end()) ? 0 : p.vdd;
    } else {
        point.margin = std::min(point.vctrl - p.lock_low, p.lock_high - point.vctrl);
    }
    const PumpCurve& pump = p.pump_up[code];
    point.table_low = std::max(curve.low_end(), pump.vctrl.front());
    point.table_high = std::min(curve.high_end(), pump.vctrl.back());
    point.extrapolated = point.vctrl < point.table_low - 1e-3 || point.vctrl > point.table_high + 1e-3;
    double v = std::clamp(point.vctrl, 0.0, p.vdd);
    point.kvco = std::abs(curve.slope(v));
    point.icp = p.pump_current(code, v);
    point.loop = Loop{point.icp, point.kvco, p.r, p.c1, p.c2, static_cast<double>(ratio)};
    point.bandwidth = point.loop.bandwidth();
    point.crossover = point.loop.crossover();
    point.phase_margin = point.loop.phase_margin();
    return point;
}

namespace {

struct Extreme {
    double value;
    bool lowest;
    double scale = 0;
    int ratio = 0, band = -1, code = -1;
    bool add(double candidate, double at_scale, int at_ratio, int at_band, int at_code) {
        if (lowest ? candidate >= value : candidate <= value) return false;
        value = candidate;
        scale = at_scale;
        ratio = at_ratio;
        band = at_band;
        code = at_code;
        return true;
    }
    void print(const std::string& name, const std::string& unit, double factor) const {
        std::printf("%s_%s %.6g\n%s_scale %.2f\n%s_ratio %d\n%s_band %d\n%s_code %d\n", name.c_str(), unit.c_str(),
                    value * factor, name.c_str(), scale, name.c_str(), ratio, name.c_str(), band, name.c_str(), code);
    }
};

struct Sweep {
    double scale_min = 1, scale_max = 1;
    int points = 0, failures = 0;
    Extreme margin{1e300, true}, bandwidth_min{1e300, true}, bandwidth_max{0, false}, phase_margin{1e300, true};
};

// Scales run from the one that lifts the top target (N = 16) above the boundary between bands 0 and 1 to
// the one that drops the bottom target (N = 12) below the boundary between bands 6 and 7, one step beyond
// each. Boundaries follow the nearest-band rule, midway between the mid-range frequencies.
Sweep process_sweep(const Parameters& p, const Oscillator& table) {
    double mid = 0.5 * (p.lock_low + p.lock_high);
    double fastest = 0.5 * (table.band(0).frequency(mid) + table.band(1).frequency(mid));
    double slowest = 0.5 * (table.band(6).frequency(mid) + table.band(7).frequency(mid));
    int step_low = std::min(0, static_cast<int>(std::floor(100 * (16 * reference_hz / fastest - 1))) - 1);
    int step_high = std::max(0, static_cast<int>(std::ceil(100 * (12 * reference_hz / slowest - 1))) + 1);

    Sweep sweep;
    sweep.scale_min = 1 + 0.01 * step_low;
    sweep.scale_max = 1 + 0.01 * step_high;
    for (int step = step_low; step <= step_high; ++step) {
        double scale = 1 + 0.01 * step;
        Oscillator scaled = table.scaled(scale);
        for (int ratio = 12; ratio <= 16; ++ratio) {
            ColdStart start = cold_start(p, scaled, ratio, reference_hz, false);
            if (!start.calibrated || start.failed) ++sweep.failures;
            LockPoint point = lock_point(p, scaled, start.band, start.code, ratio, ratio * reference_hz);
            sweep.margin.add(point.margin, scale, ratio, start.band, start.code);
            sweep.bandwidth_min.add(point.bandwidth, scale, ratio, start.band, start.code);
            sweep.bandwidth_max.add(point.bandwidth, scale, ratio, start.band, start.code);
            sweep.phase_margin.add(point.phase_margin, scale, ratio, start.band, start.code);
            ++sweep.points;
        }
    }
    return sweep;
}

}  // namespace

int print_figures(const std::string& parameters_path, const std::string& noise_path, const FigureOptions& options) {
    Parameters p = read_parameters(parameters_path);
    for (int code = 0; code < 4; ++code) {
        for (double& current : p.pump_up[code].current) current *= options.pump_scale[code];
        for (double& current : p.pump_down[code].current) current *= options.pump_scale[code];
    }
    p.c2 *= options.c2_scale;
    const std::string& spectrum_path = options.spectrum_path;
    NoiseFile noise = read_noise(noise_path);
    const Oscillator& table = p.oscillator();
    Worst worst;
    double lock_time = 0;
    bool lock_missing = false;
    int codes[17];

    // cold start at every ratio, as calibrated
    for (int ratio = 12; ratio <= 16; ++ratio) {
        ColdStart start = cold_start(p, table, ratio, reference_hz, true);
        codes[ratio] = start.code;
        if (!start.calibrated || start.failed) note("calibration did not succeed at N = " + std::to_string(ratio));
        if (!start.locked) lock_missing = true;
        lock_time = std::max(lock_time, start.lock_time);
        LockPoint point = lock_point(p, table, start.band, start.code, ratio, ratio * reference_hz);
        if (point.extrapolated) note(extrapolated_text(point, ratio));
        worst.add(point);
        std::printf("n%d_band %d\nn%d_code %d\nn%d_lock_vctrl_v %.4f\nn%d_kvco_mhz_per_v %.1f\n", ratio,
                    start.band, ratio, start.code, ratio, point.vctrl, ratio, -point.kvco / 1e6);
        std::printf("n%d_bandwidth_mhz %.4f\nn%d_phase_margin_deg %.2f\nn%d_lock_time_us %.3f\n", ratio,
                    point.bandwidth / 1e6, ratio, point.phase_margin, ratio, start.lock_time * 1e6);

        // the highest-gain code at the same lock point
        LockPoint high = lock_point(p, table, start.band, 3, ratio, ratio * reference_hz);
        worst.phase_margin = std::min(worst.phase_margin, high.phase_margin);
        std::printf("n%d_phase_margin_code3_deg %.2f\n", ratio, high.phase_margin);
    }

    // lowest-bandwidth code through the whole acquisition
    for (int ratio = 12; ratio <= 16; ++ratio) {
        ColdStart start = cold_start(p, table, ratio, reference_hz, true, 0);
        if (!start.locked) lock_missing = true;
        lock_time = std::max(lock_time, start.lock_time);
        std::printf("n%d_lock_time_code0_us %.3f\n", ratio, start.lock_time * 1e6);
    }

    // process sweep: the whole table scaled in 1% steps, so every target crosses band boundaries
    Sweep sweep = process_sweep(p, table);
    std::printf("sweep_scale_min %.2f\nsweep_scale_max %.2f\n", sweep.scale_min, sweep.scale_max);
    std::printf("sweep_points %d\nsweep_calibration_failures %d\n", sweep.points, sweep.failures);
    sweep.margin.print("sweep_vctrl_margin", "v", 1);
    sweep.bandwidth_min.print("sweep_bandwidth_min", "mhz", 1e-6);
    sweep.bandwidth_max.print("sweep_bandwidth_max", "mhz", 1e-6);
    sweep.phase_margin.print("sweep_phase_margin", "deg", 1);
    worst.bandwidth_min = std::min(worst.bandwidth_min, sweep.bandwidth_min.value);
    worst.bandwidth_max = std::max(worst.bandwidth_max, sweep.bandwidth_max.value);
    worst.phase_margin = std::min(worst.phase_margin, sweep.phase_margin.value);
    worst.margin = std::min(worst.margin, sweep.margin.value);

    // runaway: close from vctrl = 0 V in band 0, lowest-bandwidth code
    {
        double mid = 0.5 * (p.lock_low + p.lock_high);
        double target = table.band(0).frequency(mid);
        EngineSetup setup;
        setup.parameters = &p;
        setup.reference = target / 16;
        Engine engine(setup);
        engine.preset(0, 0, 16, 0.0);
        engine.run_until(40e-6);
        // the run starts below the pump table by design, on its end values
        if (engine.range().left()) note("runaway: " + range_text(engine.range()));
        auto errors = phase_errors(engine, engine.time() - 2e-6, 16 / target);
        bool recovered = !errors.empty();
        for (double error : errors) recovered = recovered && std::abs(error) < lock_window;
        print("runaway_recovered", recovered ? 1 : 0);
        print("runaway_final_vctrl_v", engine.vctrl());
    }

    // temperature drift: calibrate at one end, hold band and code at the other
    Worst drift;
    const double ends[2] = {-40, 125};
    for (int from = 0; from < 2; ++from) {
        const Oscillator& calibrated = p.oscillator_at(ends[from]);
        const Oscillator& held = p.oscillator_at(ends[1 - from]);
        for (int ratio = 12; ratio <= 16; ++ratio) {
            ColdStart start = cold_start(p, calibrated, ratio, reference_hz, false);
            LockPoint point = lock_point(p, held, start.band, start.code, ratio, ratio * reference_hz);
            drift.add(point);
        }
    }
    print("drift_bandwidth_min_mhz", drift.bandwidth_min / 1e6);
    print("drift_bandwidth_max_mhz", drift.bandwidth_max / 1e6);
    print("drift_phase_margin_deg", drift.phase_margin);
    print("drift_vctrl_margin_v", drift.margin);

    // jitter at the noise file's operating point
    int ratio = static_cast<int>(std::lround(noise.frequency / reference_hz));
    if (ratio < 12 || ratio > 16) throw InputError("noise operating point is not at N = 12 to 16");
    LockPoint point = lock_point(p, table, noise.band, codes[ratio], ratio, noise.frequency);
    if (std::abs(point.vctrl - noise.vctrl) > 0.05 * p.vdd)
        note("noise was measured at vctrl " + std::to_string(noise.vctrl) + " V, the table locks at " +
             std::to_string(point.vctrl) + " V");
    NoiseSetting setting{point.loop, reference_hz, p.pfd_reset * reference_hz, p.temperature};
    Jitter jitter = integrated_jitter(setting, noise, 10e3, 25e6);
    std::printf("jitter_ps %.4f\n", jitter.total * 1e12);
    for (const auto& [name, value] : jitter.by_source) std::printf("jitter_%s_ps %.4f\n", name.c_str(), value * 1e12);
    if (!spectrum_path.empty()) {
        std::ofstream out(spectrum_path);
        if (!out) throw InputError(spectrum_path + ": cannot be written");
        out << "# output phase noise by source, rad^2/Hz, corner " << p.corner << "\n# offset_hz";
        auto names = output_phase_noise(setting, noise, 1e3);
        for (const auto& entry : names) out << " " << entry.first;
        out << "\n";
        for (double f = 1e3; f <= 1.0001e8; f *= std::pow(10.0, 0.05)) {
            out << f;
            for (const auto& entry : output_phase_noise(setting, noise, f)) out << " " << entry.second;
            out << "\n";
        }
        out << "end\n";
    }

    print("bandwidth_min_mhz", worst.bandwidth_min / 1e6);
    print("bandwidth_max_mhz", worst.bandwidth_max / 1e6);
    print("phase_margin_deg", worst.phase_margin);
    print("lock_vctrl_margin_v", worst.margin);
    if (lock_missing) note("a cold start did not lock within the run, so lock_time_us is the run length");
    print("lock_time_us", (lock_missing ? run_limit : lock_time) * 1e6);
    std::printf("end\n");
    return 0;
}

}  // namespace model
