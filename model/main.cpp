#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "figures.hpp"

using namespace model;

namespace {

int usage() {
    std::fprintf(stderr,
                 "usage: pll_model figures PARAMETERS NOISE [--spectrum FILE] [--pump-scale K0,K1,K2,K3] [--c2-scale K]\n"
                 "       pll_model step PARAMETERS --band B --code C --ratio N --vctrl V [--step-ps 500]\n"
                 "                 [--cycles 25] [--settle-cycles 400] [--ring-gain-scale 1]\n"
                 "       pll_model calibrate PARAMETERS [--ratio 16] [REFERENCE]\n"
                 "       pll_model trace PARAMETERS [--ratio 16] [--hold-us 4] [--run-us 60] [REFERENCE]\n"
                 "       pll_model check PARAMETERS\n"
                 "       pll_model linear --icp A --kvco HZ_PER_V --r OHM --c1 F --c2 F --ratio N\n"
                 "REFERENCE: [--reference-mhz 50] [--stop-from-us T --stop-until-us T] [--stuck high|low --stuck-from-us T]\n"
                 "           a stop without --stop-until-us lasts to the end of the run\n");
    return 2;
}

std::map<std::string, std::string> options(int argc, char** argv, int first) {
    std::map<std::string, std::string> found;
    for (int k = first; k < argc; k += 2) {
        if (std::strncmp(argv[k], "--", 2) != 0 || k + 1 >= argc)
            throw InputError(std::string("option '") + argv[k] + "' needs a value");
        found[argv[k] + 2] = argv[k + 1];
    }
    return found;
}

double option(std::map<std::string, std::string>& found, const std::string& name, double fallback, bool required) {
    auto it = found.find(name);
    if (it == found.end()) {
        if (required) throw InputError("--" + name + " is required");
        return fallback;
    }
    double value = number(it->second, "--" + name);
    found.erase(it);
    return value;
}

// reference frequency and faults, common to calibrate and trace
double reference_options(std::map<std::string, std::string>& found, ReferenceFault* fault) {
    double reference = option(found, "reference-mhz", reference_hz / 1e6, false) * 1e6;
    if (!(reference >= 5e6 && reference <= 200e6)) throw InputError("--reference-mhz out of 5 to 200");
    if (found.count("stop-from-us")) {
        fault->stop_from = option(found, "stop-from-us", 0, true) * 1e-6;
        fault->stop_until = found.count("stop-until-us") ? option(found, "stop-until-us", 0, true) * 1e-6 : never;
        if (!(fault->stop_from >= 0 && fault->stop_until > fault->stop_from))
            throw InputError("a stop must end after it starts");
    } else if (found.count("stop-until-us")) {
        throw InputError("--stop-until-us needs --stop-from-us");
    }
    if (auto it = found.find("stuck"); it != found.end()) {
        if (it->second != "high" && it->second != "low") throw InputError("--stuck takes high or low");
        fault->stuck_high = it->second == "high";
        found.erase(it);
        fault->stuck_from = option(found, "stuck-from-us", 0, false) * 1e-6;
        if (!(fault->stuck_from >= 0)) throw InputError("--stuck-from-us must not be negative");
    } else if (found.count("stuck-from-us")) {
        throw InputError("--stuck-from-us needs --stuck");
    }
    return reference;
}

void no_more(const std::map<std::string, std::string>& found) {
    if (!found.empty()) throw InputError("unknown option --" + found.begin()->first);
}

int figures(int argc, char** argv) {
    auto found = options(argc, argv, 4);
    FigureOptions chosen;
    if (auto it = found.find("spectrum"); it != found.end()) {
        chosen.spectrum_path = it->second;
        found.erase(it);
    }
    if (auto it = found.find("pump-scale"); it != found.end()) {
        std::string text = it->second;
        for (char& c : text)
            if (c == ',') c = ' ';
        std::istringstream words(text);
        std::vector<std::string> scales;
        for (std::string word; words >> word;) scales.push_back(word);
        if (scales.size() != 4) throw InputError("--pump-scale needs four values, one a code");
        for (int code = 0; code < 4; ++code) chosen.pump_scale[code] = number(scales[code], "--pump-scale");
        found.erase(it);
    }
    chosen.c2_scale = option(found, "c2-scale", 1.0, false);
    no_more(found);
    for (double scale : chosen.pump_scale)
        if (!(scale > 0)) throw InputError("--pump-scale values must be positive");
    if (!(chosen.c2_scale > 0)) throw InputError("--c2-scale must be positive");
    return print_figures(argv[2], argv[3], chosen);
}

int step(int argc, char** argv) {
    Parameters p = read_parameters(argv[2]);
    auto found = options(argc, argv, 3);
    int band = static_cast<int>(option(found, "band", 0, true));
    int code = static_cast<int>(option(found, "code", 0, true));
    int ratio = static_cast<int>(option(found, "ratio", 0, true));
    double vctrl = option(found, "vctrl", 0, true);
    double step_ps = option(found, "step-ps", 500, false);
    int cycles = static_cast<int>(option(found, "cycles", 25, false));
    int settle = static_cast<int>(option(found, "settle-cycles", 400, false));
    double scale = option(found, "ring-gain-scale", 1.0, false);
    no_more(found);
    if (band < 0 || band > 7 || code < 0 || code > 3 || ratio < 12 || ratio > 31 || cycles < 1 || settle < 1)
        throw InputError("band, code, ratio or cycles out of range");

    EngineSetup setup;
    setup.parameters = &p;
    setup.reference = reference_hz;
    setup.ring_gain_scale = scale;
    setup.ring_gain_pivot = vctrl;
    Engine engine(setup);
    engine.preset(band, code, ratio, vctrl);
    double period = 1 / reference_hz;
    engine.run_until(settle * period - 0.5 * period);

    double step_at = std::ceil(engine.time() / period + 1e-9) * period;
    engine.delay_reference_after(step_at, step_ps * 1e-12);
    engine.run_until(step_at + (cycles + 1) * period);
    auto errors = phase_errors(engine, step_at, period);
    if (static_cast<int>(errors.size()) < cycles) throw InputError("too few reference edges after the step");
    for (int k = 0; k < cycles; ++k) std::printf("cycle %d phase_error_ps %.3f\n", k, errors[k] * 1e12);
    std::printf("end\n");
    return 0;
}

int calibrate(int argc, char** argv) {
    Parameters p = read_parameters(argv[2]);
    auto found = options(argc, argv, 3);
    int ratio = static_cast<int>(option(found, "ratio", 16, false));
    ReferenceFault fault;
    double reference = reference_options(found, &fault);
    no_more(found);
    ColdStart start = cold_start(p, p.oscillator(), ratio, reference, false, -1, fault);
    std::printf("band %d\ncode %d\ncalibration_done %d\ncalibration_failed %d\n", start.band, start.code,
                start.calibrated ? 1 : 0, start.failed ? 1 : 0);
    if (!start.calibrated) {
        // the outputs that the logic holds without a calibration, reset values when no reference came
        std::printf("ring_hold %d\npump_enable %d\nreference_present %d\nend\n", start.ring_hold ? 1 : 0, start.pump_enable ? 1 : 0, start.reference_present ? 1 : 0);
        return 1;
    }
    LockPoint point = lock_point(p, p.oscillator(), start.band, start.code, ratio, ratio * reference);
    if (point.extrapolated) std::fprintf(stderr, "note: %s\n", extrapolated_text(point, ratio).c_str());
    std::printf("lock_vctrl_v %.6g\nlock_vctrl_in_tables %d\nfrequency_hz %.6g\nend\n", point.vctrl,
                point.extrapolated ? 0 : 1, ratio * reference);
    return 0;
}

const char* forced_tap(const LogicOutputs& out) {
    if (!out.ladder_enable) return "off";
    if (out.force_low) return "low";
    if (out.force_mid) return "mid";
    if (out.force_high) return "high";
    return "off";
}

int trace(int argc, char** argv) {
    Parameters p = read_parameters(argv[2]);
    auto found = options(argc, argv, 3);
    int ratio = static_cast<int>(option(found, "ratio", 16, false));
    double hold = option(found, "hold-us", 4, false) * 1e-6;
    double run = option(found, "run-us", 60, false) * 1e-6;
    ReferenceFault fault;
    double reference = reference_options(found, &fault);
    no_more(found);
    if (ratio < 12 || ratio > 31 || !(hold >= 0) || !(run > 0 && run <= 1e-3))
        throw InputError("ratio, hold or run length out of range");

    EngineSetup setup;
    setup.parameters = &p;
    setup.reference = reference;
    setup.reference_fault = fault;
    Engine engine(setup);
    engine.attach(make_logic(), {{0x1, ratio}, {0x0, 0x1}});
    std::printf("time_us vctrl_v ring_mhz band code tap pump locked\n");
    engine.after_reference_rise = [](const Engine& state) {
        const LogicOutputs& out = state.outputs();
        std::printf("%.4f %.5f %.3f %d %d %s %d %d\n", state.time() * 1e6, state.vctrl(),
                    state.ring_frequency() / 1e6, out.band, out.code, forced_tap(out), out.pump_enable ? 1 : 0,
                    out.locked ? 1 : 0);
    };

    // 60 us is the run limit of the lock time figure
    while (engine.time() < run) {
        engine.run_until(std::min(engine.time() + 1e-6, run));
        if (engine.locked_at >= 0 && engine.time() > engine.locked_at + hold) break;
    }
    // the state at the end on stderr, so the table keeps its form
    const LogicOutputs& out = engine.outputs();
    std::fprintf(stderr,
                 "status: time_us %.3f, vctrl_v %.4f, band %d, code %d, ring_hold %d, pump_enable %d, locked %d, "
                 "reference_present %d, calibration_done %d, calibration_failed %d\n",
                 engine.time() * 1e6, engine.vctrl(), out.band, out.code, out.ring_hold ? 1 : 0,
                 out.pump_enable ? 1 : 0, out.locked ? 1 : 0, out.reference_present ? 1 : 0,
                 out.calibration_done ? 1 : 0, out.calibration_failed ? 1 : 0);
    if (engine.range().left()) std::fprintf(stderr, "note: %s\n", range_text(engine.range()).c_str());
    std::printf("enable_written_us %.4f\nend\n", engine.writes_done_at() * 1e6);
    return 0;
}

int check(const char* path) {
    Parameters p = read_parameters(path);
    std::printf("corner %s\ntemperatures", p.corner.c_str());
    for (const auto& entry : p.oscillators) std::printf(" %d", entry.first);
    double mid = 0.5 * (p.lock_low + p.lock_high);
    std::printf("\n");
    for (int band = 0; band < 8; ++band) {
        const BandCurve& curve = p.oscillator().band(band);
        std::printf("band %d mid_mhz %.2f kvco_mhz_per_v %.1f\n", band, curve.frequency(mid) / 1e6,
                    curve.slope(mid) / 1e6);
    }
    std::printf("end\n");
    return 0;
}

int linear(int argc, char** argv) {
    auto found = options(argc, argv, 2);
    Loop loop;
    loop.icp = option(found, "icp", 0, true);
    loop.kvco = std::abs(option(found, "kvco", 0, true));
    loop.r = option(found, "r", 0, true);
    loop.c1 = option(found, "c1", 0, true);
    loop.c2 = option(found, "c2", 0, true);
    loop.ratio = option(found, "ratio", 0, true);
    no_more(found);
    std::printf("bandwidth_mhz %.5f\ncrossover_mhz %.5f\nphase_margin_deg %.4f\nend\n", loop.bandwidth() / 1e6,
                loop.crossover() / 1e6, loop.phase_margin());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) return usage();
    std::string command = argv[1];
    try {
        if (command == "figures" && argc >= 4) return figures(argc, argv);
        if (command == "step") return step(argc, argv);
        if (command == "calibrate") return calibrate(argc, argv);
        if (command == "trace") return trace(argc, argv);
        if (command == "check" && argc == 3) return check(argv[2]);
        if (command == "linear") return linear(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pll_model: %s\n", error.what());
        return 1;
    }
    return usage();
}
