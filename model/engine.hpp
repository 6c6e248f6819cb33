#pragma once

#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "filter.hpp"
#include "logic.hpp"
#include "parameters.hpp"
#include "pfd.hpp"

namespace model {

struct Write {
    int address;
    int data;
};

struct Read {
    double time;
    int address;
    int data;
    bool polled;
};

struct StatusChange {
    double time;
    bool locked, loss_of_lock, reference_present;
};

struct PhaseSample {
    double time;
    double phase;  // ring cycles
};

constexpr double never = 1e300;

// Use of the pump and oscillator tables beyond their points, where the pump table is held flat
// and the oscillator table extended along its end slopes. Every excursion is reported. A short
// shallow one, such as the pulse across the filter resistor in an acquisition or in one cycle
// of a lost clock, leaves the run valid. One deeper than 0.05 vdd or longer than 1 us voids it.
struct RangeCheck {
    static constexpr double void_depth = 0.05;  // of vdd
    static constexpr double void_time = 1e-6;
    double vdd = 0;
    double beyond = 0;  // V, largest distance outside a table
    double time_beyond = 0;
    double first_at = -1;
    bool left() const { return first_at >= 0; }
    bool void_run() const { return beyond > void_depth * vdd || time_beyond > void_time; }
};

// a reference that stops for a while or sticks at one level
struct ReferenceFault {
    double stop_from = never, stop_until = never;
    double stuck_from = never;
    bool stuck_high = false;
};

struct EngineSetup {
    const Parameters* parameters = nullptr;
    const Oscillator* oscillator = nullptr;
    double reference = 50e6;
    double bus_period = 10e-9;
    int code_override = -1;
    double ring_gain_scale = 1.0;  // slope scale about ring_gain_pivot, tests only
    double ring_gain_pivot = 0.0;
    bool ring_latches = false;  // a band switch outside ring_hold stops the ring until the next hold
    ReferenceFault reference_fault;
};

class Engine {
public:
    explicit Engine(const EngineSetup& setup);

    // logic bypassed: pump enabled, ring running, divider counting from time zero
    void preset(int band, int code, int ratio, double vctrl);
    // logic in charge: reset, then the host writes in order
    void attach(std::unique_ptr<Logic> logic, const std::vector<Write>& writes);

    void run_until(double t_end);
    void delay_reference_after(double time, double delay);

    // host transfers after attach, queued behind the writes
    void write(int address, int data);
    void read(int address);
    void poll(int address, double period);

    // disturbances
    void stop_reference(double from, double until = never);
    void stick_reference(double from, bool high);
    void stop_divided(double from, double until);
    void displace_reference_edge(double time, double shift);

    double time() const { return now_; }
    double vctrl() const { return filter_.vctrl; }
    double cap_top() const { return filter_.cap_top; }
    double ring_frequency() const;
    const LogicOutputs& outputs() const { return out_; }
    const RangeCheck& range() const { return range_; }
    double pump_now() const { return pump_current(); }
    double writes_done_at() const { return writes_done_; }
    int ratio() const { return ratio_; }
    int band() const { return out_.band; }
    int code() const { return out_.code; }
    double ring_phase() const { return phase_; }

    // The pfd and the logic take their own copies of the divided edge. Any of these
    // nonzero delivers the logic's copy through its own queue.
    double pfd_divided_delay = 0;
    double logic_divided_delay = 0;
    double logic_divided_jitter = 0;  // rms, gaussian
    bool trace_ring_phase = false;
    std::function<void(const Engine&)> after_reference_rise;  // called once the logic has seen the edge

    std::vector<double> reference_edges;
    std::vector<double> divided_edges;
    double calibration_done_at = -1;
    double locked_at = -1;  // last rise of the lock flag
    double pump_enabled_at = -1;

    std::vector<double> logic_divided_edges;
    std::vector<double> divider_releases;
    std::vector<Read> reads;
    std::vector<StatusChange> status_changes;
    std::vector<PhaseSample> ring_phase_at_falling_edges;
    int band_changes = 0, band_changes_running = 0, ring_latches = 0;

private:
    double reference_rise(long index) const;
    double pump_current() const;
    double ladder_conductance(double* voltage) const;
    double frequency_at(double v) const;
    double phase_gain(double dt, double current, double g, double tap) const;
    void advance(double dt, double current, double g, double tap);
    void check_range(double dt, double current);
    bool stopped(double t) const { return t >= reference_stop_from_ && t < reference_stop_until_; }
    void apply(const LogicOutputs& next);
    void evaluate();
    void divided_edge_due(double t);
    void reference_edge(bool rising);
    void divided_clock(bool rising, bool separate = false);
    void logic_divided(bool rising);
    bool split_divided() const;
    void emit_divided();
    void start_transfer();
    void bus_edge(bool rising);

    RangeCheck range_;
    EngineSetup setup_;
    const Parameters& p_;
    LoopFilter filter_;
    std::unique_ptr<Logic> logic_;
    LogicInputs in_;
    LogicOutputs out_;
    bool bypass_ = false;

    double now_ = 0;
    double phase_ = 0;  // ring cycles
    bool ring_running_ = false;
    bool ring_latched_ = false;
    int ratio_ = 16;
    bool counting_ = false;
    double target_ = 0;

    // reference
    long next_reference_ = 0;
    bool reference_high_ = false;
    double step_time_ = 1e300, step_delay_ = 0;
    double reference_stop_from_ = 1e300, reference_stop_until_ = 1e300;
    double reference_stuck_from_ = 1e300;
    bool reference_stuck_high_ = false;
    long displaced_index_ = -1;
    double displaced_by_ = 0;

    // pfd
    PhaseDetector pfd_;
    double sample_ref_ = 1e300, sample_div_ = 1e300;
    bool ok_ref_ = false, ok_div_ = false;

    // divider output
    std::deque<double> emissions_;
    std::deque<bool> emissions_separate_;
    double divided_fall_ = 1e300;
    double divided_stop_from_ = 1e300, divided_stop_until_ = 1e300;
    struct LogicEdge {
        double time;
        bool rising;
    };
    std::deque<LogicEdge> logic_edges_;
    std::mt19937 jitter_random_{1};
    std::normal_distribution<double> normal_;

    // bus
    long next_bus_ = 1;
    std::vector<Write> writes_;
    size_t write_index_ = 0;
    int bus_phase_ = 0;
    std::deque<int> read_queue_;
    int poll_address_ = 0;
    bool polling_ = false;
    double poll_period_ = 0, next_poll_ = 0;
    double reset_release_ = 40e-9;
    double writes_from_ = 200e-9;
    double writes_done_ = -1;
};

}  // namespace model
