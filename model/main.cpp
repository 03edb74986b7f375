#include "curves.h"
#include "logic.h"
#include "loop.h"
#include "params.h"
#include "sim.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: hanzet_model analyse FILE\n"
    "       hanzet_model step FILE --n N --band B --trim T --vctrl V --vint V --phase-error S --step S --cycles K\n"
    "                    [--word K B M --edges FILE]\n"
    "       hanzet_model noise FILE --n N\n"
    "       hanzet_model logic FILE SCRIPT [--limit-us T]\n"
    "       hanzet_model sequence FILE\n";

struct Options {
    std::map<std::string, std::vector<std::string>> values;

    bool has(const std::string &name) const { return values.count(name) > 0; }

    const std::string &text(const std::string &name, size_t index = 0) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw InputError("missing option --" + name);
        return found->second.at(index);
    }

    double number(const std::string &name, size_t index = 0) const
    {
        const std::string &value = text(name, index);
        char *end = nullptr;
        double x = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(x))
            throw InputError("--" + name + ": '" + value + "' is not a finite number");
        return x;
    }

    int integer(const std::string &name, int low, int high, size_t index = 0) const
    {
        double x = number(name, index);
        if (x != std::floor(x) || x < low || x > high)
            throw InputError("--" + name + " must be a whole number from " + std::to_string(low) + " to "
                             + std::to_string(high) + ", got " + text(name, index));
        return int(x);
    }
};

Options parse_options(int argc, char **argv, int first, const std::map<std::string, int> &allowed)
{
    Options options;
    for (int i = first; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0 || !allowed.count(word.substr(2)))
            throw InputError("unknown option '" + word + "'");
        std::string name = word.substr(2);
        int count = allowed.at(name);
        if (options.has(name))
            throw InputError("option " + word + " is given twice");
        if (i + count >= argc)
            throw InputError("option " + word + " takes " + std::to_string(count) + " value"
                             + (count == 1 ? "" : "s"));
        for (int j = 0; j < count; ++j)
            options.values[name].push_back(argv[++i]);
    }
    return options;
}

void print_case(const LoopCase &c)
{
    std::printf("case n=%d band=%d trim=%d vlock=%.4f kvco=%.4g icp=%.4g fc=%.4g bw=%.4g pm=%.2f\n", c.n, c.band,
                c.trim, c.vlock, c.kvco, c.icp, c.crossover, c.bandwidth, c.margin);
}

double jitter_ps(const Params &params, int n, double variance)
{
    return 1e12 * std::sqrt(variance) / (2 * 3.14159265358979323846 * n * params.reference_hz);
}

int analyse(const Params &params)
{
    std::vector<LoopCase> cases;
    for (int n = 7; n <= 9; ++n) {
        std::vector<LoopCase> found = loop_cases(params, n);
        if (found.empty())
            throw std::runtime_error("no band locks at N = " + std::to_string(n) + " inside the window");
        cases.insert(cases.end(), found.begin(), found.end());
    }
    for (const LoopCase &c : cases)
        print_case(c);

    double bw_min = INFINITY, bw_max = 0, pm_min = INFINITY;
    for (const LoopCase &c : cases) {
        bw_min = std::min(bw_min, c.bandwidth);
        bw_max = std::max(bw_max, c.bandwidth);
        pm_min = std::min(pm_min, c.margin);
    }

    LoopCase chosen = middle_case(params, 8);
    auto variance = noise_integral(params, chosen, 1e5, 2e8);
    double total = 0;
    for (double value : variance)
        total += value;

    std::printf("jitter_case n=%d band=%d trim=%d vlock=%.4f\n", chosen.n, chosen.band, chosen.trim, chosen.vlock);
    std::printf("bw_min_mhz = %.6g\n", bw_min / 1e6);
    std::printf("bw_max_mhz = %.6g\n", bw_max / 1e6);
    std::printf("pm_min_deg = %.6g\n", pm_min);
    std::printf("jitter_rms_ps = %.6g\n", jitter_ps(params, chosen.n, total));
    for (int s = 0; s < sources; ++s)
        std::printf("jitter_share_%s_pct = %.6g\n", source_names[s], total > 0 ? 100 * variance[s] / total : 0.0);
    std::printf("spur_dbc = %.6g\n", spur_dbc(params, chosen));
    return 0;
}

double dbc(double psd)
{
    return psd > 0 ? std::max(-300.0, 10 * std::log10(psd / 2)) : -300.0;
}

int noise(const Params &params, const Options &options)
{
    int n = options.integer("n", 7, 9);
    LoopCase chosen = middle_case(params, n);
    const int per_decade = 20;
    double low = 1e5, high = 2e8;
    int points = int(std::ceil(std::log10(high / low) * per_decade));
    for (int i = 0; i <= points; ++i) {
        double f = std::min(high, low * std::pow(10.0, double(i) / per_decade));
        auto psd = noise_psd(params, chosen, f);
        double total = 0;
        std::printf("noise %.6e", f);
        for (double value : psd) {
            std::printf(" %.3f", dbc(value));
            total += value;
        }
        std::printf(" %.3f\n", dbc(total));
    }
    return 0;
}

int step(const Params &params, const Options &options)
{
    StepSettings settings;
    settings.n = options.integer("n", 7, 9);
    settings.band = options.integer("band", 0, 7);
    settings.trim = options.integer("trim", 0, params.trim_codes - 1);
    require_step(params, settings.band, settings.trim);
    settings.vctrl = options.number("vctrl");
    settings.vint = options.number("vint");
    settings.phase_error = options.number("phase-error");
    settings.step = options.number("step");
    settings.cycles = options.integer("cycles", 1, 10000000);
    if (options.has("word") && !options.has("edges"))
        throw InputError("--word needs --edges");
    settings.output = options.has("edges");
    if (options.has("word")) {
        settings.word_k = options.integer("word", 64, 205, 0);
        settings.word_b = options.integer("word", 0, 255, 1);
        settings.word_m = options.integer("word", 1, 256, 2);
    }

    StepResult result = run_step(params, settings);

    for (size_t k = 0; k < result.cycles.size(); ++k) {
        const CycleRecord &c = result.cycles[k];
        std::printf("cycle %zu %.12e %.12e %.6e %.9f\n", k, c.reference, c.feedback, c.feedback - c.reference,
                    c.vctrl);
    }

    if (settings.output) {
        FILE *file = std::fopen(options.text("edges").c_str(), "w");
        if (!file)
            throw InputError("cannot write " + options.text("edges"));
        for (size_t j = 0; j < result.edges.size(); ++j)
            std::fprintf(file, "edge %zu %.12e %ld\n", j, result.edges[j].time, result.edges[j].position);
        std::fclose(file);
    }
    return 0;
}

int logic(const Params &params, const std::string &script, const Options &options)
{
    LogicSettings settings;
    if (options.has("limit-us")) {
        settings.limit_s = options.number("limit-us") * 1e-6;
        if (!(settings.limit_s > 0))
            throw InputError("--limit-us must be positive");
    }
    run_logic(params, read_script(script), settings, stdout);
    return 0;
}

// what the sequencer meets at each band and code, from the curves the loop uses
int sequence(const Params &params)
{
    if (!params.has_preset)
        throw InputError("sequence needs preset_v and preset_settle_s in the parameter file");
    for (int band = 0; band < 8; ++band) {
        Tuning tuning(params.bands[band]);
        std::printf("band %d", band);
        for (double level : params.preset_v)
            std::printf(" %.9e", tuning.frequency(level));
        std::printf("\n");
        for (int n = 7; n <= 9; ++n) {
            // beyond the measured points the curve goes on straight, as the loop sees it
            double target = n * params.reference_hz;
            auto lock = tuning.vctrl_at(target);
            double first = params.bands[band].front().vctrl, last = params.bands[band].back().vctrl;
            double edge = tuning.frequency(first) > target ? first : last;
            double slope = tuning.slope(edge);
            if (!lock && slope > 0)
                lock = edge + (target - tuning.frequency(edge)) / slope;
            if (lock)
                std::printf("lock %d %d %.9f %.9e\n", n, band, *lock, tuning.slope(*lock));
            else
                std::printf("lock %d %d none\n", n, band);
        }
    }
    Pump pump(params);
    for (int code = 0; code < params.trim_codes; ++code)
        std::printf("trim %d %.9e\n", code, pump.mean(code, params.preset_v[1]));
    return 0;
}

} // namespace

int main(int argc, char **argv)
{
    try {
        if (argc < 3) {
            std::fputs(usage, stderr);
            return 2;
        }
        std::string command = argv[1];
        if (command != "analyse" && command != "step" && command != "noise" && command != "logic"
            && command != "sequence")
            throw InputError("unknown command '" + command + "'");
        Params params = read_params(argv[2]);

        if (command != "step")
            require_analysis(params, command);

        if (command == "analyse") {
            parse_options(argc, argv, 3, {});
            return analyse(params);
        }
        if (command == "sequence") {
            parse_options(argc, argv, 3, {});
            return sequence(params);
        }
        if (command == "logic") {
            if (argc < 4)
                throw InputError("logic needs a script");
            return logic(params, argv[3], parse_options(argc, argv, 4, {{"limit-us", 1}}));
        }
        if (command == "noise")
            return noise(params, parse_options(argc, argv, 3, {{"n", 1}}));
        Options options = parse_options(argc, argv, 3,
                                        {{"n", 1}, {"band", 1}, {"trim", 1}, {"vctrl", 1}, {"vint", 1},
                                         {"phase-error", 1}, {"step", 1}, {"cycles", 1}, {"word", 3}, {"edges", 1}});
        return step(params, options);
    } catch (const InputError &error) {
        std::fprintf(stderr, "hanzet_model: %s\n", error.what());
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "hanzet_model: %s\n", error.what());
        return 1;
    }
}
