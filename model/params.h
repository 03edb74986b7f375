#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct TuningPoint {
    double vctrl;
    double frequency;
};

struct SpectrumPoint {
    double frequency;
    double density;
};

struct PumpPoint {
    double vctrl;
    double up;
    double down;
};

struct Params {
    std::string path;
    std::string corner;
    double temperature_c = 0;
    double vdd = 0;
    double reference_hz = 0;
    double window_low = 0;
    double window_high = 0;
    double drift_low = 0;
    double drift_high = 0;
    double r = 0;
    double c1 = 0;
    double c2 = 0;
    double bias_pole_hz = 0;
    std::array<std::vector<TuningPoint>, 8> bands;
    std::map<int, std::vector<PumpPoint>> trims;
    int trim_codes = 0;
    double divider_delay_s = 0;
    double pfd_reset_s = 0;
    double pfd_charge_c = 0;
    double leak_a = 0;
    double target_crossover_hz = 0;
    double kvco_error = 0;
    double ring_a2 = 0;
    double ring_a3 = 0;
    double pump_noise = 0;
    double pump_corner_hz = 0;
    std::vector<SpectrumPoint> bias_noise;
    double reference_noise = 0;
    double selector_delay_s = 0;
    bool has_preset = false;
    double preset_v[3] = {0, 0, 0};
    double preset_settle_s = 0;
    // what analyse, noise, logic and sequence need that a file of step scope leaves out
    std::vector<std::string> missing;
};

Params read_params(const std::string &path);
void require_analysis(const Params &params, const std::string &command);
void require_step(const Params &params, int band, int trim);
