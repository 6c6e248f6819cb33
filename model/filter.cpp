#include "filter.hpp"

#include <cmath>

namespace model {

void LoopFilter::advance(double dt, double current, double g, double tap) {
    if (dt <= 0) return;
    double v1 = cap_top, v2 = vctrl;

    if (g == 0) {
        // charge grows linearly, the difference across R relaxes to I R C1 / (C1 + C2)
        double total = c1 + c2;
        double tau = r * c1 * c2 / total;
        double charge = c1 * v1 + c2 * v2 + current * dt;
        double final_difference = current * r * c1 / total;
        double difference = final_difference + (v2 - v1 - final_difference) * std::exp(-dt / tau);
        cap_top = (charge - c2 * difference) / total;
        vctrl = cap_top + difference;
        return;
    }

    // x' = A x + b with A invertible; x(t) = x_final + exp(A t)(x0 - x_final)
    double a11 = -(1 / r + g) / c1, a12 = 1 / (r * c1);
    double a21 = 1 / (r * c2), a22 = -1 / (r * c2);
    double b1 = g * tap / c1, b2 = current / c2;
    double det = a11 * a22 - a12 * a21;
    double x1 = -(a22 * b1 - a12 * b2) / det;
    double x2 = -(-a21 * b1 + a11 * b2) / det;
    double trace = a11 + a22;
    double root = std::sqrt(trace * trace / 4 - det);
    double l1 = trace / 2 + root, l2 = trace / 2 - root;
    double e1 = std::exp(l1 * dt), e2 = std::exp(l2 * dt);
    double p = (e1 - e2) / (l1 - l2);
    double q = (l1 * e2 - l2 * e1) / (l1 - l2);
    double d1 = v1 - x1, d2 = v2 - x2;
    cap_top = x1 + (p * a11 + q) * d1 + p * a12 * d2;
    vctrl = x2 + p * a21 * d1 + (p * a22 + q) * d2;
}

double LoopFilter::vctrl_after(double dt, double current, double g, double tap) const {
    LoopFilter copy = *this;
    copy.advance(dt, current, g, tap);
    return copy.vctrl;
}

}  // namespace model
