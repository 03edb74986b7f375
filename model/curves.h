#pragma once

#include "params.h"

#include <optional>
#include <vector>

// monotone cubic through the measured points, straight beyond the ends
class Tuning {
public:
    explicit Tuning(const std::vector<TuningPoint> &points);
    double frequency(double vctrl) const;
    double slope(double vctrl) const;
    std::optional<double> vctrl_at(double frequency) const;

private:
    std::vector<double> v_;
    std::vector<double> f_;
    std::vector<double> d_;
};

class Pump {
public:
    explicit Pump(const Params &params);
    double up(int code, double vctrl) const;
    double down(int code, double vctrl) const;
    double mean(int code, double vctrl) const { return 0.5 * (up(code, vctrl) + down(code, vctrl)); }
    int codes() const { return codes_; }

private:
    double current(int code, double vctrl, bool up_side) const;
    std::map<int, std::vector<PumpPoint>> table_;
    int codes_;
};
