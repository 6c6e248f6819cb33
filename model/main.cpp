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
                 "       pll_model calibrate PARAMETERS [--ratio 16]\n"
                 "       pll_model trace PARAMETERS [--ratio 16] [--hold-us 4]\n"
                 "       pll_model check PARAMETERS\n"
                 "       pll_model linear --icp A --kvco HZ_PER_V --r OHM --c1 F --c2 F --ratio N\n");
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
    no_more(found);
    ColdStart start = cold_start(p, p.oscillator(), ratio, reference_hz, false);
    if (!start.calibrated) throw InputError("the calibration did not finish");
    LockPoint point = lock_point(p, p.oscillator(), start.band, start.code, ratio, ratio * reference_hz);
    std::printf("band %d\ncode %d\nlock_vctrl_v %.6g\nfrequency_hz %.6g\ncalibration_failed %d\nend\n", start.band,
                start.code, point.vctrl, ratio * reference_hz, start.failed ? 1 : 0);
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
    no_more(found);
    if (ratio < 12 || ratio > 31 || !(hold >= 0)) throw InputError("ratio or hold out of range");

    EngineSetup setup;
    setup.parameters = &p;
    setup.reference = reference_hz;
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
    while (engine.time() < 60e-6) {
        engine.run_until(engine.time() + 1e-6);
        if (engine.locked_at >= 0 && engine.time() > engine.locked_at + hold) break;
    }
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
