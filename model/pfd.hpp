#pragma once

namespace model {

// Tristate detector on rising edges. reset is the output pulse once both flops are set, and
// dead is how long reset_b stays low from that moment. An edge inside dead is lost, because
// the flop's reset still holds it clear.
struct PhaseDetector {
    static constexpr double never = 1e300;
    double reset = 0;
    double dead = 0;
    bool up = false, down = false;
    double reset_end = never;
    double dead_end = -never;

    bool accepts(double now) const { return reset_end == never && now >= dead_end; }

    void reference(double now) {
        if (!accepts(now)) return;
        up = true;
        if (down) both_set(now);
    }

    void divided(double now) {
        if (!accepts(now)) return;
        down = true;
        if (up) both_set(now);
    }

    void clear() {
        up = down = false;
        reset_end = never;
    }

private:
    void both_set(double now) {
        reset_end = now + reset;
        dead_end = now + dead;
    }
};

}  // namespace model
