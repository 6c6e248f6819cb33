#include "noise_file.hpp"

#include <algorithm>
#include <cmath>

#include "parameters.hpp"

namespace model {

double Spectrum::at(double f) const {
    // power law between grid points, flat outside
    if (f <= offset.front()) return density.front();
    if (f >= offset.back()) return density.back();
    size_t k = std::upper_bound(offset.begin(), offset.end(), f) - offset.begin() - 1;
    double s = std::log(f / offset[k]) / std::log(offset[k + 1] / offset[k]);
    if (density[k] <= 0 || density[k + 1] <= 0) return density[k] + s * (density[k + 1] - density[k]);
    return std::exp(std::log(density[k]) + s * std::log(density[k + 1] / density[k]));
}

const Spectrum& NoiseFile::source(const std::string& name) const {
    auto found = sources.find(name);
    if (found == sources.end()) throw InputError("noise file has no source '" + name + "'");
    return found->second;
}

NoiseFile read_noise(const std::string& path) {
    const std::map<std::string, std::vector<std::string>> kinds = {
        {"phase_noise", {"ring", "bias", "buffer"}},
        {"current_noise", {"pump_on"}},
        {"timing_noise", {"divider", "pfd"}}};
    NoiseFile noise;
    bool operating_point = false;
    std::map<std::string, std::map<double, double>> points;

    for (const auto& full : read_records(path)) {
        std::vector<std::string> record(full.begin(), full.end() - 1);
        const std::string& where = full.back();
        if (record[0] == "operating_point") {
            if (operating_point) throw InputError(where + ": operating_point given twice");
            const std::vector<std::string> names = {"band", "vctrl", "frequency_hz", "vdd", "temperature_c"};
            if (record.size() != 1 + 2 * names.size()) throw InputError(where + ": operating_point is malformed");
            for (size_t k = 0; k < names.size(); ++k)
                if (record[1 + 2 * k] != names[k]) throw InputError(where + ": expected '" + names[k] + "'");
            noise.band = static_cast<int>(number(record[2], where));
            noise.vctrl = number(record[4], where);
            noise.frequency = number(record[6], where);
            noise.vdd = number(record[8], where);
            noise.temperature = number(record[10], where);
            operating_point = true;
            continue;
        }
        auto kind = kinds.find(record[0]);
        if (kind == kinds.end()) throw InputError(where + ": unknown key '" + record[0] + "'");
        if (record.size() != 4) throw InputError(where + ": '" + record[0] + "' takes a source, an offset and a density");
        if (std::find(kind->second.begin(), kind->second.end(), record[1]) == kind->second.end())
            throw InputError(where + ": '" + record[1] + "' is not a source of " + record[0]);
        double offset = number(record[2], where), density = number(record[3], where);
        if (!(offset > 0) || density < 0) throw InputError(where + ": offset or density out of range");
        if (!points[record[1]].emplace(offset, density).second) throw InputError(where + ": offset given twice");
    }
    if (!operating_point) throw InputError(path + ": no operating_point line");

    const std::vector<double>* grid = nullptr;
    for (const auto& [kind, names] : kinds) {
        for (const auto& name : names) {
            auto found = points.find(name);
            if (found == points.end()) throw InputError(path + ": source '" + name + "' is missing");
            Spectrum spectrum;
            for (const auto& [f, s] : found->second) {
                spectrum.offset.push_back(f);
                spectrum.density.push_back(s);
            }
            noise.sources[name] = spectrum;
            if (!grid) {
                grid = &noise.sources[name].offset;
            } else if (*grid != spectrum.offset) {
                throw InputError(path + ": source '" + name + "' is on another offset grid");
            }
        }
    }
    const auto& offsets = *grid;
    if (offsets.front() > 1e3 * 1.0001 || offsets.back() < 1e8 * 0.9999)
        throw InputError(path + ": offsets must run from 1 kHz to 100 MHz");
    if (offsets.size() < 50) throw InputError(path + ": fewer than 10 offsets a decade");
    return noise;
}

}  // namespace model
