#include <cmath>
#include <cstdio>

#include "filter.hpp"
#include "linear.hpp"
#include "pfd.hpp"

using namespace model;

namespace {

int failures = 0;

void check(bool ok, const char* what, double got, double expected) {
    std::printf("%s %s: got %.6g, expected %.6g\n", ok ? "pass" : "FAIL", what, got, expected);
    if (!ok) ++failures;
}

void near(const char* what, double got, double expected, double relative) {
    check(std::abs(got - expected) <= relative * std::abs(expected), what, got, expected);
}

}  // namespace

int main() {
    // third-order loop of the design review, finding 2
    Loop loop{21e-6, 300e6, 25e3, 20e-12, 1e-12, 16};
    near("f-3dB of 21 uA, 25 kOhm, 20 pF, 1 pF, 300 MHz/V, N 16", loop.bandwidth(), 2.21e6, 0.01);
    near("unity-gain crossover", loop.crossover(), 1.49e6, 0.01);
    near("phase margin", loop.phase_margin(), 65.0, 0.01);

    // integration of spectra with closed-form integrals
    const double f1 = 10e3, f2 = 25e6;
    near("flat spectrum", integrate([](double) { return 3e-12; }, f1, f2), 3e-12 * (f2 - f1), 1e-6);
    near("1/f^2 spectrum", integrate([](double f) { return 5e-2 / (f * f); }, f1, f2), 5e-2 * (1 / f1 - 1 / f2),
         1e-6);

    // filter step for a constant pump current against the closed form
    LoopFilter filter{25e3, 20e-12, 1e-12, 0.5, 0.5};
    const double current = 12e-6, total = 21e-12, tau = 25e3 * 20e-12 * 1e-12 / total;
    for (int k = 0; k < 300; ++k) filter.advance(1e-9, current, 0, 0);
    double t = 300e-9;
    double expected = 0.5 + current * t / total + 20e-12 / total * current * 25e3 * 20e-12 / total * (1 - std::exp(-t / tau));
    near("vctrl after 300 ns of 12 uA", filter.vctrl, expected, 1e-9);
    near("charge kept over the step", 20e-12 * filter.cap_top + 1e-12 * filter.vctrl, total * 0.5 + current * t, 1e-9);

    // ladder path: a vanishing conductance agrees with the plain path, a real one settles on the tap
    LoopFilter plain{25e3, 20e-12, 1e-12, 0.4, 0.6}, weak = plain;
    plain.advance(50e-9, -9e-6, 0, 0);
    weak.advance(50e-9, -9e-6, 1e-15, 0.585);
    near("ladder path with no conductance", weak.vctrl, plain.vctrl, 1e-6);
    LoopFilter forced{25e3, 20e-12, 1e-12, 0.2, 0.7};
    forced.advance(5e-6, 0, 1 / 3e3, 0.585);
    near("ladder forcing cap_top", forced.cap_top, 0.585, 1e-6);
    near("ladder forcing vctrl", forced.vctrl, 0.585, 1e-6);

    // an edge inside the dead time is lost, one just after it sets the flop
    PhaseDetector pfd;
    pfd.reset = 300e-12;
    pfd.dead = 1e-9;
    pfd.reference(0);
    pfd.divided(10e-12);
    near("reset pulse ends", pfd.reset_end, 310e-12, 1e-9);
    pfd.clear();
    pfd.reference(900e-12);
    check(!pfd.up, "reference edge inside the dead time is lost", pfd.up, 0);
    pfd.reference(1.02e-9);
    check(pfd.up && !pfd.down, "reference edge just after the dead time sets up", pfd.up, 1);
    pfd.divided(1.5e-9);
    near("second reset pulse ends", pfd.reset_end, 1.8e-9, 1e-9);

    std::printf("%d failed\n", failures);
    return failures ? 1 : 0;
}
