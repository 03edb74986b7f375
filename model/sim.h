#pragma once

#include "curves.h"
#include "params.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

struct StepSettings {
    int n = 8;
    int band = 0;
    int trim = 0;
    double vctrl = 0;
    double vint = 0;
    double phase_error = 0;
    double step = 0;
    int cycles = 0;
    int word_k = 64;
    int word_b = 1;
    int word_m = 3;
    bool output = false;
};

struct CycleRecord {
    double reference;
    double feedback;
    double vctrl;
};

struct OutputEdge {
    double time;
    long position;
};

struct StepResult {
    std::vector<CycleRecord> cycles;
    std::vector<OutputEdge> edges;
};

StepResult run_step(const Params &params, const StepSettings &settings);

// exact state of the filter and the bias pole under a constant pump current
class Segment {
public:
    Segment(const Params &params, double current, double vctrl, double vint, double vbias);
    // both nodes driven to a preset level through the buffers' settling
    Segment(const Params &params, double level, double tau, double vctrl, double vint, double vbias);
    double vctrl(double t) const;
    double vint(double t) const;
    double vbias(double t) const;

private:
    double c1_, c2_, total_, tau_, rate_;
    double charge_, difference_, settled_;
    double a_, b_, d_, follow_, start_;
    bool matched_;
    bool preset_ = false;
    double level_ = 0, vint_start_ = 0;
};

const double never_reached = std::numeric_limits<double>::infinity();

// ring cycles over [0, h] of a segment, by adaptive gauss-legendre
class Phase {
public:
    Phase(const Segment &segment, const Tuning &tuning, bool running = true)
        : segment_(segment), tuning_(tuning), running_(running)
    {
    }

    double rate(double t) const { return running_ ? std::max(0.0, tuning_.frequency(segment_.vbias(t))) : 0.0; }

    double integral(double from, double to) const
    {
        if (to <= from)
            return 0;
        return refine(from, to, rule(from, to), 0);
    }

    // time in (from, limit] at which the phase has advanced by goal, or never
    double reach(double goal, double limit) const
    {
        if (!running_)
            return never_reached;
        double whole = integral(0, limit);
        if (whole < goal)
            return never_reached;
        double low = 0, high = limit, at_low = 0;
        double t = std::min(limit, std::max(0.0, goal / std::max(rate(0), 1.0)));
        for (int i = 0; i < 200; ++i) {
            if (!(t > low && t < high))
                t = 0.5 * (low + high);
            double value = at_low + integral(low, t);
            if (value < goal) {
                low = t;
                at_low = value;
            } else {
                high = t;
            }
            if (std::fabs(value - goal) < 1e-12)
                return t;
            if (high - low < 1e-18)
                break;
            double speed = rate(t);
            t = speed > 0 ? t + (goal - value) / speed : 0.5 * (low + high);
        }
        return high;
    }

private:
    double rule(double a, double b) const
    {
        static const double x[5] = {0, -0.5384693101056831, 0.5384693101056831, -0.9061798459386640,
                                    0.9061798459386640};
        static const double w[5] = {0.5688888888888889, 0.4786286704993665, 0.4786286704993665,
                                    0.2369268850561891, 0.2369268850561891};
        double middle = 0.5 * (a + b), half = 0.5 * (b - a), sum = 0;
        for (int i = 0; i < 5; ++i)
            sum += w[i] * rate(middle + half * x[i]);
        return sum * half;
    }

    double refine(double a, double b, double whole, int depth) const
    {
        double middle = 0.5 * (a + b);
        double left = rule(a, middle), right = rule(middle, b);
        if (depth > 30 || std::fabs(left + right - whole) < 1e-11)
            return left + right;
        return refine(a, middle, left, depth + 1) + refine(middle, b, right, depth + 1);
    }

    const Segment &segment_;
    const Tuning &tuning_;
    bool running_;
};


