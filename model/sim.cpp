#include "sim.h"

#include "Vhanzet_acc.h"
#include "curves.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <memory>
#include <stdexcept>

namespace {

const double pi = 3.14159265358979323846;
const double never = std::numeric_limits<double>::infinity();

class Accumulator {
public:
    Accumulator(int n, int k, int b, int m) : context_(new VerilatedContext), top_(new Vhanzet_acc(context_.get()))
    {
        top_->clk = 0;
        top_->nsel = n - 7;
        top_->we = 0;
        top_->k = k;
        top_->b = b;
        top_->m = m;
        top_->idle_k = k;
        top_->idle_b = b;
        top_->idle_m = m;
        // en is taken high first so that the low level is an edge for the asynchronous clear
        top_->en = 1;
        top_->eval();
        top_->en = 0;
        top_->eval();
        top_->en = 1;
        top_->eval();
    }

    ~Accumulator() { top_->final(); }

    int position() const
    {
        int sel = top_->sel;
        int upper = (top_->cyc + (sel < 8 ? 1 : 0)) & 15;
        return upper * 16 + sel;
    }

    void clock()
    {
        top_->clk = 1;
        top_->eval();
        top_->clk = 0;
        top_->eval();
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhanzet_acc> top_;
};

} // namespace

Segment::Segment(const Params &params, double current, double vctrl, double vint, double vbias)
    : c1_(params.c1), c2_(params.c2), total_(params.c1 + params.c2)
{
    tau_ = params.r * c1_ * c2_ / total_;
    rate_ = 2 * pi * params.bias_pole_hz;
    charge_ = c1_ * vint + c2_ * vctrl;
    difference_ = vctrl - vint;
    settled_ = current * tau_ / c2_;

    // vctrl = a + b t + d exp(-t / tau)
    a_ = (charge_ + c1_ * settled_) / total_;
    b_ = current / total_;
    d_ = c1_ * (difference_ - settled_) / total_;

    // the bias pole's response to each of those terms
    matched_ = std::fabs(rate_ * tau_ - 1) < 1e-9;
    follow_ = matched_ ? 0 : d_ * rate_ / (rate_ - 1 / tau_);
    start_ = vbias - (a_ - b_ / rate_ + follow_);
}

Segment::Segment(const Params &params, double level, double tau, double vctrl, double vint, double vbias)
    : c1_(params.c1), c2_(params.c2), total_(params.c1 + params.c2), tau_(tau), preset_(true), level_(level),
      vint_start_(vint)
{
    rate_ = 2 * pi * params.bias_pole_hz;
    charge_ = c1_ * vint + c2_ * vctrl;
    difference_ = vctrl - vint;
    settled_ = 0;
    a_ = level;
    b_ = 0;
    d_ = vctrl - level;
    matched_ = std::fabs(rate_ * tau_ - 1) < 1e-9;
    follow_ = matched_ ? 0 : d_ * rate_ / (rate_ - 1 / tau_);
    start_ = vbias - (a_ + follow_);
}

double Segment::vctrl(double t) const
{
    return a_ + b_ * t + d_ * std::exp(-t / tau_);
}

double Segment::vint(double t) const
{
    if (preset_)
        return level_ + (vint_start_ - level_) * std::exp(-t / tau_);
    double charge = charge_ + b_ * total_ * t;
    double difference = settled_ + (difference_ - settled_) * std::exp(-t / tau_);
    return (charge - c2_ * difference) / total_;
}

double Segment::vbias(double t) const
{
    double decay = matched_ ? d_ * rate_ * t * std::exp(-t / tau_) : follow_ * std::exp(-t / tau_);
    return a_ + b_ * (t - 1 / rate_) + decay + start_ * std::exp(-rate_ * t);
}

StepResult run_step(const Params &params, const StepSettings &settings)
{
    Tuning tuning(params.bands[settings.band]);
    Pump pump(params);
    const double period = 1 / params.reference_hz;
    const int n = settings.n;

    double t = std::min({0.0, settings.step, settings.phase_error - params.divider_delay_s});
    double vctrl = settings.vctrl, vint = settings.vint, vbias = settings.vctrl, phase = 0;

    // pfd and divider
    bool up = false, down = false;
    double reset_at = never;
    int references = 0;
    double divider_start = settings.phase_error - params.divider_delay_s;
    bool divider_known = false;
    double divider_target = 0;
    std::deque<double> feedback_edges;

    // output
    std::unique_ptr<Accumulator> accumulator;
    long position = 32;
    double out_target = never;
    std::deque<double> out_edges;
    if (settings.output) {
        accumulator.reset(new Accumulator(n, settings.word_k, settings.word_b, settings.word_m));
        out_target = 1 + position / 16.0;
    }

    StepResult result;
    std::vector<double> ref_times, ref_vctrl, fb_times, fb_vctrl;
    const int reference_limit = settings.cycles + 64;

    while (int(ref_times.size()) < settings.cycles || int(fb_times.size()) < settings.cycles) {
        if (references > reference_limit)
            throw std::runtime_error("the divider gave " + std::to_string(fb_times.size()) + " edges in "
                                     + std::to_string(references) + " reference cycles");

        // next timed event
        double next_reference = settings.step + references * period;
        double next = std::min({next_reference, reset_at, divider_known ? never : divider_start,
                                feedback_edges.empty() ? never : feedback_edges.front(),
                                out_edges.empty() ? never : out_edges.front()});

        // pump current held over the segment
        double current = params.leak_a;
        if (up && vctrl < params.vdd)
            current += pump.up(settings.trim, vctrl);
        if (down && vctrl > 0)
            current -= pump.down(settings.trim, vctrl);
        Segment segment(params, current, vctrl, vint, vbias);
        Phase ring(segment, tuning);

        // ring crossings before it
        double span = next - t;
        double divider_cross = divider_known ? ring.reach(divider_target - phase, span) : never;
        double out_cross = ring.reach(out_target - phase, span);
        double cross = std::min(divider_cross, out_cross);
        double advance = std::min(span, cross);

        phase += ring.integral(0, advance);
        vctrl = segment.vctrl(advance);
        vint = segment.vint(advance);
        vbias = segment.vbias(advance);

        // land on a timed event exactly, so that the matching below cannot miss it
        t = cross <= span ? t + advance : next;

        if (cross <= span) {
            if (divider_cross == cross) {
                phase = divider_target;
                divider_target += n;
                feedback_edges.push_back(t + params.divider_delay_s);
            } else {
                phase = out_target;
                out_target = never;
                out_edges.push_back(t + params.selector_delay_s);
            }
            continue;
        }

        // timed events, in a fixed order when they coincide
        if (next == divider_start && !divider_known) {
            divider_known = true;
            divider_target = phase + n;
            feedback_edges.push_back(t + params.divider_delay_s);
        } else if (next == reset_at) {
            double injected = params.pfd_charge_c
                              - (pump.up(settings.trim, vctrl) - pump.down(settings.trim, vctrl)) * params.pfd_reset_s;
            vctrl += injected / params.c2;
            up = down = false;
            reset_at = never;
        } else if (!feedback_edges.empty() && next == feedback_edges.front()) {
            feedback_edges.pop_front();
            fb_times.push_back(t);
            fb_vctrl.push_back(vctrl);
            if (!down && reset_at == never) {
                down = true;
                if (up)
                    reset_at = t + params.pfd_reset_s;
            }
        } else if (!out_edges.empty() && next == out_edges.front()) {
            out_edges.pop_front();
            result.edges.push_back({t, position});
            int old_position = int(position % 256);
            accumulator->clock();
            position += (accumulator->position() - old_position + 256) % 256;
            out_target = 1 + position / 16.0;
        } else {
            ++references;
            ref_times.push_back(t);
            ref_vctrl.push_back(vctrl);
            if (!up && reset_at == never) {
                up = true;
                if (down)
                    reset_at = t + params.pfd_reset_s;
            }
        }
    }

    for (int k = 0; k < settings.cycles; ++k) {
        double level = ref_times[k] <= fb_times[k] ? ref_vctrl[k] : fb_vctrl[k];
        result.cycles.push_back({ref_times[k], fb_times[k], level});
    }
    return result;
}
