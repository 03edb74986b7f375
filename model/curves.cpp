#include "curves.h"

#include <cmath>

namespace {

double sign(double x)
{
    return (x > 0) - (x < 0);
}

} // namespace

Tuning::Tuning(const std::vector<TuningPoint> &points)
{
    for (const TuningPoint &point : points) {
        v_.push_back(point.vctrl);
        f_.push_back(point.frequency);
    }
    size_t n = v_.size();
    std::vector<double> h(n - 1), secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) {
        h[i] = v_[i + 1] - v_[i];
        secant[i] = (f_[i + 1] - f_[i]) / h[i];
    }

    // fritsch and butland slopes inside
    d_.assign(n, 0.0);
    for (size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0)
            continue;
        double w1 = 2 * h[i] + h[i - 1];
        double w2 = h[i] + 2 * h[i - 1];
        d_[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }

    // three-point ends, kept shape preserving
    auto end_slope = [](double h0, double h1, double s0, double s1) {
        double d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
        if (sign(d) != sign(s0))
            return 0.0;
        if (sign(s0) != sign(s1) && std::fabs(d) > 3 * std::fabs(s0))
            return 3 * s0;
        return d;
    };
    d_[0] = end_slope(h[0], h[1], secant[0], secant[1]);
    d_[n - 1] = end_slope(h[n - 2], h[n - 3], secant[n - 2], secant[n - 3]);
}

double Tuning::frequency(double vctrl) const
{
    size_t n = v_.size();
    if (vctrl <= v_[0])
        return f_[0] + d_[0] * (vctrl - v_[0]);
    if (vctrl >= v_[n - 1])
        return f_[n - 1] + d_[n - 1] * (vctrl - v_[n - 1]);
    size_t i = 0;
    while (vctrl > v_[i + 1])
        ++i;
    double h = v_[i + 1] - v_[i];
    double s = (vctrl - v_[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s);
    double h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s);
    double h11 = s * s * (s - 1);
    return h00 * f_[i] + h10 * h * d_[i] + h01 * f_[i + 1] + h11 * h * d_[i + 1];
}

double Tuning::slope(double vctrl) const
{
    size_t n = v_.size();
    if (vctrl <= v_[0])
        return d_[0];
    if (vctrl >= v_[n - 1])
        return d_[n - 1];
    size_t i = 0;
    while (vctrl > v_[i + 1])
        ++i;
    double h = v_[i + 1] - v_[i];
    double s = (vctrl - v_[i]) / h;
    double g00 = 6 * s * s - 6 * s;
    double g10 = 3 * s * s - 4 * s + 1;
    double g01 = -g00;
    double g11 = 3 * s * s - 2 * s;
    return (g00 * f_[i] + g01 * f_[i + 1]) / h + g10 * d_[i] + g11 * d_[i + 1];
}

std::optional<double> Tuning::vctrl_at(double frequency) const
{
    for (size_t i = 0; i + 1 < v_.size(); ++i) {
        double low = v_[i], high = v_[i + 1];
        double f_low = this->frequency(low) - frequency;
        double f_high = this->frequency(high) - frequency;
        if (f_low == 0)
            return low;
        if (f_low * f_high > 0)
            continue;
        for (int k = 0; k < 200 && high - low > 1e-15; ++k) {
            double middle = 0.5 * (low + high);
            double f_middle = this->frequency(middle) - frequency;
            if ((f_middle > 0) == (f_low > 0)) {
                low = middle;
                f_low = f_middle;
            } else {
                high = middle;
            }
        }
        return 0.5 * (low + high);
    }
    return std::nullopt;
}

Pump::Pump(const Params &params) : table_(params.trims), codes_(params.trim_codes) {}

double Pump::up(int code, double vctrl) const
{
    return current(code, vctrl, true);
}

double Pump::down(int code, double vctrl) const
{
    return current(code, vctrl, false);
}

double Pump::current(int code, double vctrl, bool up_side) const
{
    auto at = [&](const std::vector<PumpPoint> &points) {
        auto value = [&](const PumpPoint &point) { return up_side ? point.up : point.down; };
        if (vctrl <= points.front().vctrl)
            return value(points.front());
        if (vctrl >= points.back().vctrl)
            return value(points.back());
        size_t i = 0;
        while (vctrl > points[i + 1].vctrl)
            ++i;
        double s = (vctrl - points[i].vctrl) / (points[i + 1].vctrl - points[i].vctrl);
        return value(points[i]) + s * (value(points[i + 1]) - value(points[i]));
    };

    auto found = table_.find(code);
    if (found != table_.end())
        return at(found->second);

    // log interpolation between measured codes, extended from the end pair
    auto above = table_.upper_bound(code);
    if (above == table_.begin())
        ++above;
    if (above == table_.end())
        --above;
    auto below = std::prev(above);
    double low = std::log(at(below->second));
    double high = std::log(at(above->second));
    double s = double(code - below->first) / double(above->first - below->first);
    return std::exp(low + s * (high - low));
}
