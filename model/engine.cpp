#include "engine.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double max_substep = 1e-9;
constexpr double range_tolerance = 1e-3;

// three-point Gauss-Legendre nodes on [0, 1]
constexpr double gauss_x[3] = {0.1127016653792583, 0.5, 0.8872983346207417};
constexpr double gauss_w[3] = {5.0 / 18, 8.0 / 18, 5.0 / 18};

}  // namespace

Engine::Engine(const EngineSetup& setup) : setup_(setup), p_(*setup.parameters) {
    filter_.r = p_.r;
    filter_.c1 = p_.c1;
    filter_.c2 = p_.c2;
    pfd_.reset = p_.pfd_reset;
    pfd_.dead = p_.pfd_dead;
    range_.vdd = p_.vdd;
    stop_reference(setup.reference_fault.stop_from, setup.reference_fault.stop_until);
    stick_reference(setup.reference_fault.stuck_from, setup.reference_fault.stuck_high);
    if (!setup_.oscillator) setup_.oscillator = &p_.oscillator();
}

double Engine::frequency_at(double v) const {
    const BandCurve& curve = setup_.oscillator->band(out_.band);
    double f = curve.frequency(v);
    if (setup_.ring_gain_scale != 1.0) {
        double pivot = curve.frequency(setup_.ring_gain_pivot);
        f = pivot + setup_.ring_gain_scale * (f - pivot);
    }
    return std::max(f, 0.0);
}

double Engine::ring_frequency() const { return ring_running_ ? frequency_at(filter_.vctrl) : 0.0; }

double Engine::reference_rise(long index) const {
    double t = index / setup_.reference;
    if (index == displaced_index_) t += displaced_by_;
    return t >= step_time_ ? t + step_delay_ : t;
}

void Engine::delay_reference_after(double time, double delay) {
    step_time_ = time;
    step_delay_ = delay;
}

void Engine::write(int address, int data) { writes_.push_back({address, data}); }

void Engine::read(int address) { read_queue_.push_back(address); }

void Engine::poll(int address, double period) {
    poll_address_ = address;
    poll_period_ = period;
    next_poll_ = now_;
}

void Engine::stop_reference(double from, double until) {
    reference_stop_from_ = from;
    reference_stop_until_ = until;
}

// the reference stays at one level from time on, with an edge to it if needed
void Engine::stick_reference(double from, bool high) {
    reference_stuck_from_ = from;
    reference_stuck_high_ = high;
}

void Engine::stop_divided(double from, double until) {
    divided_stop_from_ = from;
    divided_stop_until_ = until;
}

// moves the first rising reference edge at or after time, and its falling edge with it
void Engine::displace_reference_edge(double time, double shift) {
    displaced_index_ = static_cast<long>(std::ceil(time * setup_.reference - 1e-9));
    displaced_by_ = shift;
}

double Engine::pump_current() const {
    if (!out_.pump_enable || !out_.bias_enable) return 0.0;
    int code = setup_.code_override >= 0 ? setup_.code_override : out_.code;
    double v = filter_.vctrl;
    double current = 0;
    // up sinks from vctrl, because the ring slows as vctrl rises
    if (pfd_.up && v > 0) current -= p_.pump_up[code].at(v);
    if (pfd_.down && v < p_.vdd) current += p_.pump_down[code].at(v);
    return current;
}

double Engine::ladder_conductance(double* voltage) const {
    double g = 0, weighted = 0;
    if (out_.ladder_enable) {
        const bool gates[3] = {out_.force_low, out_.force_mid, out_.force_high};
        for (int k = 0; k < 3; ++k) {
            if (!gates[k]) continue;
            g += 1 / p_.thevenin[k];
            weighted += p_.tap[k] / p_.thevenin[k];
        }
    }
    *voltage = g > 0 ? weighted / g : 0;
    return g;
}

double Engine::phase_gain(double dt, double current, double g, double tap) const {
    if (!ring_running_ || dt <= 0) return 0.0;
    double sum = 0;
    for (int k = 0; k < 3; ++k) sum += gauss_w[k] * frequency_at(filter_.vctrl_after(gauss_x[k] * dt, current, g, tap));
    return sum * dt;
}

void Engine::advance(double dt, double current, double g, double tap) {
    phase_ += phase_gain(dt, current, g, tap);
    filter_.advance(dt, current, g, tap);
    filter_.vctrl = std::clamp(filter_.vctrl, 0.0, p_.vdd);
    now_ += dt;
    check_range(dt, current);
}

// the pump table counts while current flows, the oscillator table while the ring runs
void Engine::check_range(double dt, double current) {
    double v = filter_.vctrl;
    double outside = 0;
    if (current != 0) {
        int code = setup_.code_override >= 0 ? setup_.code_override : out_.code;
        const PumpCurve& up = p_.pump_up[code];
        const PumpCurve& down = p_.pump_down[code];
        double low = std::max(up.vctrl.front(), down.vctrl.front());
        double high = std::min(up.vctrl.back(), down.vctrl.back());
        outside = std::max({outside, low - v, v - high});
    }
    if (ring_running_) {
        const BandCurve& curve = setup_.oscillator->band(out_.band);
        outside = std::max({outside, curve.low_end() - v, v - curve.high_end()});
    }
    if (outside > range_tolerance) {
        range_.beyond = std::max(range_.beyond, outside);
        range_.time_beyond += dt;
        if (range_.first_at < 0) range_.first_at = now_;
    }
}

void Engine::preset(int band, int code, int ratio, double vctrl) {
    bypass_ = true;
    out_ = LogicOutputs();
    out_.band = band;
    out_.code = code;
    out_.p = ratio / 4;
    out_.s = ratio % 4;
    out_.pump_enable = true;
    out_.bias_enable = true;
    out_.divider_reset = false;
    out_.ring_hold = false;
    ratio_ = ratio;
    filter_.vctrl = filter_.cap_top = vctrl;
    ring_running_ = true;
    counting_ = true;
    phase_ = 0;
    target_ = ratio;
    pump_enabled_at = 0;

    // first reference edge where the first divided edge falls
    double first = ratio / frequency_at(vctrl) + p_.divider_delay;
    next_reference_ = 1;
    step_time_ = never;
    double offset = first - 1 / setup_.reference;
    // shift the reference grid by moving time zero instead of the edges
    now_ = -offset;
}

void Engine::attach(std::unique_ptr<Logic> logic, const std::vector<Write>& writes) {
    logic_ = std::move(logic);
    writes_ = writes;
    bypass_ = false;
    in_ = LogicInputs();
    now_ = 0;
    next_reference_ = 1;
    evaluate();
}

void Engine::evaluate() {
    if (bypass_) return;
    in_.reset_n = now_ >= reset_release_;
    apply(logic_->evaluate(in_, now_));
}

void Engine::apply(const LogicOutputs& next) {
    LogicOutputs previous = out_;
    out_ = next;
    ratio_ = std::max(1, 4 * next.p + next.s);

    if (next.band != previous.band) {
        ++band_changes;
        if (ring_running_) {
            ++band_changes_running;
            if (setup_.ring_latches) {
                ring_latched_ = true;
                ++ring_latches;
            }
        }
    }
    if (next.ring_hold) ring_latched_ = false;
    if (next.locked != previous.locked || next.loss_of_lock != previous.loss_of_lock ||
        next.reference_present != previous.reference_present)
        status_changes.push_back({now_, next.locked, next.loss_of_lock, next.reference_present});

    bool running = next.bias_enable && !next.ring_hold && !ring_latched_;
    ring_running_ = running;

    if (next.divider_reset && !previous.divider_reset) {
        counting_ = false;
        emissions_.clear();
        emissions_separate_.clear();
        logic_edges_.clear();
        if (in_.div_clock) logic_divided(false);
        divided_fall_ = never;
    }
    if (!next.divider_reset && (previous.divider_reset || !counting_)) {
        if (previous.divider_reset) divider_releases.push_back(now_);
        counting_ = true;
        // the N-th ring edge after release
        target_ = std::floor(phase_) + ratio_;
    }
    if (next.pump_enable && !previous.pump_enable) pump_enabled_at = now_;
    if (next.calibration_done && !previous.calibration_done) calibration_done_at = now_;
    if (next.locked && !previous.locked) locked_at = now_;
    if (!next.locked) locked_at = -1;
}

void Engine::reference_edge(bool rising) {
    reference_high_ = rising;
    in_.ref_clock = rising;
    if (rising) {
        reference_edges.push_back(now_);
        pfd_.reference(now_);
        sample_ref_ = now_ + p_.pfd_sample_delay;
    } else if (trace_ring_phase) {
        ring_phase_at_falling_edges.push_back({now_, phase_});
    }
    evaluate();
    if (rising && after_reference_rise) after_reference_rise(*this);
}

bool Engine::split_divided() const {
    return pfd_divided_delay != 0 || logic_divided_delay != 0 || logic_divided_jitter != 0;
}

void Engine::emit_divided() {
    bool separate = split_divided();
    emissions_separate_.push_back(separate);
    if (!separate) {
        emissions_.push_back(now_ + p_.divider_delay);
        return;
    }
    emissions_.push_back(now_ + p_.divider_delay + pfd_divided_delay);

    double at = now_ + p_.divider_delay + logic_divided_delay;
    if (logic_divided_jitter > 0) at += logic_divided_jitter * normal_(jitter_random_);
    at = std::max(at, now_);
    if (!logic_edges_.empty()) at = std::max(at, logic_edges_.back().time);
    double f = ring_frequency();
    logic_edges_.push_back({at, true});
    logic_edges_.push_back({at + (f > 0 ? 0.5 * ratio_ / f : 0.5 / setup_.reference), false});
}

void Engine::divided_clock(bool rising, bool separate) {
    if (rising) {
        divided_edges.push_back(now_);
        pfd_.divided(now_);
        sample_div_ = now_ + p_.pfd_sample_delay;
        if (separate) return;
        double f = ring_frequency();
        divided_fall_ = now_ + (f > 0 ? 0.5 * ratio_ / f : 0.5 / setup_.reference);
    }
    logic_divided(rising);
}

void Engine::logic_divided(bool rising) {
    in_.div_clock = rising;
    if (rising) logic_divided_edges.push_back(now_);
    evaluate();
}

// queued writes first, then queued reads, then the poll when it is due
void Engine::start_transfer() {
    if (write_index_ < writes_.size()) {
        const Write& write = writes_[write_index_];
        in_.bus_write = true;
        in_.bus_address = write.address;
        in_.bus_write_data = write.data;
    } else if (!read_queue_.empty()) {
        in_.bus_write = false;
        in_.bus_address = read_queue_.front();
        read_queue_.pop_front();
        polling_ = false;
    } else if (poll_period_ > 0 && now_ >= next_poll_) {
        in_.bus_write = false;
        in_.bus_address = poll_address_;
        polling_ = true;
        while (next_poll_ <= now_) next_poll_ += poll_period_;
    } else {
        return;
    }
    in_.bus_select = true;
    in_.bus_enable = false;
    bus_phase_ = 1;
}

void Engine::bus_edge(bool rising) {
    in_.bus_clock = rising;
    // the bus reset is synchronised, so transfers wait well past its release
    if (!rising && now_ >= writes_from_) {
        // setup, access, then idle, each for one bus cycle
        if (bus_phase_ == 0) {
            start_transfer();
        } else if (bus_phase_ == 1) {
            in_.bus_enable = true;
            bus_phase_ = 2;
        } else {
            bool wrote = in_.bus_write;
            if (!wrote) reads.push_back({now_, in_.bus_address, out_.bus_read_data, polling_});
            in_.bus_select = false;
            in_.bus_enable = false;
            in_.bus_write = false;
            bus_phase_ = 0;
            if (wrote && ++write_index_ == writes_.size()) writes_done_ = now_;
        }
    }
    evaluate();
}

void Engine::run_until(double t_end) {
    while (now_ < t_end) {
        // next scheduled event
        double half = 0.5 / setup_.reference;
        // edges inside a stop are skipped up to this run's end, so a stop without end is safe
        while (!reference_high_ && stopped(reference_rise(next_reference_)) &&
               reference_rise(next_reference_) < t_end)
            ++next_reference_;
        double t_reference = reference_high_ ? reference_rise(next_reference_ - 1) + half : reference_rise(next_reference_);
        if (!reference_high_ && stopped(t_reference)) t_reference = never;
        if (t_reference >= reference_stuck_from_)
            t_reference = reference_high_ == reference_stuck_high_ ? never : std::max(reference_stuck_from_, now_);
        double t_bus = bypass_ ? never : next_bus_ * 0.5 * setup_.bus_period;
        double t_emit = emissions_.empty() ? never : emissions_.front();
        double t_logic = logic_edges_.empty() ? never : logic_edges_.front().time;
        double t_next = std::min({t_reference, t_bus, t_emit, t_logic, pfd_.reset_end, sample_ref_, sample_div_,
                                  divided_fall_, t_end});

        // ring reaching the next divided edge first
        double current = pump_current();
        double tap = 0;
        double g = ladder_conductance(&tap);
        bool emitted = false;
        while (now_ < t_next) {
            double dt = std::min(max_substep, t_next - now_);
            double gain = phase_gain(dt, current, g, tap);
            if (counting_ && ring_running_ && phase_ + gain >= target_) {
                double low = 0, high = dt;
                for (int k = 0; k < 60; ++k) {
                    double mid = 0.5 * (low + high);
                    (phase_ + phase_gain(mid, current, g, tap) >= target_ ? high : low) = mid;
                }
                advance(high, current, g, tap);
                if (now_ < divided_stop_from_ || now_ >= divided_stop_until_) emit_divided();
                target_ += ratio_;
                emitted = true;
                break;
            }
            advance(dt, current, g, tap);
        }
        if (emitted || now_ >= t_end) continue;
        now_ = t_next;

        // events due now
        if (t_next == t_emit) {
            emissions_.pop_front();
            bool separate = emissions_separate_.front();
            emissions_separate_.pop_front();
            if (counting_) divided_clock(true, separate);
        } else if (t_next == t_logic) {
            LogicEdge edge = logic_edges_.front();
            logic_edges_.pop_front();
            if (counting_) logic_divided(edge.rising);
        } else if (t_next == divided_fall_) {
            divided_fall_ = never;
            logic_divided(false);
        } else if (t_next == pfd_.reset_end) {
            pfd_.clear();
        } else if (t_next == sample_ref_ || t_next == sample_div_) {
            bool idle = !pfd_.up && !pfd_.down;
            if (t_next == sample_ref_) {
                ok_ref_ = idle;
                sample_ref_ = never;
            } else {
                ok_div_ = idle;
                sample_div_ = never;
            }
            in_.phase_ok = ok_ref_ && ok_div_;
            evaluate();
        } else if (t_next == t_reference) {
            if (now_ >= reference_stuck_from_) {
                if (!reference_high_) ++next_reference_;
                reference_edge(!reference_high_);
            } else if (reference_high_) {
                reference_edge(false);
            } else {
                ++next_reference_;
                reference_edge(true);
            }
        } else if (t_next == t_bus) {
            ++next_bus_;
            bus_edge(next_bus_ % 2 == 0);
        }
    }
}

}  // namespace model
