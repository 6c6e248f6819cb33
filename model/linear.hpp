#pragma once

#include <complex>
#include <functional>
#include <map>
#include <string>

namespace model {

struct NoiseFile;

struct Loop {
    double icp = 0;    // A
    double kvco = 0;   // Hz/V, magnitude
    double r = 0, c1 = 0, c2 = 0;
    double ratio = 0;

    std::complex<double> impedance(double f) const;
    std::complex<double> open(double f) const;
    std::complex<double> closed(double f) const { auto g = open(f); return g / (1.0 + g); }
    std::complex<double> error(double f) const { return 1.0 / (1.0 + open(f)); }

    double crossover() const;
    double phase_margin() const;
    double bandwidth() const;
};

// integral of density(f) df from f1 to f2 on a log grid
double integrate(const std::function<double(double)>& density, double f1, double f2);

struct Jitter {
    double total = 0;                        // s rms
    std::map<std::string, double> by_source; // s rms
};

struct NoiseSetting {
    Loop loop;
    double reference = 0;   // Hz
    double on_fraction = 0; // share of a reference period with both pump currents on
    double temperature = 0; // C
};

// output phase noise of every source at offset f, rad^2/Hz
std::map<std::string, double> output_phase_noise(const NoiseSetting& setting, const NoiseFile& noise, double f);
Jitter integrated_jitter(const NoiseSetting& setting, const NoiseFile& noise, double f1, double f2);

}  // namespace model
