#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace {

struct Entry {
    std::string key;
    std::vector<double> numbers;
    std::string word;
    std::string where;
};

double parse_number(const std::string &text, const std::string &where)
{
    const char *start = text.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(where + ": '" + text + "' is not a finite number");
    return value;
}

std::string count_text(size_t count)
{
    return std::to_string(count) + (count == 1 ? " number" : " numbers");
}

void expect_count(const Entry &entry, size_t count)
{
    if (entry.numbers.size() != count)
        throw InputError(entry.where + ": " + entry.key + " takes " + count_text(count) + ", got "
                         + std::to_string(entry.numbers.size()));
}

void expect_positive(const Entry &entry, double value, const std::string &name)
{
    if (!(value > 0))
        throw InputError(entry.where + ": " + name + " must be positive, got " + std::to_string(value));
}

int whole(const Entry &entry, double value, const std::string &name)
{
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw InputError(entry.where + ": " + name + " must be a whole number, got " + std::to_string(value));
    return static_cast<int>(value);
}

const std::set<std::string> known_keys = {
    "corner", "temperature_c", "vdd", "reference_hz", "window_v", "drift_v", "filter", "bias_pole_hz",
    "band", "trim", "trim_codes", "divider_delay_s", "pfd_reset_s", "pfd_charge_c", "leak_a",
    "target_crossover_hz", "kvco_error", "ring_noise", "pump_noise", "bias_noise", "reference_noise",
    "selector_delay_s", "preset_v", "preset_settle_s"};

// every file has these, at least one band and one trim code
const std::vector<std::string> step_keys = {
    "corner", "temperature_c", "vdd", "reference_hz", "window_v", "filter", "bias_pole_hz", "trim_codes",
    "divider_delay_s", "pfd_reset_s", "pfd_charge_c", "leak_a"};

const std::vector<std::string> analysis_keys = {
    "drift_v", "target_crossover_hz", "kvco_error", "ring_noise", "pump_noise", "bias_noise", "reference_noise"};

const size_t least_trims = 3;

std::string join(const std::vector<std::string> &words)
{
    std::string text;
    for (const std::string &word : words)
        text += (text.empty() ? "" : ", ") + word;
    return text;
}

} // namespace

Params read_params(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the parameter file");

    // tokens
    std::vector<Entry> entries;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;

        Entry entry;
        entry.key = key;
        entry.where = path + ":" + std::to_string(number);
        if (!known_keys.count(key))
            throw InputError(entry.where + ": unknown key '" + key + "'");
        std::string token;
        if (key == "corner") {
            if (!(words >> entry.word))
                throw InputError(entry.where + ": corner takes one word, got none");
            if (words >> token)
                throw InputError(entry.where + ": corner takes one word, got more");
        } else {
            while (words >> token)
                entry.numbers.push_back(parse_number(token, entry.where));
        }
        entries.push_back(entry);
    }

    Params params;
    params.path = path;
    std::set<std::string> seen;
    std::set<int> bands_seen;
    for (const Entry &entry : entries) {
        const std::string &key = entry.key;
        const std::vector<double> &x = entry.numbers;
        if (key != "band" && key != "trim" && !seen.insert(key).second)
            throw InputError(entry.where + ": " + key + " is given twice");
        seen.insert(key);

        if (key == "corner") {
            params.corner = entry.word;
        } else if (key == "temperature_c") {
            expect_count(entry, 1);
            params.temperature_c = x[0];
        } else if (key == "vdd") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "vdd");
            params.vdd = x[0];
        } else if (key == "reference_hz") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "reference_hz");
            params.reference_hz = x[0];
        } else if (key == "window_v") {
            expect_count(entry, 2);
            if (!(x[0] < x[1]))
                throw InputError(entry.where + ": window_v low must be below high");
            params.window_low = x[0];
            params.window_high = x[1];
        } else if (key == "drift_v") {
            expect_count(entry, 2);
            if (x[0] < 0 || x[1] < 0)
                throw InputError(entry.where + ": drift_v rooms must not be negative");
            params.drift_low = x[0];
            params.drift_high = x[1];
        } else if (key == "filter") {
            expect_count(entry, 3);
            expect_positive(entry, x[0], "filter r");
            expect_positive(entry, x[1], "filter c1");
            expect_positive(entry, x[2], "filter c2");
            params.r = x[0];
            params.c1 = x[1];
            params.c2 = x[2];
        } else if (key == "bias_pole_hz") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "bias_pole_hz");
            params.bias_pole_hz = x[0];
        } else if (key == "band") {
            if (x.size() < 9 || x.size() % 2 != 1)
                throw InputError(entry.where + ": band takes a code and at least 4 vctrl, frequency pairs, got "
                                 + count_text(x.size()));
            int band = whole(entry, x[0], "band code");
            if (band < 0 || band > 7)
                throw InputError(entry.where + ": band code " + std::to_string(band) + " is outside 0 to 7");
            if (!bands_seen.insert(band).second)
                throw InputError(entry.where + ": band " + std::to_string(band) + " is given twice");
            std::vector<TuningPoint> curve;
            for (size_t i = 1; i < x.size(); i += 2) {
                expect_positive(entry, x[i + 1], "frequency");
                if (!curve.empty() && !(x[i] > curve.back().vctrl))
                    throw InputError(entry.where + ": band vctrl points must rise");
                curve.push_back({x[i], x[i + 1]});
            }
            params.bands[band] = curve;
        } else if (key == "trim") {
            if (x.size() < 4 || x.size() % 3 != 1)
                throw InputError(entry.where + ": trim takes a code and vctrl, up, down triples, got "
                                 + count_text(x.size()));
            int code = whole(entry, x[0], "trim code");
            if (params.trims.count(code))
                throw InputError(entry.where + ": trim " + std::to_string(code) + " is given twice");
            std::vector<PumpPoint> points;
            for (size_t i = 1; i < x.size(); i += 3) {
                expect_positive(entry, x[i + 1], "up current");
                expect_positive(entry, x[i + 2], "down current");
                if (!points.empty() && !(x[i] > points.back().vctrl))
                    throw InputError(entry.where + ": trim vctrl points must rise");
                points.push_back({x[i], x[i + 1], x[i + 2]});
            }
            params.trims[code] = points;
        } else if (key == "trim_codes") {
            expect_count(entry, 1);
            params.trim_codes = whole(entry, x[0], "trim_codes");
            if (params.trim_codes < 2)
                throw InputError(entry.where + ": trim_codes must be at least 2");
        } else if (key == "divider_delay_s") {
            expect_count(entry, 1);
            params.divider_delay_s = x[0];
        } else if (key == "pfd_reset_s") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "pfd_reset_s");
            params.pfd_reset_s = x[0];
        } else if (key == "pfd_charge_c") {
            expect_count(entry, 1);
            params.pfd_charge_c = x[0];
        } else if (key == "leak_a") {
            expect_count(entry, 1);
            params.leak_a = x[0];
        } else if (key == "target_crossover_hz") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "target_crossover_hz");
            params.target_crossover_hz = x[0];
        } else if (key == "kvco_error") {
            expect_count(entry, 1);
            if (x[0] < 0 || x[0] >= 1)
                throw InputError(entry.where + ": kvco_error must be from 0 to below 1");
            params.kvco_error = x[0];
        } else if (key == "ring_noise") {
            expect_count(entry, 2);
            params.ring_a2 = x[0];
            params.ring_a3 = x[1];
        } else if (key == "pump_noise") {
            expect_count(entry, 2);
            params.pump_noise = x[0];
            params.pump_corner_hz = x[1];
        } else if (key == "bias_noise") {
            if (x.size() < 4 || x.size() % 2 != 0)
                throw InputError(entry.where + ": bias_noise takes at least 2 frequency, density pairs, got "
                                 + count_text(x.size()));
            for (size_t i = 0; i < x.size(); i += 2) {
                expect_positive(entry, x[i], "bias_noise frequency");
                expect_positive(entry, x[i + 1], "bias_noise density");
                if (!params.bias_noise.empty() && !(x[i] > params.bias_noise.back().frequency))
                    throw InputError(entry.where + ": bias_noise frequencies must rise");
                params.bias_noise.push_back({x[i], x[i + 1]});
            }
        } else if (key == "reference_noise") {
            expect_count(entry, 1);
            params.reference_noise = x[0];
        } else if (key == "selector_delay_s") {
            expect_count(entry, 1);
            params.selector_delay_s = x[0];
        } else if (key == "preset_v") {
            expect_count(entry, 3);
            if (!(x[0] > 0 && x[0] < x[1] && x[1] < x[2]))
                throw InputError(entry.where + ": preset_v must be three rising positive levels");
            for (int i = 0; i < 3; ++i)
                params.preset_v[i] = x[i];
        } else if (key == "preset_settle_s") {
            expect_count(entry, 1);
            expect_positive(entry, x[0], "preset_settle_s");
            params.preset_settle_s = x[0];
        }
        for (double value : x)
            if (value < 0 && (key == "ring_noise" || key == "pump_noise" || key == "reference_noise"))
                throw InputError(entry.where + ": " + key + " must not be negative");
    }

    // completeness
    for (const std::string &key : step_keys)
        if (!seen.count(key))
            throw InputError(path + ": missing key '" + key + "'");
    if (bands_seen.empty())
        throw InputError(path + ": missing key 'band'");
    if (params.trims.empty())
        throw InputError(path + ": missing key 'trim'");
    if (seen.count("preset_v") != seen.count("preset_settle_s"))
        throw InputError(path + ": preset_v and preset_settle_s come together");
    params.has_preset = seen.count("preset_v") > 0;
    for (const std::string &key : analysis_keys)
        if (!seen.count(key))
            params.missing.push_back(key);
    for (int band = 0; band < 8; ++band)
        if (!bands_seen.count(band))
            params.missing.push_back("band " + std::to_string(band));
    for (const auto &[code, points] : params.trims)
        if (code < 0 || code >= params.trim_codes)
            throw InputError(path + ": trim code " + std::to_string(code) + " is outside 0 to "
                             + std::to_string(params.trim_codes - 1));
    return params;
}

void require_analysis(const Params &params, const std::string &command)
{
    size_t trims = params.trims.size();
    if (params.missing.empty() && trims >= least_trims)
        return;
    std::string found = params.missing.empty() ? "the file" : "the file lacks " + join(params.missing) + " and";
    throw InputError(params.path + ": " + command + " needs every band, the noises and at least "
                     + std::to_string(least_trims) + " trim codes, and " + found + " has " + std::to_string(trims)
                     + (trims == 1 ? " trim code" : " trim codes") + " (a file of step scope serves the step command only)");
}

void require_step(const Params &params, int band, int trim)
{
    if (params.bands[band].empty()) {
        std::vector<std::string> bands;
        for (int code = 0; code < 8; ++code)
            if (!params.bands[code].empty())
                bands.push_back(std::to_string(code));
        throw InputError(params.path + ": step at band " + std::to_string(band)
                         + " needs that band's tuning curve, and the file has band " + join(bands) + " only");
    }
    int lowest = params.trims.begin()->first, highest = params.trims.rbegin()->first;
    if (!params.trims.count(trim) && !(lowest < trim && trim < highest)) {
        std::vector<std::string> codes;
        for (const auto &[code, points] : params.trims)
            codes.push_back(std::to_string(code));
        throw InputError(params.path + ": step at trim " + std::to_string(trim)
                         + " needs that code measured or between two measured codes, and the file has trim "
                         + join(codes));
    }
}
