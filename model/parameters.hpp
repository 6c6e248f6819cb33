#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// frequency of one band against vctrl, monotone cubic in ln f
class BandCurve {
public:
    BandCurve() = default;
    BandCurve(std::vector<double> vctrl, std::vector<double> frequency);

    double frequency(double vctrl) const;
    double slope(double vctrl) const;
    double vctrl_for(double frequency) const;
    BandCurve scaled(double factor) const;
    double low_end() const { return vctrl_.front(); }
    double high_end() const { return vctrl_.back(); }
    bool empty() const { return vctrl_.empty(); }

private:
    double log_frequency(double vctrl, double* derivative) const;

    std::vector<double> vctrl_;
    std::vector<double> log_f_;
    std::vector<double> tangent_;
};

struct Oscillator {
    std::map<int, BandCurve> bands;
    const BandCurve& band(int number) const;
    Oscillator scaled(double factor) const;
};

struct PumpCurve {
    std::vector<double> vctrl;
    std::vector<double> current;
    double at(double v) const;
};

struct Parameters {
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    double lock_low = 0;
    double lock_high = 0;
    std::map<int, Oscillator> oscillators;
    PumpCurve pump_up[4];
    PumpCurve pump_down[4];
    double pfd_reset = 0;
    double pfd_dead = 0;
    double pfd_sample_delay = 0;
    double divider_delay = 0;
    double r = 0;
    double c1 = 0;
    double c2 = 0;
    double tap[3] = {0, 0, 0};
    int operating_band = -1, operating_code = -1;
    double operating_vctrl = 0, operating_frequency = 0;
    double thevenin[3] = {0, 0, 0};

    const Oscillator& oscillator() const { return oscillator_at(temperature); }
    const Oscillator& oscillator_at(double celsius) const;
    double pump_current(int code, double vctrl) const;
};

Parameters read_parameters(const std::string& path);

std::vector<std::vector<std::string>> read_records(const std::string& path);
double number(const std::string& text, const std::string& where);

}  // namespace model
