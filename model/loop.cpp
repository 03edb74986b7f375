#include "loop.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;
const double ring_noise_hz = 3.2e9;

double lowest_lock(const Params &p)
{
    return p.window_low + p.drift_low;
}

double highest_lock(const Params &p)
{
    return p.window_high - p.drift_high;
}

// log-log between the points, held at the end values beyond them
double spectrum_at(const std::vector<SpectrumPoint> &points, double f)
{
    if (f <= points.front().frequency)
        return points.front().density;
    if (f >= points.back().frequency)
        return points.back().density;
    auto above = std::upper_bound(points.begin(), points.end(), f,
                                  [](double value, const SpectrumPoint &point) { return value < point.frequency; });
    auto below = above - 1;
    double share = std::log(f / below->frequency) / std::log(above->frequency / below->frequency);
    return below->density * std::pow(above->density / below->density, share);
}

} // namespace

const std::array<const char *, sources> source_names = {"ring", "pump", "bias", "filter", "reference"};

Loop::Loop(const Params &params, int n, double icp, double kvco) : p_(params), n_(n), icp_(icp), kvco_(kvco) {}

Complex Loop::filter(double f) const
{
    Complex s(0, 2 * pi * f);
    double total = p_.c1 + p_.c2;
    double series = p_.c1 * p_.c2 / total;
    return (1.0 + s * p_.r * p_.c1) / (s * total * (1.0 + s * p_.r * series));
}

Complex Loop::bias(double f) const
{
    return 1.0 / Complex(1, f / p_.bias_pole_hz);
}

// the pfd samples once a reference period, taken as a delay of half a period
Complex Loop::open(double f) const
{
    Complex s(0, 2 * pi * f);
    Complex sampling = std::exp(-s * (0.5 / p_.reference_hz));
    return icp_ * kvco_ * filter(f) * bias(f) * sampling / (double(n_) * s);
}

Complex Loop::closed(double f) const
{
    Complex g = open(f);
    return g / (1.0 + g);
}

double Loop::phase_deg(double f) const
{
    double total = p_.c1 + p_.c2;
    double zero = 1 / (2 * pi * p_.r * p_.c1);
    double pole = 1 / (2 * pi * p_.r * p_.c1 * p_.c2 / total);
    double degrees = 180 / pi;
    return -180 + degrees * (std::atan(f / zero) - std::atan(f / pole) - std::atan(f / p_.bias_pole_hz))
           - 180 * f / p_.reference_hz;
}

double Loop::crossover() const
{
    double low = 0, high = 12;
    if (std::abs(open(std::pow(10.0, low))) < 1 || std::abs(open(std::pow(10.0, high))) > 1)
        throw std::runtime_error("no crossover between 1 Hz and 1 THz");
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        if (std::abs(open(std::pow(10.0, middle))) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::pow(10.0, 0.5 * (low + high));
}

double Loop::margin_deg() const
{
    return 180 + phase_deg(crossover());
}

double Loop::bandwidth() const
{
    const double level = 1 / std::sqrt(2.0);
    const int per_decade = 400;
    double last = -1;
    for (int i = 0; i <= 11 * per_decade; ++i) {
        double x = double(i) / per_decade;
        if (std::abs(closed(std::pow(10.0, x))) >= level)
            last = x;
    }
    if (last < 0 || last >= 11)
        throw std::runtime_error("closed-loop bandwidth not found between 1 Hz and 100 GHz");
    double low = last, high = last + 1.0 / per_decade;
    for (int i = 0; i < 100; ++i) {
        double middle = 0.5 * (low + high);
        if (std::abs(closed(std::pow(10.0, middle))) >= level)
            low = middle;
        else
            high = middle;
    }
    return std::pow(10.0, 0.5 * (low + high));
}

double trim_target(const Params &params, int n, double kvco)
{
    return 2 * pi * n * params.target_crossover_hz / (params.r * kvco);
}

int nearest_trim(const Pump &pump, double vctrl, double target)
{
    int best = 0;
    double best_distance = INFINITY;
    for (int code = 0; code < pump.codes(); ++code) {
        double distance = std::fabs(std::log(pump.mean(code, vctrl)) - std::log(target));
        if (distance < best_distance) {
            best = code;
            best_distance = distance;
        }
    }
    return best;
}

// the nearest code only changes where the target passes the log mean of two codes
std::vector<int> trim_choices(const Pump &pump, double vctrl, double low_target, double high_target)
{
    double low = std::log(low_target), high = std::log(high_target);
    std::vector<double> points = {low, high};
    std::vector<double> levels;
    for (int code = 0; code < pump.codes(); ++code)
        levels.push_back(std::log(pump.mean(code, vctrl)));
    for (size_t i = 0; i < levels.size(); ++i)
        for (size_t j = i + 1; j < levels.size(); ++j) {
            double boundary = 0.5 * (levels[i] + levels[j]);
            if (boundary > low && boundary < high)
                points.push_back(boundary);
        }
    std::sort(points.begin(), points.end());

    std::set<int> chosen;
    for (size_t i = 0; i < points.size(); ++i) {
        chosen.insert(nearest_trim(pump, vctrl, std::exp(points[i])));
        if (i + 1 < points.size())
            chosen.insert(nearest_trim(pump, vctrl, std::exp(0.5 * (points[i] + points[i + 1]))));
    }
    return std::vector<int>(chosen.begin(), chosen.end());
}

std::vector<LoopCase> loop_cases(const Params &params, int n)
{
    Pump pump(params);
    std::vector<LoopCase> cases;
    for (int band = 0; band < 8; ++band) {
        Tuning tuning(params.bands[band]);
        auto vlock = tuning.vctrl_at(n * params.reference_hz);
        if (!vlock || *vlock < lowest_lock(params) || *vlock > highest_lock(params))
            continue;
        double kvco = tuning.slope(*vlock);
        if (!(kvco > 0))
            continue;

        double low = trim_target(params, n, kvco * (1 + params.kvco_error));
        double high = trim_target(params, n, kvco * (1 - params.kvco_error));
        for (int code : trim_choices(pump, *vlock, low, high)) {
            LoopCase c;
            c.n = n;
            c.band = band;
            c.trim = code;
            c.vlock = *vlock;
            c.kvco = kvco;
            c.icp = pump.mean(code, *vlock);
            Loop loop(params, n, c.icp, kvco);
            c.crossover = loop.crossover();
            c.margin = loop.margin_deg();
            c.bandwidth = loop.bandwidth();
            cases.push_back(c);
        }
    }
    return cases;
}

LoopCase middle_case(const Params &params, int n)
{
    double middle = 0.5 * (params.window_low + params.window_high);
    std::vector<LoopCase> cases = loop_cases(params, n);
    if (cases.empty())
        throw std::runtime_error("no band locks at N = " + std::to_string(n) + " inside the window");
    const LoopCase *best = &cases[0];
    for (const LoopCase &c : cases)
        if (std::fabs(c.vlock - middle) < std::fabs(best->vlock - middle))
            best = &c;

    Pump pump(params);
    LoopCase chosen = *best;
    chosen.trim = nearest_trim(pump, chosen.vlock, trim_target(params, n, chosen.kvco));
    chosen.icp = pump.mean(chosen.trim, chosen.vlock);
    Loop loop(params, n, chosen.icp, chosen.kvco);
    chosen.crossover = loop.crossover();
    chosen.margin = loop.margin_deg();
    chosen.bandwidth = loop.bandwidth();
    return chosen;
}

std::array<double, sources> noise_psd(const Params &params, const LoopCase &chosen, double f)
{
    Loop loop(params, chosen.n, chosen.icp, chosen.kvco);
    Complex g = loop.open(f);
    double error_shape = std::norm(1.0 / (1.0 + g));
    double track_shape = std::norm(g / (1.0 + g));
    double vco = std::pow(chosen.kvco / f, 2);
    double bias = std::norm(loop.bias(f));

    double carrier = chosen.n * params.reference_hz / ring_noise_hz;
    double duty = params.pfd_reset_s * params.reference_hz;
    double total = params.c1 + params.c2;
    double series = params.c1 * params.c2 / total;
    double divider = std::norm(params.c1 / (total * Complex(1, 2 * pi * f * params.r * series)));
    double kelvin = params.temperature_c + 273.15;

    std::array<double, sources> psd{};
    psd[ring] = carrier * carrier * (params.ring_a2 / (f * f) + params.ring_a3 / (f * f * f)) * error_shape;
    psd[pump] = params.pump_noise * (1 + params.pump_corner_hz / f) * duty * std::norm(loop.filter(f)) * bias * vco
                * error_shape;
    psd[Source::bias] = spectrum_at(params.bias_noise, f) * bias * vco * error_shape;
    psd[Source::filter] = 4 * boltzmann * kelvin * params.r * divider * bias * vco * error_shape;
    psd[reference] = params.reference_noise * chosen.n * chosen.n * track_shape;
    return psd;
}

// simpson's rule on a log frequency grid
std::array<double, sources> noise_integral(const Params &params, const LoopCase &chosen, double low, double high)
{
    const int intervals = 6000;
    double step = std::log(high / low) / intervals;
    std::array<double, sources> sum{};
    for (int i = 0; i <= intervals; ++i) {
        double f = low * std::exp(i * step);
        double weight = (i == 0 || i == intervals) ? 1 : (i % 2 ? 4 : 2);
        auto psd = noise_psd(params, chosen, f);
        for (int s = 0; s < sources; ++s)
            sum[s] += weight * psd[s] * f;
    }
    for (double &value : sum)
        value *= step / 3;
    return sum;
}

double spur_dbc(const Params &params, const LoopCase &chosen)
{
    Pump pump(params);
    double period = 1 / params.reference_hz;
    double omega = 2 * pi * params.reference_hz;
    double up = pump.up(chosen.trim, chosen.vlock);
    double down = pump.down(chosen.trim, chosen.vlock);
    double reset = params.pfd_reset_s;
    double injected = params.pfd_charge_c - (up - down) * reset;

    // static skew that cancels the charge of one cycle
    double excess = params.pfd_charge_c + params.leak_a * period;
    double skew = excess < 0 ? -excess / up : -excess / down;

    auto pulse = [&](double current, double from, double to) {
        return current * (std::exp(Complex(0, -omega * from)) - std::exp(Complex(0, -omega * to))) / Complex(0, omega);
    };
    double later = std::max(skew, 0.0);
    Complex charge = skew >= 0 ? pulse(up, 0, skew) : pulse(-down, skew, 0);
    charge += pulse(up - down, later, later + reset);
    charge += injected * std::exp(Complex(0, -omega * (later + reset)));
    Complex fundamental = 2.0 / period * charge;

    Loop loop(params, chosen.n, chosen.icp, chosen.kvco);
    double ripple = std::abs(fundamental * loop.filter(params.reference_hz) * loop.bias(params.reference_hz));
    double index = chosen.kvco * ripple / params.reference_hz;
    if (index <= 0)
        return -200;
    return std::max(-200.0, 20 * std::log10(index / 2));
}
