#include "linear.hpp"

#include <cmath>

#include "noise_file.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

}  // namespace

std::complex<double> Loop::impedance(double f) const {
    std::complex<double> s(0, 2 * pi * f);
    double total = c1 + c2;
    return (1.0 + s * r * c1) / (s * total * (1.0 + s * r * c1 * c2 / total));
}

std::complex<double> Loop::open(double f) const {
    std::complex<double> s(0, 2 * pi * f);
    // Icp/(2 pi) A/rad times 2 pi Kvco rad/s/V
    return icp * kvco * impedance(f) / (ratio * s);
}

double Loop::crossover() const {
    double low = 1.0, high = 1e11;
    for (int k = 0; k < 200; ++k) {
        double mid = std::sqrt(low * high);
        (std::abs(open(mid)) > 1 ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

double Loop::phase_margin() const { return 180.0 + std::arg(open(crossover())) * 180.0 / pi; }

double Loop::bandwidth() const {
    // last downward crossing of 1/sqrt(2), found from the top of a log scan
    const double level = 1 / std::sqrt(2.0);
    const int per_decade = 400;
    double f_high = 1e11;
    double above = 0;
    for (int k = 0; k <= 9 * per_decade; ++k) {
        double f = f_high * std::pow(10.0, -static_cast<double>(k) / per_decade);
        if (std::abs(closed(f)) >= level) {
            above = f;
            break;
        }
    }
    if (above == 0) return std::nan("");
    double low = above, high = above * std::pow(10.0, 1.0 / per_decade);
    for (int k = 0; k < 100; ++k) {
        double mid = std::sqrt(low * high);
        (std::abs(closed(mid)) >= level ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

double integrate(const std::function<double(double)>& density, double f1, double f2) {
    // Simpson's rule in ln f
    const int per_decade = 400;
    int n = static_cast<int>(std::ceil(std::log10(f2 / f1) * per_decade));
    if (n % 2) ++n;
    double h = std::log(f2 / f1) / n;
    double sum = 0;
    for (int k = 0; k <= n; ++k) {
        double f = f1 * std::exp(h * k);
        double weight = (k == 0 || k == n) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * density(f) * f;
    }
    return sum * h / 3;
}

std::map<std::string, double> output_phase_noise(const NoiseSetting& setting, const NoiseFile& noise, double f) {
    const Loop& loop = setting.loop;
    double error = std::norm(loop.error(f));
    double closed = std::norm(loop.closed(f));
    double output = loop.ratio * setting.reference;
    std::map<std::string, double> out;

    out["ring"] = noise.source("ring").at(f) * error;
    out["bias"] = noise.source("bias").at(f) * error;

    // pump current to output phase is (2 pi N / Icp) G/(1+G)
    double pump_gain = 2 * pi * loop.ratio / loop.icp;
    out["pump"] = noise.source("pump_on").at(f) * setting.on_fraction * pump_gain * pump_gain * closed;

    double timing_gain = 2 * pi * output;
    out["divider"] = noise.source("divider").at(f) * timing_gain * timing_gain * closed;
    out["pfd"] = noise.source("pfd").at(f) * timing_gain * timing_gain * closed;

    // 4kTR in series with R, divided onto C2, then through the oscillator and 1/(1+G)
    std::complex<double> s(0, 2 * pi * f);
    std::complex<double> to_vctrl = (1.0 / (s * loop.c2)) / (loop.r + 1.0 / (s * loop.c1) + 1.0 / (s * loop.c2));
    std::complex<double> oscillator = 2 * pi * loop.kvco / s;
    double thermal = 4 * boltzmann * (setting.temperature + 273.15) * loop.r;
    out["resistor"] = thermal * std::norm(to_vctrl * oscillator) * error;

    out["buffer"] = noise.source("buffer").at(f);
    return out;
}

Jitter integrated_jitter(const NoiseSetting& setting, const NoiseFile& noise, double f1, double f2) {
    Jitter jitter;
    double output = setting.loop.ratio * setting.reference;
    double total = 0;
    for (const auto& [name, value] : output_phase_noise(setting, noise, f1)) {
        (void)value;
        double variance = integrate(
            [&, name = name](double f) { return output_phase_noise(setting, noise, f).at(name); }, f1, f2);
        jitter.by_source[name] = std::sqrt(variance) / (2 * pi * output);
        total += variance;
    }
    jitter.total = std::sqrt(total) / (2 * pi * output);
    return jitter;
}

}  // namespace model
