// ----------------------------------------------------------------------------
// meas_bounce.cpp : flip shift from a CKR-synchronous supply pulse
// ----------------------------------------------------------------------------
#include "meas_bounce.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <ostream>

#include "command.hpp"

namespace hammock {

namespace {

const double latch_window = 2.5e-9;    // judging edge to latch edge, at most
const double quiet_level = 1e-6;       // largest pulse an unpulsed run may carry, V
const double same_period = 0.5e-12;    // pulsed and unpulsed runs at one period
const double least_share = 0.5;        // a pin must see at least half the source pulse
const double most_share = 1.2;

// Mean of a - b over the window, b sampled on a's own time points
double mean_difference(const std::vector<double>& ta, const std::vector<double>& a,
                       const std::vector<double>& tb, const std::vector<double>& b,
                       double begin, double end) {
    double sum = 0.0;
    const int count = 41;
    for (int i = 0; i < count; ++i) {
        double x = begin + (end - begin) * i / (count - 1);
        sum += sample(ta, a, x) - sample(tb, b, x);
    }
    return sum / count;
}

}  // namespace

// ----------------------------------------------------------------------------
// Held difference at the latch
// ----------------------------------------------------------------------------

HeldPoint held_at_latch(const Table& run, double vdd, int judge) {
    if (!(vdd > 0.0)) throw MeasureError("supply must be positive");
    if (judge < 2) throw MeasureError("the judging edge needs an edge before it");
    const auto& t = run.time();
    auto rises = crossings(t, run.column("v(ckr)"), 0.5 * vdd, Edge::rise, 0.1 * vdd);
    if (rises.size() < static_cast<size_t>(judge)) throw MeasureError("judging CKR edge missing");
    HeldPoint point{};
    point.edge = rises[judge - 1];
    point.period = point.edge - rises[judge - 2];
    point.latch = -1.0;
    for (double x : crossings(t, run.column("v(xs.clb)"), 0.5 * vdd, Edge::fall))
        if (x > point.edge) { point.latch = x; break; }
    if (point.latch < 0.0 || point.latch > point.edge + latch_window)
        throw MeasureError("no latch edge within 2.5 ns of the judging edge");
    point.held = sample(t, run.column("v(ract)"), point.latch) - sample(t, run.column("v(vth)"), point.latch);
    return point;
}

// ----------------------------------------------------------------------------
// Pulsed runs against the unpulsed one
// ----------------------------------------------------------------------------

static double largest_pulse(const Table& run) {
    double high = 0.0;
    for (double v : run.column("bounce")) high = std::max(high, std::fabs(v));
    return high;
}

BounceReport bounce_report(const Table& base, const Table& longer, const std::vector<Table>& pulsed,
                           double vdd, int judge) {
    if (pulsed.empty()) throw MeasureError("no pulsed runs");
    for (const Table* run : {&base, &longer})
        if (largest_pulse(*run) > quiet_level) throw MeasureError("an unpulsed run carries a pulse");
    auto reference = held_at_latch(base, vdd, judge);
    auto stretched = held_at_latch(longer, vdd, judge);
    if (!(stretched.period > reference.period + same_period))
        throw MeasureError("the slope run is not at a longer period");

    BounceReport report{};
    report.period = reference.period;
    report.held_slope = (stretched.held - reference.held) / (stretched.period - reference.period);
    // the held difference must grow with the period, or the loop could not lock
    if (!(report.held_slope > 0.0)) throw MeasureError("held difference does not grow with the period");
    report.least_pin = INFINITY;

    for (const auto& run : pulsed) {
        auto held = held_at_latch(run, vdd, judge);
        if (std::fabs(held.period - reference.period) > same_period)
            throw MeasureError("a pulsed run is not at the unpulsed run's period");

        // source pulse: its last complete pulse gives the phase and the window
        const auto& t = run.time();
        const auto& source = run.column("bounce");
        double applied = largest_pulse(run);
        if (!(applied > quiet_level)) throw MeasureError("a pulsed run carries no pulse");
        auto rises = crossings(t, source, 0.5 * applied, Edge::rise);
        auto falls = crossings(t, source, 0.5 * applied, Edge::fall);
        double rise = -1.0, fall = -1.0;
        for (double r : rises)
            for (double f : falls)
                if (f > r) {
                    if (r > rise) { rise = r; fall = f; }
                    break;
                }
        if (rise < 0.0) throw MeasureError("no complete supply pulse in a pulsed run");
        double width = fall - rise;
        double begin = rise + 0.25 * width, end = rise + 0.75 * width;

        BouncePoint point{};
        point.applied = applied;
        point.phase = std::fmod(rise - reference.edge, reference.period);
        if (point.phase < 0.0) point.phase += reference.period;
        point.ramp_pin = mean_difference(t, run.column("v(vddr)"), base.time(), base.column("v(vddr)"), begin, end);
        point.sampler_pin = mean_difference(t, run.column("v(vdds)"), base.time(), base.column("v(vdds)"), begin, end);
        for (double pin : {point.ramp_pin, point.sampler_pin}) {
            if (pin < least_share * applied) throw MeasureError("the supply pulse does not reach a VDD pin");
            if (pin > most_share * applied) throw MeasureError("a VDD pin moves more than the source pulse");
        }
        report.least_pin = std::min({report.least_pin, point.ramp_pin, point.sampler_pin});

        // the loop moves the period until the held difference is back where it was
        point.held_shift = held.held - reference.held;
        point.flip_shift = -point.held_shift / report.held_slope;
        point.pct_per_mv = point.flip_shift / reference.period * 100.0 / (point.ramp_pin * 1e3);
        report.points.push_back(point);
    }

    report.worst = 0;
    for (size_t i = 1; i < report.points.size(); ++i)
        if (std::fabs(report.points[i].pct_per_mv) > std::fabs(report.points[report.worst].pct_per_mv))
            report.worst = i;
    return report;
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

// ramp-bounce VDD JUDGE BASE LONGER PULSED...
static void run_bounce(const Arguments& args, std::ostream& out) {
    if (args.size() < 5) throw MeasureError("usage: hmeas " + commands()["ramp-bounce"].usage);
    double vdd = to_number(args[0]);
    auto judge = to_count(args[1]);
    auto base = read_table(args[2]);
    auto longer = read_table(args[3]);
    std::vector<Table> pulsed;
    for (size_t i = 4; i < args.size(); ++i) pulsed.push_back(read_table(args[i]));
    auto report = bounce_report(base, longer, pulsed, vdd, static_cast<int>(judge));

    out << "# phase_ns pin_mv held_shift_mv flip_shift_ps pct_per_mv\n";
    for (const auto& point : report.points)
        out << "# " << std::setprecision(5) << point.phase * 1e9 << " " << point.ramp_pin * 1e3 << " "
            << point.held_shift * 1e3 << " " << point.flip_shift * 1e12 << " " << point.pct_per_mv << "\n";
    const auto& worst = report.points[report.worst];
    print_figure(out, "shift_pct_per_mv", std::fabs(worst.pct_per_mv));
    print_figure(out, "worst_phase_ns", worst.phase * 1e9);
    print_figure(out, "worst_shift_ps", worst.flip_shift * 1e12);
    print_figure(out, "worst_held_shift_mv", worst.held_shift * 1e3);
    print_figure(out, "held_slope_mv_per_ps", report.held_slope * 1e-9);
    print_figure(out, "pulse_seen_mv", report.least_pin * 1e3);
    print_figure(out, "period_ns", report.period * 1e9);
}

static RegisterCommand bounce_command("ramp-bounce", run_bounce,
                                      "ramp-bounce VDD JUDGE BASE LONGER PULSED... (wrdata runs of bounce.sp)");

}  // namespace hammock
