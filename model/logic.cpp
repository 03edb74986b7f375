#include "logic.h"

#include "Vhanzet_logic.h"
#include "curves.h"
#include "sim.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <map>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

namespace {

const double never = never_reached;

// how many numbers each step takes, and whether it names a pin first
struct Form {
    size_t numbers;
    bool named;
};

const std::map<std::string, Form> forms = {
    {"reset", {0, false}},   {"write", {2, false}},  {"read", {1, false}},     {"wait", {1, false}},
    {"tile", {3, false}},    {"tileat", {4, false}}, {"refstop", {0, false}},  {"refstart", {1, false}},
    {"pins", {0, false}},    {"waitfor", {2, true}}, {"clkrise", {0, false}},
};

const std::vector<std::string> pin_names = {"bias_en", "pfd_en", "band",   "trim",    "preset",
                                            "nsel",    "out_en", "locked", "ref_lost"};

enum class Happened { nothing, ref_fall, clk_rise };

struct Agent {
    std::vector<ScriptStep> steps;
    size_t index = 0;
    int stage = 0;
    double wake = never;
    bool main = false;
};

class LogicLoop {
public:
    LogicLoop(const Params &params, const LogicSettings &settings, std::FILE *out)
        : p_(params), settings_(settings), out_(out), pump_(params), context_(new VerilatedContext),
          top_(new Vhanzet_logic(context_.get()))
    {
        if (!params.has_preset)
            throw InputError("the logic run needs preset_v and preset_settle_s in the parameter file");
        for (int band = 0; band < 8; ++band)
            tunings_.emplace_back(params.bands[band]);
        period_ = 1 / params.reference_hz;
        preset_tau_ = params.preset_settle_s / std::log((params.preset_v[2] - params.preset_v[0]) / 1e-3);

        top_->ref_clk = 0;
        top_->fb = 0;
        top_->clk = 0;
        top_->rst_n = 1;
        top_->we = 0;
        top_->addr = 0;
        top_->wdata = 0;
        top_->tile_k = 64;
        top_->tile_b = 0;
        top_->tile_m = 1;
        top_->tile_we = 0;
        top_->eval();
        pins_ = read_pins();
    }

    ~LogicLoop() { top_->final(); }

    void run(const std::vector<ScriptStep> &script)
    {
        Agent first;
        first.steps = script;
        first.main = true;
        agents_.push_back(first);
        poll(Happened::nothing);

        while (!finished_) {
            if (t_ > settings_.limit_s)
                throw std::runtime_error("the run passed its limit of " + std::to_string(settings_.limit_s * 1e6)
                                         + " us of simulated time");
            advance();
        }
    }

private:
    // pins
    std::vector<int> read_pins() const
    {
        return {top_->bias_en, top_->pfd_en, top_->band,   top_->trim,    top_->preset,
                top_->nsel,    top_->out_en, top_->locked, top_->ref_lost};
    }

    int pin(const std::string &name) const
    {
        for (size_t i = 0; i < pin_names.size(); ++i)
            if (pin_names[i] == name)
                return pins_[i];
        throw InputError("unknown pin '" + name + "'");
    }

    double ns() const { return t_ * 1e9; }

    void eval()
    {
        top_->eval();
        std::vector<int> now = read_pins();
        for (size_t i = 0; i < now.size(); ++i)
            if (now[i] != pins_[i])
                std::fprintf(out_, "event %.6f %s %d\n", ns(), pin_names[i].c_str(), now[i]);
        std::vector<int> was = pins_;
        pins_ = now;

        // the ring starts from the divider's reset state
        if (pins_[0] && !was[0] && !divider_started_) {
            divider_started_ = true;
            divider_target_ = phase_ + n();
        }
        if (!pins_[1]) {
            up_ = down_ = false;
            reset_at_ = never;
        }
        if (pins_[6] && !was[6])
            arm_output();
        if (!pins_[6] && was[6]) {
            out_target_ = never;
            out_edges_.clear();
        }
    }

    int n() const { return 7 + pins_[5]; }

    // en is retimed on pc8, and the first edge falls on p0 as the counter reaches 2
    void arm_output()
    {
        double retimed = std::floor(phase_ - 0.5) + 1.5;
        long cycle = long(std::floor(retimed)) + 1;
        while (((cycle % 16) + 16) % 16 != 2)
            ++cycle;
        position_ = cycle * 16;
        out_target_ = double(cycle);
    }

    int acc_position() const
    {
        int sel = top_->sel;
        int upper = (top_->cyc + (sel < 8 ? 1 : 0)) & 15;
        return upper * 16 + sel;
    }

    // one event, or a ring crossing before it
    void advance()
    {
        double wake = never;
        for (const Agent &agent : agents_)
            wake = std::min(wake, agent.wake);
        double next = std::min({ref_rise_, ref_fall_, reset_at_, wake, fb_edges_.empty() ? never : fb_edges_.front(),
                                out_edges_.empty() ? never : out_edges_.front()});
        if (next == never)
            throw std::runtime_error("nothing is left to happen at " + std::to_string(ns()) + " ns");

        bool running = pins_[0];
        int preset = pins_[4];
        double current = p_.leak_a;
        if (up_ && vctrl_ < p_.vdd)
            current += pump_.up(pins_[3], vctrl_);
        if (down_ && vctrl_ > 0)
            current -= pump_.down(pins_[3], vctrl_);
        std::unique_ptr<Segment> segment;
        if (running && preset != 0)
            segment.reset(new Segment(p_, p_.preset_v[preset - 1], preset_tau_, vctrl_, vint_, vbias_));
        else
            segment.reset(new Segment(p_, current, vctrl_, vint_, vbias_));
        Phase ring(*segment, tunings_[pins_[2]], running);

        double span = next - t_;
        double divider_cross = divider_started_ ? ring.reach(divider_target_ - phase_, span) : never;
        double out_cross = out_target_ == never ? never : ring.reach(out_target_ - phase_, span);
        double cross = std::min(divider_cross, out_cross);
        double step = std::min(span, cross);

        phase_ += ring.integral(0, step);
        vctrl_ = segment->vctrl(step);
        vint_ = segment->vint(step);
        vbias_ = segment->vbias(step);
        t_ = cross <= span ? t_ + step : next;

        if (cross <= span) {
            if (divider_cross == cross) {
                phase_ = divider_target_;
                divider_target_ += n();
                fb_edges_.push_back(t_ + p_.divider_delay_s);
            } else {
                phase_ = out_target_;
                out_target_ = never;
                out_edges_.push_back(t_ + p_.selector_delay_s);
            }
            poll(Happened::nothing);
            return;
        }

        // timed events, in a fixed order when they coincide
        Happened happened = Happened::nothing;
        if (next == reset_at_) {
            double injected = p_.pfd_charge_c
                              - (pump_.up(pins_[3], vctrl_) - pump_.down(pins_[3], vctrl_)) * p_.pfd_reset_s;
            vctrl_ += injected / p_.c2;
            up_ = down_ = false;
            reset_at_ = never;
        } else if (!fb_edges_.empty() && next == fb_edges_.front()) {
            fb_edges_.pop_front();
            top_->fb = 1;
            eval();
            top_->fb = 0;
            eval();
            if (pins_[1] && !down_ && reset_at_ == never) {
                down_ = true;
                if (up_)
                    reset_at_ = t_ + p_.pfd_reset_s;
            }
        } else if (!out_edges_.empty() && next == out_edges_.front()) {
            out_edges_.pop_front();
            std::fprintf(out_, "edge %.6f %ld %d\n", ns(), position_, n());
            int old = int(((position_ % 256) + 256) % 256);
            top_->clk = 1;
            eval();
            top_->clk = 0;
            eval();
            if (pins_[6]) {
                int steps = (acc_position() - old + 256) % 256;
                position_ += steps == 0 ? 256 : steps;
                out_target_ = position_ / 16.0;
            }
            happened = Happened::clk_rise;
        } else if (next == ref_rise_) {
            ref_rise_ = t_ + period_;
            ref_fall_ = t_ + 0.5 * period_;
            top_->ref_clk = 1;
            eval();
            if (pins_[1] && !up_ && reset_at_ == never) {
                up_ = true;
                if (down_)
                    reset_at_ = t_ + p_.pfd_reset_s;
            }
        } else if (next == ref_fall_) {
            ref_fall_ = never;
            top_->ref_clk = 0;
            eval();
            happened = Happened::ref_fall;
        }
        poll(happened);
    }

    // scripts
    void poll(Happened happened)
    {
        for (size_t i = 0; i < agents_.size() && !finished_; ++i) {
            Happened seen = happened;
            while (!finished_ && agents_[i].index < agents_[i].steps.size()) {
                if (!perform(agents_[i], seen))
                    break;
                agents_[i].index++;
                agents_[i].stage = 0;
                agents_[i].wake = never;
                seen = Happened::nothing;
            }
            if (agents_[i].main && agents_[i].index == agents_[i].steps.size() && !finished_) {
                std::fprintf(out_, "done %.6f\n", ns());
                finished_ = true;
            }
        }
        std::vector<Agent> left;
        for (const Agent &agent : spawned_)
            agents_.push_back(agent);
        spawned_.clear();
        for (const Agent &agent : agents_)
            if (agent.main || agent.index < agent.steps.size())
                left.push_back(agent);
        agents_ = left;
    }

    // true when the step is finished
    bool perform(Agent &agent, Happened happened)
    {
        const ScriptStep &step = agent.steps[agent.index];
        const std::vector<double> &x = step.numbers;
        const std::string &action = step.action;

        if (action == "reset") {
            if (agent.stage == 0) {
                top_->rst_n = 0;
                eval();
                agent.wake = t_ + 20e-9;
                agent.stage = 1;
                return false;
            }
            if (t_ < agent.wake)
                return false;
            top_->rst_n = 1;
            eval();
            return true;
        }
        if (action == "write") {
            if (happened != Happened::ref_fall)
                return false;
            if (agent.stage == 0) {
                top_->addr = int(x[0]);
                top_->wdata = int(x[1]);
                top_->we = 1;
                eval();
                agent.stage = 1;
                return false;
            }
            top_->we = 0;
            eval();
            return true;
        }
        if (action == "read") {
            if (happened != Happened::ref_fall)
                return false;
            top_->addr = int(x[0]);
            eval();
            std::fprintf(out_, "read %.6f %d %d\n", ns(), int(x[0]), int(top_->rdata));
            return true;
        }
        if (action == "wait") {
            if (agent.stage == 0) {
                agent.wake = t_ + x[0] * 1e-9;
                agent.stage = 1;
            }
            return t_ >= agent.wake;
        }
        if (action == "tile") {
            if (happened != Happened::clk_rise)
                return false;
            if (agent.stage == 0) {
                top_->tile_k = int(x[0]);
                top_->tile_b = int(x[1]);
                top_->tile_m = int(x[2]);
                top_->tile_we = 1;
                eval();
                agent.stage = 1;
                return false;
            }
            top_->tile_we = 0;
            eval();
            return true;
        }
        if (action == "tileat") {
            Agent later;
            ScriptStep wait{"wait", {x[0]}, "", step.line};
            ScriptStep tile{"tile", {x[1], x[2], x[3]}, "", step.line};
            later.steps = {wait, tile};
            later.wake = t_ + x[0] * 1e-9;
            later.stage = 1;
            spawned_.push_back(later);
            return true;
        }
        if (action == "refstop") {
            if (happened != Happened::ref_fall)
                return false;
            ref_rise_ = never;
            return true;
        }
        if (action == "refstart") {
            ref_rise_ = t_ + x[0] * 1e-12;
            return true;
        }
        if (action == "pins") {
            std::fprintf(out_, "pins %.6f", ns());
            for (int value : pins_)
                std::fprintf(out_, " %d", value);
            std::fprintf(out_, " %.6f\n", vctrl_);
            return true;
        }
        if (action == "waitfor") {
            if (agent.stage == 0) {
                agent.wake = t_ + x[1] * 1e-9;
                agent.stage = 1;
            }
            if (pin(step.name) == int(x[0]))
                return true;
            if (t_ < agent.wake)
                return false;
            std::fprintf(out_, "timeout %.6f %s\n", ns(), step.name.c_str());
            return true;
        }
        if (action == "clkrise")
            return happened == Happened::clk_rise;
        throw InputError("unknown step '" + action + "'");
    }

    const Params &p_;
    LogicSettings settings_;
    std::FILE *out_;
    Pump pump_;
    std::vector<Tuning> tunings_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhanzet_logic> top_;
    std::vector<int> pins_;
    std::vector<Agent> agents_;
    std::vector<Agent> spawned_;
    bool finished_ = false;

    double period_ = 0, preset_tau_ = 0;
    double t_ = 0;
    double vctrl_ = 0, vint_ = 0, vbias_ = 0, phase_ = 0;

    // reference, pfd and divider
    double ref_rise_ = 0, ref_fall_ = never;
    bool up_ = false, down_ = false;
    double reset_at_ = never;
    bool divider_started_ = false;
    double divider_target_ = 0;
    std::deque<double> fb_edges_;

    // output
    long position_ = 0;
    double out_target_ = never;
    std::deque<double> out_edges_;
};

} // namespace

std::vector<ScriptStep> read_script(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the script");
    std::vector<ScriptStep> steps;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        ScriptStep step;
        step.line = number;
        if (!(words >> step.action))
            continue;
        std::string where = path + ":" + std::to_string(number);
        auto form = forms.find(step.action);
        if (form == forms.end())
            throw InputError(where + ": unknown step '" + step.action + "'");
        if (form->second.named && !(words >> step.name))
            throw InputError(where + ": " + step.action + " needs a pin name");
        if (form->second.named
            && std::find(pin_names.begin(), pin_names.end(), step.name) == pin_names.end())
            throw InputError(where + ": unknown pin '" + step.name + "'");
        std::string token;
        while (words >> token) {
            char *end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
                throw InputError(where + ": '" + token + "' is not a finite number");
            step.numbers.push_back(value);
        }
        if (step.numbers.size() != form->second.numbers)
            throw InputError(where + ": " + step.action + " takes " + std::to_string(form->second.numbers)
                             + " numbers, got " + std::to_string(step.numbers.size()));
        for (double value : step.numbers)
            if (value < 0)
                throw InputError(where + ": '" + step.action + "' takes no negative number");
        steps.push_back(step);
    }
    if (steps.empty())
        throw InputError(path + ": the script has no step");
    return steps;
}

void run_logic(const Params &params, const std::vector<ScriptStep> &script, const LogicSettings &settings,
               std::FILE *out)
{
    LogicLoop loop(params, settings, out);
    loop.run(script);
}
