#pragma once

#include "params.h"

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
    double vctrl(double t) const;
    double vint(double t) const;
    double vbias(double t) const;

private:
    double c1_, c2_, total_, tau_, rate_;
    double charge_, difference_, settled_;
    double a_, b_, d_, follow_, start_;
    bool matched_;
};
