#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "engine.hpp"
#include "figures.hpp"
#include "logic.hpp"
#include "parameters.hpp"

using namespace model;

namespace {

constexpr double period = 1 / reference_hz;
constexpr double lock_limit = 20e-6;
constexpr double relock_limit = 3e-6;
constexpr double hold_limit = 0.02;
constexpr double single_edge_holds = 2e-9;

// registers
constexpr int control_address = 0x0, ratio_address = 0x1, status_address = 0x2, band_address = 0x3,
              code_address = 0x4, count_low_address = 0x5, count_high_address = 0x6, state_address = 0x7;
constexpr int locked_bit = 0x1, loss_bit = 0x2, present_bit = 0x4, failed_bit = 0x8, done_bit = 0x10;
constexpr int run_state = 12, failed_state = 14;

// These copy the parameter defaults of pll_control, which the bench verilates unchanged.
constexpr int code3_below = 28, code2_below = 37, code1_below = 49, target_count = 128;
constexpr int search_window = 32, trim_window = 128;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

struct Corner {
    std::string name;
    Parameters parameters;
};

struct Case {
    explicit Case(std::string text) : name(std::move(text)) {}

    std::string name;
    std::vector<std::string> misses;
    std::string seen;
    std::string note;

    void check(bool good, const std::string& what) {
        if (!good) misses.push_back(what);
    }

    // a run beyond the pump or oscillator table is reported, and a long one is void
    void model_range(const Engine& engine) {
        const RangeCheck& range = engine.range();
        if (!range.left()) return;
        std::string text = format("model beyond its tables by %.0f mV for %.0f ns from %.2f us", range.beyond * 1e3,
                                  range.time_beyond * 1e9, range.first_at * 1e6);
        check(!range.void_run(), text);
        if (!range.void_run()) note = "; " + text;
    }
};

std::vector<Case> cases;

std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

// running the loop

std::unique_ptr<Engine> start(const Parameters& p, int ratio, double reference = reference_hz,
                              bool ring_latches = false) {
    EngineSetup setup;
    setup.parameters = &p;
    setup.reference = reference;
    setup.ring_latches = ring_latches;
    auto engine = std::make_unique<Engine>(setup);
    engine->attach(make_logic(), {{ratio_address, ratio}, {control_address, 1}});
    return engine;
}

double run_while(Engine& engine, double limit, const std::function<bool()>& waiting) {
    while (waiting() && engine.time() < limit) engine.run_until(engine.time() + 0.1e-6);
    return engine.time();
}

double enable_time(Engine& engine) {
    run_while(engine, 2e-6, [&] { return engine.writes_done_at() < 0; });
    return engine.writes_done_at();
}

double run_to_lock(Engine& engine, double limit) {
    run_while(engine, limit, [&] { return !engine.outputs().locked; });
    return engine.outputs().locked ? engine.time() : -1;
}

std::vector<int> read_registers(Engine& engine, const std::vector<int>& addresses) {
    size_t before = engine.reads.size();
    for (int address : addresses) engine.read(address);
    auto answered = [&] {
        return std::count_if(engine.reads.begin() + before, engine.reads.end(), [](auto& r) { return !r.polled; });
    };
    double limit = engine.time() + 1e-6 + 50e-9 * addresses.size();
    run_while(engine, limit, [&] { return answered() < static_cast<long>(addresses.size()); });
    std::vector<int> values;
    for (size_t k = before; k < engine.reads.size(); ++k)
        if (!engine.reads[k].polled) values.push_back(engine.reads[k].data);
    values.resize(addresses.size(), -1);
    return values;
}

struct Registers {
    int status = -1, band = -1, code = -1, count_low = -1, count_high = -1, state = -1;
};

Registers read_all(Engine& engine) {
    auto values = read_registers(engine, {status_address, band_address, code_address, count_low_address,
                                          count_high_address, state_address});
    return {values[0], values[1], values[2], values[3], values[4], values[5]};
}

double first_status(const Engine& engine, double from, double until,
                    const std::function<bool(const StatusChange&)>& test) {
    for (const auto& change : engine.status_changes)
        if (change.time >= from && change.time < until && test(change)) return change.time;
    return -1;
}

// expectations from the oscillator table

int code_for(int difference) {
    if (difference < code3_below) return 3;
    if (difference < code2_below) return 2;
    if (difference < code1_below) return 1;
    return 0;
}

double ideal_count(const Parameters& p, int band, double vctrl, int ratio, double reference, int window) {
    return p.oscillator().band(band).frequency(vctrl) / ratio / reference * window;
}

// The divider starts from reset at the window's opening edge, so its first edge comes after N ring
// cycles less the ring's phase at release, plus the divider delay. That leaves two possible floors.
std::set<int> floors(double ideal, double delay_share, int ratio) {
    constexpr double margin = 0.05;
    std::set<int> counts;
    counts.insert(static_cast<int>(std::floor(ideal - delay_share - margin)));
    counts.insert(static_cast<int>(std::floor(ideal - delay_share + 1.0 / ratio + margin)));
    return counts;
}

std::set<int> window_counts(const Parameters& p, int band, double vctrl, int ratio, double reference,
                            int window) {
    double ideal = ideal_count(p, band, vctrl, ratio, reference, window);
    double delay_share = p.divider_delay * ideal / window * reference;
    return floors(ideal, delay_share, ratio);
}

int distance(int count) { return std::abs(count - search_window); }

// the band search of band_search.sv on given counts
int search(const int counts[8]) {
    int result = 0, accepted = 0, rejected = 0;
    bool accepted_valid = false, rejected_valid = false;
    for (int bit = 4; bit >= 1; bit >>= 1) {
        int trial = result | bit;
        if (counts[trial] >= search_window) {
            result = trial;
            accepted = counts[trial];
            accepted_valid = true;
        } else {
            rejected = counts[trial];
            rejected_valid = true;
        }
    }
    if (!accepted_valid) return distance(counts[0]) <= distance(rejected) ? 0 : 1;
    if (!rejected_valid) return result;
    return distance(accepted) <= distance(rejected) ? result : result + 1;
}

std::set<int> expected_bands(const Parameters& p, int ratio, double reference) {
    std::vector<int> options[8];
    for (int band = 0; band < 8; ++band) {
        auto counts = window_counts(p, band, p.tap[1], ratio, reference, search_window);
        options[band].assign(counts.begin(), counts.end());
    }
    std::set<int> bands;
    for (int choice = 0; choice < 256; ++choice) {
        int counts[8];
        for (int band = 0; band < 8; ++band)
            counts[band] = options[band][std::min<size_t>((choice >> band) & 1, options[band].size() - 1)];
        bands.insert(search(counts));
    }
    return bands;
}

struct TrimExpectation {
    std::set<int> count_low, count_high, codes;
};

TrimExpectation expected_trim(const Parameters& p, int band, int ratio, double reference) {
    TrimExpectation expected;
    expected.count_low = window_counts(p, band, p.tap[0], ratio, reference, trim_window);
    expected.count_high = window_counts(p, band, p.tap[2], ratio, reference, trim_window);
    for (int low : expected.count_low)
        for (int high : expected.count_high) expected.codes.insert(code_for(low - high));
    return expected;
}

std::string lock_text(double locked, double enabled) {
    return locked < 0 ? "no lock" : format("lock %.2f us", (locked - enabled) * 1e6);
}

std::string list(const std::set<int>& values) {
    std::string text;
    for (int value : values) text += (text.empty() ? "" : " or ") + std::to_string(value);
    return text;
}

// cases

void cold_start(const Corner& corner, int ratio) {
    Case result{format("cold_start_%s_n%d", corner.name.c_str(), ratio)};
    const Parameters& p = corner.parameters;
    auto engine = start(p, ratio);
    double enabled = enable_time(*engine);
    double locked = run_to_lock(*engine, enabled + lock_limit + 5e-6);
    if (locked >= 0) engine->run_until(locked + 3e-6);
    Registers registers = read_all(*engine);

    auto bands = expected_bands(p, ratio, reference_hz);
    auto trim = expected_trim(p, registers.band, ratio, reference_hz);
    double lock_time = locked - enabled;
    result.check(registers.status >= 0 && (registers.status & done_bit), "calibration_done not set");
    result.check(!(registers.status & failed_bit), "calibration_failed set");
    result.check(locked >= 0 && lock_time <= lock_limit,
                 locked < 0 ? "no lock" : format("lock after %.2f us", lock_time * 1e6));
    result.check(locked < 0 || first_status(*engine, locked, 1, [](auto& c) { return !c.locked; }) < 0,
                 "lock lost within 3 us");
    result.check(first_status(*engine, 0, 1, [](auto& c) { return c.loss_of_lock; }) < 0, "loss_of_lock set");
    result.check(bands.count(registers.band) > 0, "band not " + list(bands));
    result.check(trim.count_low.count(registers.count_low) && trim.count_high.count(registers.count_high),
                 "counts not " + list(trim.count_low) + " and " + list(trim.count_high));
    result.check(trim.codes.count(registers.code) > 0, "code not " + list(trim.codes));
    result.model_range(*engine);
    result.seen = format("band %d code %d, counts %d and %d, %s", registers.band, registers.code,
                         registers.count_low, registers.count_high, lock_text(locked, enabled).c_str());
    cases.push_back(result);
}

// targets 3% beyond the reach of band 0 or band 7, and 1% inside it
void calibration_limit(const Corner& corner, int band, bool beyond) {
    Case result{format("calibration_%s_band%d_%s", beyond ? "beyond" : "inside", band, corner.name.c_str())};
    const Parameters& p = corner.parameters;
    constexpr int ratio = 16;
    const BandCurve& curve = p.oscillator().band(band);
    double reach = band == 0 ? curve.frequency(p.tap[0]) : curve.frequency(p.tap[2]);
    double factor = beyond ? 1.03 : 0.99;
    double target = band == 0 ? reach * factor : reach / factor;
    double reference = target / ratio;

    // times scale with the reference
    double scale = reference_hz / reference;
    auto engine = start(p, ratio, reference);
    run_while(*engine, 40e-6 * scale, [&] { return !engine->outputs().calibration_done; });
    // the loop runs on inside the range only by 1%, so the tables are judged up to here
    result.model_range(*engine);
    if (beyond) {
        engine->run_until(engine->time() + 10e-6 * scale);
    } else {
        run_while(*engine, engine->time() + 5e-6 * scale, [&] { return !engine->outputs().pump_enable; });
        engine->run_until(engine->time() + 0.5e-6);
    }
    Registers registers = read_all(*engine);
    bool ever_locked = first_status(*engine, 0, 1, [](auto& c) { return c.locked; }) >= 0;

    bool failed = registers.status & failed_bit;
    result.check(registers.status >= 0 && (registers.status & done_bit), "calibration_done not set");
    result.check(failed == beyond, beyond ? "calibration_failed not set" : "calibration_failed set");
    result.check(registers.band == band, format("band %d", registers.band));
    if (beyond)
        result.check(band == 0 ? registers.count_low < target_count : registers.count_high > target_count,
                     "trim counts inside the target");
    result.check(registers.code == code_for(registers.count_low - registers.count_high),
                 format("code %d against the nearest %d", registers.code,
                        code_for(registers.count_low - registers.count_high)));
    if (beyond) {
        result.check(!ever_locked && !(registers.status & locked_bit), "lock reported after a failed calibration");
        result.check(registers.state == failed_state && !engine->outputs().pump_enable, "loop not left open");
    } else {
        result.check(registers.state == run_state && engine->outputs().pump_enable, "loop not closed");
    }
    result.seen = format("target %.1f MHz, band %d code %d, counts %d and %d, status 0x%02x, state %d", target / 1e6,
                         registers.band, registers.code, registers.count_low, registers.count_high, registers.status,
                         registers.state);
    if (beyond) result.seen += format(", no lock in %.0f us", 10 * scale);
    cases.push_back(result);
}

// a target 1% beyond the reach of band 1 at 0.20 vdd, or of band 6 at 0.45 vdd, so that only
// the end band reaches it
void range_edge(const Corner& corner, int band) {
    Case result{format("range_edge_band%d_%s", band, corner.name.c_str())};
    const Parameters& p = corner.parameters;
    constexpr int ratio = 16;
    int neighbour = band == 0 ? 1 : 6;
    double tap = band == 0 ? p.tap[0] : p.tap[2];
    double reach = p.oscillator().band(band).frequency(tap);
    double next = p.oscillator().band(neighbour).frequency(tap);
    double target = band == 0 ? next * 1.01 : next / 1.01;
    double reference = target / ratio;
    double scale = reference_hz / reference;

    auto engine = start(p, ratio, reference);
    double enabled = enable_time(*engine);
    double locked = run_to_lock(*engine, enabled + (lock_limit + 5e-6) * scale);
    if (locked >= 0) engine->run_until(locked + 3e-6 * scale);
    Registers registers = read_all(*engine);
    bool lost = locked >= 0 && first_status(*engine, locked, 1, [](auto& c) { return !c.locked; }) >= 0;

    result.check(registers.status >= 0 && (registers.status & done_bit) && !(registers.status & failed_bit),
                 "calibration did not succeed");
    result.check(band == 0 ? reach > target : reach < target, "the end band does not reach the target");
    result.check(registers.band == band, format("band %d", registers.band));
    result.check(locked >= 0 && locked - enabled <= lock_limit * scale, "no lock within 20 us, scaled");
    result.check(!lost, "lock lost");
    result.model_range(*engine);
    result.seen = format("target %.1f MHz, band %d reaches %.1f and band %d %.1f, band %d code %d, %s (reference %.2f MHz), vctrl %.3f V",
                         target / 1e6, band, reach / 1e6, neighbour, next / 1e6, registers.band,
                         registers.code, lock_text(locked, enabled).c_str(), reference / 1e6, engine->vctrl());
    cases.push_back(result);
}

// largest distance of vctrl from its value at the stop, sampled every 50 ns from 300 ns after it,
// once the pulse across the filter resistor has settled
double hold_run(Engine& engine, double from, double until) {
    engine.run_until(from);
    double start = engine.vctrl(), worst = 0;
    if (getenv("DEBUG_HOLD")) { double t0 = engine.time(); for (double t = t0 - 60e-9; t < t0 + 200e-9; t += 2e-9) { engine.run_until(t); std::printf("dbg %.1f %.5f %.5f %.3g %d\n", (t-from)*1e9, engine.vctrl(), engine.cap_top(), engine.pump_now(), engine.outputs().pump_enable); } }
    for (double t = from + 0.3e-6; t <= until + 1e-12; t += 50e-9) {
        engine.run_until(t);
        worst = std::max(worst, std::abs(engine.vctrl() - start));
    }
    return worst;
}

// the reference or the divided clock stopped while locked, and the reference back
void clock_stopped(const Corner& corner, bool reference, double stop_length) {
    std::string length = stop_length < 1e-6 ? format("%.0fns", stop_length * 1e9) : format("%.0fus", stop_length * 1e6);
    Case result{reference ? format("reference_stopped_%s_%s", length.c_str(), corner.name.c_str())
                          : format("divided_stopped_%s", corner.name.c_str())};
    constexpr double after = 5e-6;
    auto engine = start(corner.parameters, 16);
    double locked = run_to_lock(*engine, lock_limit + 5e-6);
    if (locked < 0) {
        result.check(false, "no lock before the stop");
        cases.push_back(result);
        return;
    }
    double from = std::ceil((locked + 2e-6) / period) * period + 0.25 * period;
    double until = from + stop_length;
    if (reference)
        engine->stop_reference(from, until);
    else
        engine->stop_divided(from, until);
    engine->run_until(from - 0.5e-6);
    engine->poll(status_address, 80e-9);
    double moved = hold_run(*engine, from, until);
    engine->run_until(until + 0.5e-6);
    engine->poll(status_address, 0);
    engine->run_until(until + after);
    bool sticky = engine->outputs().loss_of_lock;
    double relocked = first_status(*engine, until, 1, [](auto& c) { return c.locked; });

    size_t reads = engine->reads.size();
    engine->write(status_address, loss_bit);
    engine->run_until(engine->time() + 0.2e-6);
    int status = read_registers(*engine, {status_address})[0];

    double lock_cleared = first_status(*engine, from, 1, [](auto& c) { return !c.locked; });
    double loss_set = first_status(*engine, from, 1, [](auto& c) { return c.loss_of_lock; });
    double absent = first_status(*engine, locked, 1, [](auto& c) { return !c.reference_present; });
    bool polled_absent = false, polled_present_before = true;
    for (size_t k = 0; k < reads; ++k) {
        const Read& read = engine->reads[k];
        if (!read.polled) continue;
        if (read.time < from) polled_present_before = polled_present_before && (read.data & present_bit);
        if (read.time >= from && read.time < until) polled_absent = polled_absent || !(read.data & present_bit);
    }

    result.check(moved < hold_limit, format("vctrl moved %.1f mV", moved * 1e3));
    result.check(lock_cleared >= 0 && lock_cleared < until + relock_limit, "lock not cleared");
    result.check(loss_set >= 0 && loss_set < until + relock_limit, "loss_of_lock not set");
    result.check(relocked >= 0 && relocked - until <= relock_limit, "no relock within 3 us of the return");
    result.check(sticky, "loss_of_lock not held until the write");
    result.check(status >= 0 && !(status & loss_bit) && !engine->outputs().loss_of_lock,
                 "loss_of_lock not cleared by the write");
    result.check(status >= 0 && (status & locked_bit), "lock not held after the write");
    result.check(polled_present_before, "a poll before the stop read no reference");
    bool watched = reference && stop_length > 0.3e-6;
    if (watched) {
        result.check(absent >= from && absent < until, "reference_present did not fall");
        result.check(polled_absent, "no poll during the stop read the reference missing");
        result.check(engine->outputs().reference_present, "reference_present low after the return");
    } else if (!reference) {
        result.check(absent < 0, "reference_present fell");
    }
    result.model_range(*engine);
    auto after_stop = [&](double t) { return t < 0 ? std::string("never") : format("after %.0f ns", (t - from) * 1e9); };
    result.seen = format("vctrl moved %.1f mV, lock cleared ", moved * 1e3) + after_stop(lock_cleared) +
                  ", loss_of_lock set " + after_stop(loss_set);
    if (reference) result.seen += ", reference_present fell " + after_stop(absent);
    result.seen += relocked >= 0 ? format(", relocked %.2f us after the return", (relocked - until) * 1e6)
                                 : format(", no relock within %.0f us", after * 1e6);
    cases.push_back(result);
}

// the reference stuck at one level while locked, and never back
void reference_stuck(const Corner& corner, bool high) {
    Case result{format("reference_stuck_%s_%s", high ? "high" : "low", corner.name.c_str())};
    constexpr double watch = 5e-6;
    auto engine = start(corner.parameters, 16);
    double locked = run_to_lock(*engine, lock_limit + 5e-6);
    if (locked < 0) {
        result.check(false, "no lock before the stuck reference");
        cases.push_back(result);
        return;
    }
    // halfway into the high or the low half cycle
    double from = std::ceil((locked + 2e-6) / period) * period + (high ? 0.75 : 0.25) * period;
    engine->stick_reference(from, high);
    double moved = hold_run(*engine, from, from + watch);
    Registers registers = read_all(*engine);
    double lock_cleared = first_status(*engine, from, 1, [](auto& c) { return !c.locked; });
    double absent = first_status(*engine, from, 1, [](auto& c) { return !c.reference_present; });

    result.check(moved < hold_limit, format("vctrl moved %.1f mV", moved * 1e3));
    result.check(lock_cleared >= 0, "lock not cleared");
    result.check(absent >= 0, "reference_present did not fall");
    result.check(registers.status >= 0 && (registers.status & loss_bit) && !(registers.status & locked_bit),
                 "status not loss_of_lock without lock");
    result.check(!engine->outputs().pump_enable, "pump enabled");
    result.model_range(*engine);
    result.seen = format("vctrl moved %.1f mV in %.0f us, lock cleared after %.0f ns, status 0x%02x, pump_enable %d",
                         moved * 1e3, watch * 1e6, (lock_cleared - from) * 1e9, registers.status,
                         engine->outputs().pump_enable ? 1 : 0);
    cases.push_back(result);
}

void host_polling(const Corner& corner) {
    Case result{"host_polling"};
    auto engine = start(corner.parameters, 16);
    engine->poll(status_address, 80e-9);
    double locked = run_to_lock(*engine, lock_limit + 5e-6);
    engine->run_until(std::max(locked, engine->time()) + 2e-6);
    engine->poll(status_address, 0);

    int present = 0, missing = 0;
    double first_present = -1;
    for (const Read& read : engine->reads) {
        if (!read.polled) continue;
        bool seen = read.data & present_bit;
        if (seen && first_present < 0) first_present = read.time;
        if (first_present < 0) continue;
        ++(seen ? present : missing);
    }
    double rose = first_status(*engine, 0, 1, [](auto& c) { return c.reference_present; });
    bool fell_after_rise = false;
    for (const auto& change : engine->status_changes)
        fell_after_rise = fell_after_rise || (rose >= 0 && change.time > rose && !change.reference_present);
    result.check(first_present >= 0, "no poll read the reference present");
    result.check(missing == 0, format("%d polls read the reference missing", missing));
    result.check(!fell_after_rise, "reference_present fell");
    result.check(locked >= 0, "no lock while polling");
    result.model_range(*engine);
    result.seen = first_present < 0 ? format("%d polls, none present", static_cast<int>(engine->reads.size()))
                                    : format("%d polls every 80 ns from %.2f us, %d present", present + missing,
                                             first_present * 1e6, present);
    cases.push_back(result);
}

// The logic's copy of the divided edge is moved against the pfd's, early by delaying the pfd's copy
// (the loop pulls the ring earlier) and late by delaying the logic's own. Steps of 0.25 ns keep the
// pfd's phase error inside the phase_ok window.
void divided_skew(const Corner& corner) {
    Case result{"divided_skew"};
    constexpr double step = 0.25e-9, widest = 3e-9, jitter = 100e-12, dwell = 2 * 32 * period;
    auto engine = start(corner.parameters, 16);
    engine->logic_divided_jitter = jitter;
    double locked = run_to_lock(*engine, lock_limit + 5e-6);
    if (locked < 0) {
        result.check(false, "no lock with 100 ps of jitter on the logic's divided clock");
        cases.push_back(result);
        return;
    }
    engine->run_until(locked + dwell);

    int points = 1;
    for (double skew = step; skew <= widest + 1e-15; skew += step, ++points) {
        engine->pfd_divided_delay = skew;
        engine->run_until(engine->time() + dwell);
    }
    for (double skew = widest - step; skew >= -1e-15; skew -= step) {
        engine->pfd_divided_delay = std::max(skew, 0.0);
        engine->run_until(engine->time() + 0.25 * dwell);
    }
    for (double skew = step; skew <= widest + 1e-15; skew += step, ++points) {
        engine->logic_divided_delay = skew;
        engine->run_until(engine->time() + dwell);
    }
    double lost = first_status(*engine, locked, 1, [](auto& c) { return !c.locked || c.loss_of_lock; });

    // trim windows against the edges that reached the logic
    Registers registers = read_all(*engine);
    const auto& releases = engine->divider_releases;
    int worst = 0;
    int reported[2] = {registers.count_low, registers.count_high};
    std::string counted;
    auto done = std::find_if(releases.begin(), releases.end(),
                             [&](double t) { return t > engine->calibration_done_at; });
    if (done - releases.begin() >= 2) {
        for (int k = 0; k < 2; ++k) {
            double open = *(done - 2 + k), close = open + trim_window * period;
            int edges = std::count_if(engine->logic_divided_edges.begin(), engine->logic_divided_edges.end(),
                                      [&](double t) { return t > open && t < close; });
            worst = std::max(worst, std::abs(reported[k] - edges));
            counted += (k ? " and " : "") + std::to_string(edges);
        }
    } else {
        worst = 99;
    }

    result.check(lost < 0, lost < 0 ? "" : format("lock lost at %.2f us", lost * 1e6));
    result.check(worst <= 1, format("trim count off by %d", worst));
    result.model_range(*engine);
    result.seen = format("%d skews from -3 to +3 ns, 100 ps rms jitter, %s; trim counts %d and %d against %s edges",
                         points, lost < 0 ? "lock held" : "lock lost", registers.count_low,
                         registers.count_high, counted.c_str());
    cases.push_back(result);
}

// Single reference edges moved late (the divided edge leads) or early (it lags), which lock
// rides through unless the loop's answer adds bad cycles, then steps of the reference phase.
void lead_lag(const Corner& corner) {
    Case result{format("lead_lag_%s", corner.name.c_str())};
    auto engine = start(corner.parameters, 16);
    double locked = run_to_lock(*engine, lock_limit + 5e-6);
    if (locked < 0) {
        result.check(false, "no lock");
        cases.push_back(result);
        return;
    }
    engine->run_until(locked + 1e-6);

    // returns when lock cleared after the next edge, and waits for lock again
    double offset = 0;
    auto disturb = [&](double shift, bool step) {
        double at = std::ceil(engine->time() / period + 1) * period;
        if (step) {
            offset += shift;
            engine->delay_reference_after(at - 0.5 * period, offset);
        } else {
            engine->displace_reference_edge(at, shift);
        }
        engine->run_until(at + 1e-6);
        double cleared = first_status(*engine, at, 1, [](auto& c) { return !c.locked; });
        engine->write(status_address, loss_bit);
        run_to_lock(*engine, engine->time() + 10e-6);
        engine->run_until(engine->time() + 0.5e-6);
        return cleared < 0 ? -1.0 : cleared - at;
    };

    // smallest single moved edge that clears lock, each way
    double tolerance[2] = {-1, -1};
    for (int side = 0; side < 2; ++side) {
        for (double size = 0.25e-9; size <= 8e-9 + 1e-15 && engine->outputs().locked; size += 0.25e-9) {
            if (disturb(side == 0 ? size : -size, false) >= 0) {
                tolerance[side] = size;
                break;
            }
        }
    }
    double step[2];
    for (int side = 0; side < 2; ++side) step[side] = disturb(side == 0 ? 3e-9 : -3e-9, true);
    bool relocked = engine->outputs().locked;

    auto text = [](double size) { return size < 0 ? std::string("none up to 8 ns") : format("%.2f ns", size * 1e9); };
    result.check(tolerance[0] < 0 || tolerance[0] > single_edge_holds, "a lead of 2 ns or less cleared lock");
    result.check(tolerance[1] < 0 || tolerance[1] > single_edge_holds, "a lag of 2 ns or less cleared lock");
    for (int side = 0; side < 2; ++side)
        result.check(step[side] >= 0 && step[side] < 0.2e-6,
                     format("a %s step of 3 ns left lock set", side == 0 ? "lead" : "lag"));
    result.check(step[0] < 0 || step[1] < 0 || std::abs(step[0] - step[1]) <= 2 * period,
                 "lead and lag steps cleared lock more than two cycles apart");
    result.check(relocked, "no lock after the last step");
    result.model_range(*engine);
    result.seen = "one edge clears lock from a lead of " + text(tolerance[0]) + " and a lag of " + text(tolerance[1]) +
                  format(", steps of 3 ns clear it in %.0f ns (lead) and %.0f ns (lag)", step[0] * 1e9, step[1] * 1e9);
    cases.push_back(result);
}

double phase_at(const Engine& engine, double time) {
    for (const auto& sample : engine.ring_phase_at_falling_edges)
        if (std::abs(sample.time - time) < 1e-12) return sample.phase;
    return NAN;
}

// Both windows at the worst divider phases of the design review (finding 7): the count at 0.20 vdd
// just under an integer and the one at 0.45 vdd just over, and the reverse.
void trim_phase(const Corner& corner, bool low_high) {
    Case result{format("trim_phase%s_%s", low_high ? "" : "_reversed", corner.name.c_str())};
    const Parameters& p = corner.parameters;
    constexpr int ratio = 16;
    double want_low = low_high ? 0.95 : 0.05, want_high = low_high ? 0.05 : 0.95;

    double best = 1e9, reference = reference_hz;
    int band = -1;
    for (double scale = 0.97; scale <= 1.03; scale += 2e-6) {
        double r = reference_hz * scale;
        auto bands = expected_bands(p, ratio, r);
        if (bands.size() != 1) continue;
        int b = *bands.begin();
        double x_low = ideal_count(p, b, p.tap[0], ratio, r, trim_window);
        double x_high = ideal_count(p, b, p.tap[2], ratio, r, trim_window);
        double score = std::abs(x_low - std::floor(x_low) - want_low) + std::abs(x_high - std::floor(x_high) - want_high);
        if (score < best) {
            best = score;
            reference = r;
            band = b;
        }
    }

    auto engine = start(p, ratio, reference);
    engine->trace_ring_phase = true;
    run_while(*engine, 30e-6, [&] { return !engine->outputs().calibration_done; });
    engine->run_until(engine->time() + 0.2e-6);
    Registers registers = read_all(*engine);

    const auto& releases = engine->divider_releases;
    auto done = std::find_if(releases.begin(), releases.end(),
                             [&](double t) { return t > engine->calibration_done_at; });
    double x[2] = {NAN, NAN};
    int reported[2] = {registers.count_low, registers.count_high};
    bool floors_ok = true;
    if (done - releases.begin() >= 2) {
        for (int k = 0; k < 2; ++k) {
            double open = *(done - 2 + k);
            double close = open + trim_window / reference;
            x[k] = (phase_at(*engine, close) - phase_at(*engine, open)) / ratio;
            // the count is the floor of the window less the divider delay, and the ring's phase at
            // the release brings the first divided edge up to 1/N of a cycle early
            double delay_share = p.divider_delay * x[k] * reference / trim_window;
            floors_ok = floors_ok && reported[k] <= x[k] - delay_share + 1.0 / ratio &&
                        reported[k] > x[k] - delay_share - 1;
        }
    } else {
        floors_ok = false;
    }
    double difference = x[0] - x[1];
    int ideal_code = difference < code3_below ? 3 : difference < code2_below ? 2 : difference < code1_below ? 1 : 0;

    result.check(registers.status >= 0 && (registers.status & done_bit), "calibration_done not set");
    result.check(registers.band == band, format("band %d, not %d", registers.band, band));
    result.check(!std::isnan(difference) && floors_ok, "a trim count is not the floor of its window");
    result.check(std::abs(registers.count_low - registers.count_high - difference) < 1,
                 "difference off by a count or more");
    result.check(std::abs(registers.code - ideal_code) <= 1, format("code %d against ideal %d", registers.code, ideal_code));
    result.model_range(*engine);
    result.seen = format("reference %.4f MHz, band %d, windows %.2f and %.2f read %d and %d, code %d (ideal %d)",
                         reference / 1e6, registers.band, x[0], x[1], registers.count_low, registers.count_high,
                         registers.code, ideal_code);
    cases.push_back(result);
}

// a ring that latches when its band switches while it runs
void ring_latch(const Corner& corner) {
    Case result{format("ring_latch_%s", corner.name.c_str())};
    const Parameters& p = corner.parameters;
    auto engine = start(p, 16, reference_hz, true);
    double enabled = enable_time(*engine);
    double locked = run_to_lock(*engine, enabled + lock_limit + 5e-6);
    Registers registers = read_all(*engine);
    auto bands = expected_bands(p, 16, reference_hz);

    result.check(registers.status >= 0 && (registers.status & done_bit) && !(registers.status & failed_bit),
                 "calibration did not succeed");
    result.check(engine->ring_latches == 0, format("ring latched %d times", engine->ring_latches));
    result.check(engine->band_changes_running == 0,
                 format("%d band changes with the ring running", engine->band_changes_running));
    result.check(bands.count(registers.band) > 0, "band not " + list(bands));
    result.check(locked >= 0 && locked - enabled <= lock_limit, "no lock within 20 us");
    result.model_range(*engine);
    result.seen = format("%d band changes, %d with the ring running, band %d, %s", engine->band_changes,
                         engine->band_changes_running, registers.band, lock_text(locked, enabled).c_str());
    cases.push_back(result);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: logic_bench TT SLOW FAST (parameters files of the loop model)\n");
        return 2;
    }
    std::vector<Corner> corners;
    const char* names[3] = {"tt", "slow", "fast"};
    try {
        for (int k = 0; k < 3; ++k) corners.push_back({names[k], read_parameters(argv[k + 1])});
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    const Corner& typical = corners[0];

    for (const Corner& corner : corners)
        for (int ratio = 12; ratio <= 16; ++ratio) cold_start(corner, ratio);
    for (const Corner& corner : corners)
        for (int band : {0, 7})
            for (bool beyond : {true, false}) calibration_limit(corner, band, beyond);
    for (const Corner& corner : corners)
        for (int band : {0, 7}) range_edge(corner, band);
    for (const Corner& corner : corners) {
        for (double length : {0.5e-6, 2e-6, 5e-6}) clock_stopped(corner, true, length);
        clock_stopped(corner, false, 2e-6);
        reference_stuck(corner, true);
        reference_stuck(corner, false);
    }
    host_polling(typical);
    divided_skew(typical);
    for (const Corner& corner : corners)
        for (bool low_high : {true, false}) trim_phase(corner, low_high);
    for (const Corner& corner : corners) ring_latch(corner);
    for (const Corner& corner : corners) lead_lag(corner);

    int failures = 0;
    for (const Case& item : cases) {
        failures += static_cast<int>(item.misses.size());
        std::string detail;
        for (const auto& miss : item.misses) detail += miss + "; ";
        std::printf("case %s: %s (%s%s%s)\n", item.name.c_str(), item.misses.empty() ? "pass" : "miss",
                    detail.c_str(), item.seen.c_str(), item.note.c_str());
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
