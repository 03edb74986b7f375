#pragma once

#include "curves.h"
#include "params.h"

#include <array>
#include <complex>
#include <string>
#include <vector>

using Complex = std::complex<double>;

struct LoopCase {
    int n = 0;
    int band = 0;
    int trim = 0;
    double vlock = 0;
    double kvco = 0;
    double icp = 0;
    double crossover = 0;
    double bandwidth = 0;
    double margin = 0;
};

class Loop {
public:
    Loop(const Params &params, int n, double icp, double kvco);
    Complex filter(double f) const;
    Complex bias(double f) const;
    Complex open(double f) const;
    Complex closed(double f) const;
    double phase_deg(double f) const;
    double crossover() const;
    double margin_deg() const;
    double bandwidth() const;

private:
    const Params &p_;
    int n_;
    double icp_;
    double kvco_;
};

std::vector<int> trim_choices(const Pump &pump, double vctrl, double low_target, double high_target);
int nearest_trim(const Pump &pump, double vctrl, double target);
double trim_target(const Params &params, int n, double kvco);

std::vector<LoopCase> loop_cases(const Params &params, int n);
LoopCase middle_case(const Params &params, int n);

enum Source { ring, pump, bias, filter, reference, sources };
extern const std::array<const char *, sources> source_names;

std::array<double, sources> noise_psd(const Params &params, const LoopCase &chosen, double f);
std::array<double, sources> noise_integral(const Params &params, const LoopCase &chosen, double low, double high);
double spur_dbc(const Params &params, const LoopCase &chosen);
