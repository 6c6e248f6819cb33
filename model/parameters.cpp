#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

int temperature_key(double celsius) { return static_cast<int>(std::lround(celsius)); }

int integer(const std::string& text, const std::string& where) {
    double value = number(text, where);
    if (value != std::floor(value)) throw InputError(where + ": '" + text + "' is not an integer");
    return static_cast<int>(value);
}

void expect_fields(const std::vector<std::string>& record, size_t count, const std::string& where) {
    if (record.size() != count)
        throw InputError(where + ": '" + record[0] + "' takes " + std::to_string(count - 1) + " values, got " +
                         std::to_string(record.size() - 1));
}

}  // namespace

double number(const std::string& text, const std::string& where) {
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(where + ": '" + text + "' is not a number");
    return value;
}

std::vector<std::vector<std::string>> read_records(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot be read");
    std::vector<std::vector<std::string>> records;
    std::string line;
    int line_number = 0;
    bool ended = false;
    while (std::getline(file, line)) {
        ++line_number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> record;
        for (std::string word; words >> word;) record.push_back(word);
        if (record.empty()) continue;
        if (ended) throw InputError(path + ":" + std::to_string(line_number) + ": text after 'end'");
        if (record.size() == 1 && record[0] == "end") {
            ended = true;
            continue;
        }
        record.push_back(path + ":" + std::to_string(line_number));
        records.push_back(record);
    }
    if (!ended) throw InputError(path + ": no 'end' line, the file is truncated");
    return records;
}

// band curve

BandCurve::BandCurve(std::vector<double> vctrl, std::vector<double> frequency) : vctrl_(std::move(vctrl)) {
    size_t n = vctrl_.size();
    if (n < 3 || frequency.size() != n) throw InputError("a band curve needs three points or more");
    for (size_t k = 0; k < n; ++k) {
        if (!(frequency[k] > 0)) throw InputError("a band curve has a frequency that is not positive");
        if (k > 0 && !(vctrl_[k] > vctrl_[k - 1])) throw InputError("band curve vctrl is not increasing");
        log_f_.push_back(std::log(frequency[k]));
    }

    // Fritsch-Carlson tangents keep the curve monotone between points
    std::vector<double> secant(n - 1);
    for (size_t k = 0; k + 1 < n; ++k) secant[k] = (log_f_[k + 1] - log_f_[k]) / (vctrl_[k + 1] - vctrl_[k]);
    tangent_.assign(n, 0.0);
    tangent_[0] = secant[0];
    tangent_[n - 1] = secant[n - 2];
    for (size_t k = 1; k + 1 < n; ++k) {
        if (secant[k - 1] * secant[k] <= 0) continue;
        double h0 = vctrl_[k] - vctrl_[k - 1], h1 = vctrl_[k + 1] - vctrl_[k];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        tangent_[k] = (w0 + w1) / (w0 / secant[k - 1] + w1 / secant[k]);
    }
}

double BandCurve::log_frequency(double v, double* derivative) const {
    size_t n = vctrl_.size();
    if (v <= vctrl_[0] || v >= vctrl_[n - 1]) {
        size_t end = v <= vctrl_[0] ? 0 : n - 1;
        if (derivative) *derivative = tangent_[end];
        return log_f_[end] + tangent_[end] * (v - vctrl_[end]);
    }
    size_t k = std::upper_bound(vctrl_.begin(), vctrl_.end(), v) - vctrl_.begin() - 1;
    double h = vctrl_[k + 1] - vctrl_[k];
    double s = (v - vctrl_[k]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    if (derivative) {
        double d00 = 6 * s * s - 6 * s, d10 = 3 * s * s - 4 * s + 1;
        double d01 = -6 * s * s + 6 * s, d11 = 3 * s * s - 2 * s;
        *derivative = (d00 * log_f_[k] + d01 * log_f_[k + 1]) / h + d10 * tangent_[k] + d11 * tangent_[k + 1];
    }
    return h00 * log_f_[k] + h10 * h * tangent_[k] + h01 * log_f_[k + 1] + h11 * h * tangent_[k + 1];
}

double BandCurve::frequency(double v) const { return std::exp(log_frequency(v, nullptr)); }

double BandCurve::slope(double v) const {
    double derivative = 0;
    double f = std::exp(log_frequency(v, &derivative));
    return f * derivative;
}

double BandCurve::vctrl_for(double f) const {
    // A table that folds over below the lock range can cross the target twice. The loop holds only
    // where f falls as vctrl rises, so a falling interval that brackets the target is preferred,
    // and among those the one nearest the middle of the table.
    double target = std::log(f);
    size_t n = vctrl_.size();
    double low = std::nan(""), high = std::nan("");
    double middle = 0.5 * (vctrl_.front() + vctrl_.back()), best = 1e300;
    bool best_falling = false;
    for (size_t k = 0; k + 1 < n; ++k) {
        double a = log_f_[k] - target, b = log_f_[k + 1] - target;
        if (a * b > 0) continue;
        bool falling = log_f_[k + 1] < log_f_[k];
        double distance = std::abs(0.5 * (vctrl_[k] + vctrl_[k + 1]) - middle);
        if ((falling && !best_falling) || (falling == best_falling && distance < best)) {
            low = vctrl_[k];
            high = vctrl_[k + 1];
            best = distance;
            best_falling = falling;
        }
    }

    // beyond the table, along the straight ends
    if (std::isnan(low)) {
        if ((log_f_[0] - target) * tangent_[0] > 0) {
            low = vctrl_[0] - 2.0;
            high = vctrl_[0];
        } else if ((target - log_f_[n - 1]) * tangent_[n - 1] > 0) {
            low = vctrl_[n - 1];
            high = vctrl_[n - 1] + 2.0;
        } else {
            return std::nan("");
        }
    }
    double f_low = log_frequency(low, nullptr) - target;
    if ((log_frequency(high, nullptr) - target) * f_low > 0) return std::nan("");
    for (int k = 0; k < 200 && high - low > 1e-12; ++k) {
        double mid = 0.5 * (low + high);
        double value = log_frequency(mid, nullptr) - target;
        if ((value > 0) == (f_low > 0)) {
            low = mid;
            f_low = value;
        } else {
            high = mid;
        }
    }
    return 0.5 * (low + high);
}

BandCurve BandCurve::scaled(double factor) const {
    if (!(factor > 0)) throw InputError("a band curve scale must be positive");
    BandCurve copy = *this;
    for (double& value : copy.log_f_) value += std::log(factor);
    return copy;
}

Oscillator Oscillator::scaled(double factor) const {
    Oscillator copy;
    for (const auto& [number, curve] : bands) copy.bands[number] = curve.scaled(factor);
    return copy;
}

const BandCurve& Oscillator::band(int number) const {
    auto found = bands.find(number);
    if (found == bands.end()) throw InputError("no oscillator table for band " + std::to_string(number));
    return found->second;
}

double PumpCurve::at(double v) const {
    if (v <= vctrl.front()) return current.front();
    if (v >= vctrl.back()) return current.back();
    size_t k = std::upper_bound(vctrl.begin(), vctrl.end(), v) - vctrl.begin() - 1;
    double s = (v - vctrl[k]) / (vctrl[k + 1] - vctrl[k]);
    return current[k] + s * (current[k + 1] - current[k]);
}

const Oscillator& Parameters::oscillator_at(double celsius) const {
    auto found = oscillators.find(temperature_key(celsius));
    if (found == oscillators.end())
        throw InputError("no oscillator table at " + std::to_string(temperature_key(celsius)) + " C");
    return found->second;
}

double Parameters::pump_current(int code, double vctrl) const {
    return 0.5 * (pump_up[code].at(vctrl) + pump_down[code].at(vctrl));
}

// parameters file

Parameters read_parameters(const std::string& path) {
    Parameters p;
    std::map<std::pair<int, int>, std::map<double, double>> points;
    std::map<double, double> up[4], down[4];
    std::set<std::string> seen;
    const std::set<std::string> once = {"corner", "vdd_v", "temperature_c", "lock_range_v", "pfd_reset_s",
                                        "pfd_dead_s", "pfd_sample_delay_s", "divider_delay_s", "filter_r_ohm",
                                        "filter_c1_f", "filter_c2_f"};
    const std::map<std::string, int> taps = {{"low", 0}, {"mid", 1}, {"high", 2}};
    std::set<std::string> taps_seen, thevenin_seen;

    for (const auto& full : read_records(path)) {
        std::vector<std::string> record(full.begin(), full.end() - 1);
        const std::string& where = full.back();
        const std::string& key = record[0];
        if (once.count(key) && !seen.insert(key).second) throw InputError(where + ": '" + key + "' given twice");

        if (key == "corner") {
            expect_fields(record, 2, where);
            p.corner = record[1];
        } else if (key == "vdd_v") {
            expect_fields(record, 2, where);
            p.vdd = number(record[1], where);
        } else if (key == "temperature_c") {
            expect_fields(record, 2, where);
            p.temperature = number(record[1], where);
        } else if (key == "lock_range_v") {
            expect_fields(record, 3, where);
            p.lock_low = number(record[1], where);
            p.lock_high = number(record[2], where);
        } else if (key == "oscillator_hz") {
            expect_fields(record, 5, where);
            int temperature = temperature_key(number(record[1], where));
            int band = integer(record[2], where);
            if (band < 0 || band > 7) throw InputError(where + ": band " + record[2] + " out of 0 to 7");
            double v = number(record[3], where);
            if (!points[{temperature, band}].emplace(v, number(record[4], where)).second)
                throw InputError(where + ": oscillator point given twice");
        } else if (key == "pump_up_a" || key == "pump_down_a") {
            expect_fields(record, 4, where);
            int code = integer(record[1], where);
            if (code < 0 || code > 3) throw InputError(where + ": code " + record[1] + " out of 0 to 3");
            auto& table = key == "pump_up_a" ? up[code] : down[code];
            double current = number(record[3], where);
            if (!(current > 0)) throw InputError(where + ": pump current must be positive");
            if (!table.emplace(number(record[2], where), current).second)
                throw InputError(where + ": pump point given twice");
        } else if (key == "pfd_reset_s") {
            expect_fields(record, 2, where);
            p.pfd_reset = number(record[1], where);
        } else if (key == "pfd_dead_s") {
            expect_fields(record, 2, where);
            p.pfd_dead = number(record[1], where);
        } else if (key == "pfd_sample_delay_s") {
            expect_fields(record, 2, where);
            p.pfd_sample_delay = number(record[1], where);
        } else if (key == "divider_delay_s") {
            expect_fields(record, 2, where);
            p.divider_delay = number(record[1], where);
        } else if (key == "filter_r_ohm") {
            expect_fields(record, 2, where);
            p.r = number(record[1], where);
        } else if (key == "filter_c1_f") {
            expect_fields(record, 2, where);
            p.c1 = number(record[1], where);
        } else if (key == "filter_c2_f") {
            expect_fields(record, 2, where);
            p.c2 = number(record[1], where);
        } else if (key == "operating_point") {
            // band, vctrl and code of the noise runs, read back by scripts/noise.py
            expect_fields(record, 9, where);
            if (record[1] != "band" || record[3] != "vctrl" || record[5] != "code" || record[7] != "frequency_hz")
                throw InputError(where + ": operating_point needs band, vctrl, code and frequency_hz");
            p.operating_band = integer(record[2], where);
            p.operating_vctrl = number(record[4], where);
            p.operating_code = integer(record[6], where);
            p.operating_frequency = number(record[8], where);
        } else if (key == "ladder_tap_v" || key == "ladder_thevenin_ohm") {
            expect_fields(record, 3, where);
            auto tap = taps.find(record[1]);
            if (tap == taps.end()) throw InputError(where + ": tap '" + record[1] + "' is not low, mid or high");
            auto& done = key == "ladder_tap_v" ? taps_seen : thevenin_seen;
            if (!done.insert(record[1]).second) throw InputError(where + ": tap given twice");
            (key == "ladder_tap_v" ? p.tap : p.thevenin)[tap->second] = number(record[2], where);
        } else {
            throw InputError(where + ": unknown key '" + key + "'");
        }
    }

    // completeness
    for (const auto& key : once)
        if (!seen.count(key)) throw InputError(path + ": '" + key + "' is missing");
    if (taps_seen.size() != 3 || thevenin_seen.size() != 3)
        throw InputError(path + ": ladder_tap_v and ladder_thevenin_ohm need low, mid and high");
    for (const auto& [where, table] : points) {
        std::vector<double> v, f;
        for (const auto& [vctrl, frequency] : table) {
            v.push_back(vctrl);
            f.push_back(frequency);
        }
        try {
            p.oscillators[where.first].bands[where.second] = BandCurve(v, f);
        } catch (const InputError& error) {
            throw InputError(path + ": band " + std::to_string(where.second) + " at " +
                             std::to_string(where.first) + " C: " + error.what());
        }
    }
    for (const auto& [celsius, oscillator] : p.oscillators)
        if (oscillator.bands.size() != 8)
            throw InputError(path + ": the table at " + std::to_string(celsius) + " C lacks bands");
    p.oscillator();
    for (int code = 0; code < 4; ++code) {
        for (auto* table : {&up[code], &down[code]}) {
            if (table->size() < 2) throw InputError(path + ": code " + std::to_string(code) + " lacks pump points");
        }
        for (const auto& [v, i] : up[code]) {
            p.pump_up[code].vctrl.push_back(v);
            p.pump_up[code].current.push_back(i);
        }
        for (const auto& [v, i] : down[code]) {
            p.pump_down[code].vctrl.push_back(v);
            p.pump_down[code].current.push_back(i);
        }
    }
    if (!(p.vdd > 0 && p.lock_low > 0 && p.lock_high > p.lock_low && p.r > 0 && p.c1 > 0 && p.c2 > 0 &&
          p.pfd_reset > 0 && p.pfd_dead > 0 && p.pfd_sample_delay > 0 && p.divider_delay >= 0))
        throw InputError(path + ": a supply, range, filter or timing value is out of its domain");
    for (int k = 0; k < 3; ++k)
        if (!(p.thevenin[k] > 0 && p.tap[k] > 0)) throw InputError(path + ": a ladder value is not positive");
    return p;
}

}  // namespace model
