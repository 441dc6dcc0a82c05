// ----------------------------------------------------------------------------
// meas_clock.cpp : clock high and low times, duty and setup margin
// ----------------------------------------------------------------------------
#include "meas_clock.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "command.hpp"

namespace hammock {

Widths clock_widths(const std::vector<double>& t, const std::vector<double>& v, double level, double begin,
                    double end) {
    check_window(t, begin, end);
    auto rises = inside(crossings(t, v, level, Edge::rise), begin, end);
    auto falls = inside(crossings(t, v, level, Edge::fall), begin, end);
    Widths widths;
    for (double rise : rises) {
        auto next = std::upper_bound(falls.begin(), falls.end(), rise);
        if (next != falls.end()) widths.high.push_back(*next - rise);
    }
    for (double fall : falls) {
        auto next = std::upper_bound(rises.begin(), rises.end(), fall);
        if (next != rises.end()) widths.low.push_back(*next - fall);
    }
    if (widths.high.empty() || widths.low.empty())
        throw MeasureError("no complete high and low phase in the window");
    return widths;
}

Duty duty_error(const std::vector<double>& t, const std::vector<double>& v, double level, double begin,
                double end) {
    check_window(t, begin, end);
    auto rises = inside(crossings(t, v, level, Edge::rise), begin, end);
    auto falls = inside(crossings(t, v, level, Edge::fall), begin, end);
    Duty duty;
    double total = 0.0;
    for (size_t i = 1; i < rises.size(); ++i) {
        // Crossings alternate, so exactly one fall lies between two rises
        auto fall = std::upper_bound(falls.begin(), falls.end(), rises[i - 1]);
        double period = rises[i] - rises[i - 1];
        double error = std::fabs((*fall - rises[i - 1]) / period - 0.5);
        duty.worst_error = std::max(duty.worst_error, error);
        total += period;
        ++duty.periods;
    }
    if (duty.periods < 2) throw MeasureError("fewer than two whole periods for the duty");
    duty.mean_period = total / static_cast<double>(duty.periods);
    return duty;
}

Margin setup_margin(const std::vector<double>& t, const std::vector<double>& clock,
                    const std::vector<double>& node, double level, double begin, double end) {
    check_window(t, begin, end);
    auto edges = inside(crossings(t, clock, level, Edge::rise, 0.2 * level), begin, end);
    if (edges.size() < 2) throw MeasureError("fewer than two clock edges in the window");
    auto moves = crossings(t, node, level, Edge::rise);
    auto falls = crossings(t, node, level, Edge::fall);
    moves.insert(moves.end(), falls.begin(), falls.end());
    std::sort(moves.begin(), moves.end());

    Margin margin;
    for (size_t i = 1; i < edges.size(); ++i) {
        // Last crossing in (previous edge, this edge]
        auto after = std::upper_bound(moves.begin(), moves.end(), edges[i]);
        if (after == moves.begin()) continue;
        double last = *(after - 1);
        if (last <= edges[i - 1]) continue;
        double gap = edges[i] - last;
        if (!margin.found || gap < margin.least) margin = {gap, edges[i], true};
    }
    return margin;
}

GateTiming gate_timing(const std::vector<double>& t, const std::vector<double>& out,
                       const std::vector<double>& gated, double level, double begin, double end) {
    check_window(t, begin, end);
    auto out_rises = crossings(t, out, level, Edge::rise);
    auto out_falls = crossings(t, out, level, Edge::fall);
    auto closes = inside(crossings(t, gated, level, Edge::rise), begin, end);
    auto opens = inside(crossings(t, gated, level, Edge::fall), begin, end);
    if (closes.empty() || opens.empty()) throw MeasureError("GATED neither rises nor falls in the window");

    GateTiming timing;
    bool first = true;
    for (double close : closes) {
        auto fall = std::upper_bound(out_falls.begin(), out_falls.end(), close);
        auto rise = std::upper_bound(out_rises.begin(), out_rises.end(), close);
        if (fall == out_falls.begin()) throw MeasureError("GATED rose before the output ever fell");
        double last_fall = *(fall - 1);
        if (rise != out_rises.begin() && *(rise - 1) > last_fall)
            throw MeasureError("GATED rose at " + std::to_string(close * 1e9) + " ns with the output high");
        // The output stays low until GATED falls again
        auto reopen = std::upper_bound(opens.begin(), opens.end(), close);
        double until = reopen == opens.end() ? end : *reopen;
        if (rise != out_rises.end() && *rise < until)
            throw MeasureError("output rose at " + std::to_string(*rise * 1e9) + " ns with GATED high");
        double gap = close - last_fall;
        if (first || gap < timing.after_close) timing.after_close = gap;
        first = false;
    }
    first = true;
    for (double open : opens) {
        auto rise = std::upper_bound(out_rises.begin(), out_rises.end(), open);
        if (rise == out_rises.end() || *rise > end) continue;
        double gap = *rise - open;
        if (first || gap < timing.before_open) timing.before_open = gap;
        first = false;
    }
    if (first) throw MeasureError("the output never restarts after GATED falls");
    timing.closes = closes.size();
    timing.opens = opens.size();
    return timing;
}

bool divides(const std::vector<double>& t, const std::vector<double>& in, const std::vector<double>& out,
             double level, int ratio, double begin, double end) {
    check_window(t, begin, end);
    auto in_rises = crossings(t, in, level, Edge::rise, 0.2 * level);
    auto out_rises = inside(crossings(t, out, level, Edge::rise, 0.2 * level), begin, end);
    if (out_rises.size() < 3) return false;
    for (size_t i = 1; i < out_rises.size(); ++i)
        if (count_between(in_rises, out_rises[i - 1], out_rises[i]) != static_cast<size_t>(ratio)) return false;
    return true;
}

double switched_capacitance(const std::vector<double>& t, const std::vector<double>& current, double vdd,
                            double frequency, double begin, double end) {
    std::vector<double> magnitude(current.size());
    for (size_t i = 0; i < current.size(); ++i) magnitude[i] = std::fabs(current[i]);
    return average(t, magnitude, begin, end) / (2.0 * vdd * frequency);
}

size_t count_near(const std::vector<double>& values, double target, double tolerance) {
    size_t count = 0;
    for (double value : values)
        if (std::fabs(value - target) <= tolerance * std::fabs(target)) ++count;
    return count;
}

double average(const std::vector<double>& t, const std::vector<double>& v, double begin, double end) {
    check_window(t, begin, end);
    if (t.size() != v.size()) throw MeasureError("time and value lengths differ");
    double area = 0.0;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], begin), b = std::min(t[i], end);
        if (b <= a) continue;
        double slope = (v[i] - v[i - 1]) / (t[i] - t[i - 1]);
        area += 0.5 * (2.0 * v[i - 1] + slope * (a + b - 2.0 * t[i - 1])) * (b - a);
    }
    return area / (end - begin);
}

namespace {

// Widths that a run must show, relative
const double width_tolerance = 0.04;

double positive(const std::string& text, const std::string& what) {
    double value = to_number(text);
    if (!(value > 0.0)) throw MeasureError(what + " must be positive");
    return value;
}

// hmeas clock_widths FILE COLUMN VDD BEGIN END [HIGH_NS ...]: least and largest
// high and low time at VDD/2; each HIGH_NS given must occur as a high time
void run_widths(const Arguments& args, std::ostream& out) {
    if (args.size() < 5) throw MeasureError("usage: hmeas clock_widths FILE COLUMN VDD BEGIN END [HIGH_NS ...]");
    auto table = read_table(args[0]);
    double vdd = positive(args[2], "VDD");
    auto widths = clock_widths(table.time(), table.column(args[1]), vdd / 2.0, to_number(args[3]),
                               to_number(args[4]));
    for (size_t i = 5; i < args.size(); ++i) {
        double expected = positive(args[i], "HIGH_NS") * 1e-9;
        if (count_near(widths.high, expected, width_tolerance) == 0)
            throw MeasureError("no high time of " + args[i] + " ns in the run");
    }
    print_figure(out, "high_min_ns", minimum(widths.high) * 1e9);
    print_figure(out, "low_min_ns", minimum(widths.low) * 1e9);
    print_figure(out, "high_max_ns", maximum(widths.high) * 1e9);
    print_figure(out, "low_max_ns", maximum(widths.low) * 1e9);
    print_figure(out, "pulses", static_cast<double>(widths.high.size()));
}

// hmeas clock_duty FILE COLUMN VDD BEGIN END: worst duty error at VDD/2
void run_duty(const Arguments& args, std::ostream& out) {
    if (args.size() != 5) throw MeasureError("usage: hmeas clock_duty FILE COLUMN VDD BEGIN END");
    auto table = read_table(args[0]);
    double vdd = positive(args[2], "VDD");
    auto duty = duty_error(table.time(), table.column(args[1]), vdd / 2.0, to_number(args[3]), to_number(args[4]));
    print_figure(out, "duty_err_pct", duty.worst_error * 100.0);
    print_figure(out, "period_ns", duty.mean_period * 1e9);
}

// hmeas clock_setup FILE VDD BEGIN END CLOCK:NODE ...: least setup
// margin over the flops; every master node must move in the window
void run_setup(const Arguments& args, std::ostream& out) {
    if (args.size() < 5) throw MeasureError("usage: hmeas clock_setup FILE VDD BEGIN END CLOCK:NODE ...");
    auto table = read_table(args[0]);
    double vdd = positive(args[1], "VDD");
    double begin = to_number(args[2]), end = to_number(args[3]);
    Margin worst;
    for (size_t i = 4; i < args.size(); ++i) {
        auto colon = args[i].find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == args[i].size())
            throw MeasureError("'" + args[i] + "' is not CLOCK:NODE");
        std::string clock = args[i].substr(0, colon), node = args[i].substr(colon + 1);
        auto margin = setup_margin(table.time(), table.column(clock), table.column(node), vdd / 2.0, begin, end);
        if (!margin.found) throw MeasureError(node + " never moves, so its flop is not running");
        std::cerr << "setup " << node << " " << margin.least * 1e12 << " ps at " << margin.edge * 1e9 << " ns\n";
        if (!worst.found || margin.least < worst.least) worst = margin;
    }
    print_figure(out, "setup_margin_ps", worst.least * 1e12);
}

// hmeas clock_gated FILE OUT GATED VDD BEGIN END: GATED against the output
void run_gated(const Arguments& args, std::ostream& out) {
    if (args.size() != 6) throw MeasureError("usage: hmeas clock_gated FILE OUT GATED VDD BEGIN END");
    auto table = read_table(args[0]);
    double vdd = positive(args[3], "VDD");
    auto timing = gate_timing(table.time(), table.column(args[1]), table.column(args[2]), vdd / 2.0,
                              to_number(args[4]), to_number(args[5]));
    print_figure(out, "gated_after_ns", timing.after_close * 1e9);
    print_figure(out, "gated_before_ns", timing.before_open * 1e9);
    print_figure(out, "gate_closes", static_cast<double>(timing.closes));
}

// A run of the divider sweep, FREQ:FILE
struct SweepPoint {
    double frequency;
    std::string file;
};

// hmeas clock_range RATIO VDD F0 IN OUT FREQ:FILE ...: the band of tested input
// frequencies around F0 over which OUT divides IN by RATIO, from the second OUT
// edge on. The point next outside each end is printed too (0 if there is none).
void run_range(const Arguments& args, std::ostream& out) {
    if (args.size() < 6) throw MeasureError("usage: hmeas clock_range RATIO VDD F0 IN OUT FREQ:FILE ...");
    double ratio = positive(args[0], "RATIO");
    if (ratio != std::floor(ratio)) throw MeasureError("RATIO must be a whole number");
    double vdd = positive(args[1], "VDD"), f0 = positive(args[2], "F0");
    std::vector<SweepPoint> points;
    for (size_t i = 5; i < args.size(); ++i) {
        auto colon = args[i].find(':');
        if (colon == std::string::npos) throw MeasureError("'" + args[i] + "' is not FREQ:FILE");
        points.push_back({positive(args[i].substr(0, colon), "FREQ"), args[i].substr(colon + 1)});
    }
    std::sort(points.begin(), points.end(),
              [](const SweepPoint& a, const SweepPoint& b) { return a.frequency < b.frequency; });

    std::vector<bool> good;
    size_t nominal = points.size();
    for (size_t i = 0; i < points.size(); ++i) {
        auto table = read_table(points[i].file);
        const auto& t = table.time();
        // Skip the first quarter of the run, where the flops settle
        double begin = t.front() + 0.25 * (t.back() - t.front());
        good.push_back(divides(t, table.column(args[3]), table.column(args[4]), vdd / 2.0,
                               static_cast<int>(ratio), begin, t.back()));
        std::cerr << "range " << points[i].frequency * 1e-9 << " GHz " << (good.back() ? "divides" : "fails")
                  << "\n";
        if (std::fabs(points[i].frequency - f0) <= 1e-6 * f0) nominal = i;
    }
    if (nominal == points.size()) throw MeasureError("no run at F0");
    if (!good[nominal]) throw MeasureError("the divider fails at F0");
    size_t low = nominal, high = nominal;
    while (low > 0 && good[low - 1]) --low;
    while (high + 1 < points.size() && good[high + 1]) ++high;
    print_figure(out, "range_low_mhz", points[low].frequency * 1e-6);
    print_figure(out, "range_low_fail_mhz", low > 0 ? points[low - 1].frequency * 1e-6 : 0.0);
    print_figure(out, "range_high_ghz", points[high].frequency * 1e-9);
    print_figure(out, "range_high_fail_ghz", high + 1 < points.size() ? points[high + 1].frequency * 1e-9 : 0.0);
}

// hmeas clock_miscount RATIO VDD IN OUT FREQ:FILE ...: the runs in which OUT
// does not divide IN by RATIO, from the second OUT edge on; a run whose OUT
// stops counts as a miscount
void run_miscount(const Arguments& args, std::ostream& out) {
    if (args.size() < 5) throw MeasureError("usage: hmeas clock_miscount RATIO VDD IN OUT FREQ:FILE ...");
    double ratio = positive(args[0], "RATIO");
    if (ratio != std::floor(ratio)) throw MeasureError("RATIO must be a whole number");
    double vdd = positive(args[1], "VDD");
    size_t miscounts = 0;
    double lowest = 0.0, highest = 0.0;
    for (size_t i = 4; i < args.size(); ++i) {
        auto colon = args[i].find(':');
        if (colon == std::string::npos) throw MeasureError("'" + args[i] + "' is not FREQ:FILE");
        double frequency = positive(args[i].substr(0, colon), "FREQ");
        auto table = read_table(args[i].substr(colon + 1));
        const auto& t = table.time();
        double begin = t.front() + 0.25 * (t.back() - t.front());
        bool good = divides(t, table.column(args[2]), table.column(args[3]), vdd / 2.0, static_cast<int>(ratio),
                            begin, t.back());
        if (!good) {
            ++miscounts;
            std::cerr << "miscount at " << frequency * 1e-9 << " GHz\n";
        }
        lowest = i == 4 ? frequency : std::min(lowest, frequency);
        highest = i == 4 ? frequency : std::max(highest, frequency);
    }
    print_figure(out, "miscount", static_cast<double>(miscounts));
    print_figure(out, "sweep_low_ghz", lowest * 1e-9);
    print_figure(out, "sweep_high_ghz", highest * 1e-9);
}

// hmeas clock_cin FILE COLUMN VDD FREQ BEGIN END: switched input capacitance in fF
void run_cin(const Arguments& args, std::ostream& out) {
    if (args.size() != 6) throw MeasureError("usage: hmeas clock_cin FILE COLUMN VDD FREQ BEGIN END");
    auto table = read_table(args[0]);
    double c = switched_capacitance(table.time(), table.column(args[1]), positive(args[2], "VDD"),
                                    positive(args[3], "FREQ"), to_number(args[4]), to_number(args[5]));
    print_figure(out, "cin_ff", c * 1e15);
}

// hmeas clock_power FILE VDD BEGIN END FIGURE COLUMN ...: supply power in mW
// from the currents of voltage sources, which ngspice gives negative
void run_power(const Arguments& args, std::ostream& out) {
    if (args.size() < 6) throw MeasureError("usage: hmeas clock_power FILE VDD BEGIN END FIGURE COLUMN ...");
    auto table = read_table(args[0]);
    double vdd = positive(args[1], "VDD");
    double begin = to_number(args[2]), end = to_number(args[3]);
    double power = 0.0;
    for (size_t i = 5; i < args.size(); ++i) power -= average(table.time(), table.column(args[i]), begin, end) * vdd;
    if (!(power > 0.0)) throw MeasureError(args[4] + ": supply delivers no power");
    print_figure(out, args[4], power * 1e3);
}

RegisterCommand widths_command("clock_widths", run_widths, "clock_widths FILE COLUMN VDD BEGIN END [HIGH_NS ...]");
RegisterCommand duty_command("clock_duty", run_duty, "clock_duty FILE COLUMN VDD BEGIN END");
RegisterCommand setup_command("clock_setup", run_setup, "clock_setup FILE VDD BEGIN END CLOCK:NODE ...");
RegisterCommand gated_command("clock_gated", run_gated, "clock_gated FILE OUT GATED VDD BEGIN END");
RegisterCommand range_command("clock_range", run_range, "clock_range RATIO VDD F0 IN OUT FREQ:FILE ...");
RegisterCommand miscount_command("clock_miscount", run_miscount, "clock_miscount RATIO VDD IN OUT FREQ:FILE ...");
RegisterCommand cin_command("clock_cin", run_cin, "clock_cin FILE COLUMN VDD FREQ BEGIN END");
RegisterCommand power_command("clock_power", run_power, "clock_power FILE VDD BEGIN END FIGURE COLUMN ...");

}  // namespace
}  // namespace hammock
