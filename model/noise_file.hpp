#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

struct Spectrum {
    std::vector<double> offset;
    std::vector<double> density;
    double at(double frequency) const;
};

struct NoiseFile {
    int band = 0;
    double vctrl = 0;
    double frequency = 0;
    double vdd = 0;
    double temperature = 0;
    std::map<std::string, Spectrum> sources;
    const Spectrum& source(const std::string& name) const;
};

NoiseFile read_noise(const std::string& path);

}  // namespace model
