// ----------------------------------------------------------------------------
// meas_start.cpp : start-up time of the divided clock
// ----------------------------------------------------------------------------
#include "meas_start.hpp"

#include <cmath>
#include <iostream>
#include <string>

#include "command.hpp"
#include "wave.hpp"

namespace hammock {

StartReport start_up(const std::vector<double>& rising_edges, double enable_time, double end_time,
                     double expected_period, size_t run, double tolerance, double period_tolerance) {
    if (!(expected_period > 0.0)) throw MeasureError("expected period must be positive");
    if (!(end_time > enable_time)) throw MeasureError("trace ends before enable");
    StartReport report;
    std::vector<double> edges;
    for (double edge : rising_edges)
        if (edge > enable_time) edges.push_back(edge);
    report.edges = edges.size();
    if (edges.size() < 2 * run + 1) {
        report.reason = std::to_string(edges.size()) + " edges after enable";
        return report;
    }

    auto periods = differences(edges);
    std::vector<double> last(periods.end() - static_cast<long>(run), periods.end());
    report.period = mean(last);
    if (std::fabs(report.period / expected_period - 1.0) > period_tolerance) {
        report.reason = "period " + std::to_string(report.period * 1e9) + " ns against " +
                        std::to_string(expected_period * 1e9) + " ns";
        return report;
    }
    if (end_time - edges.back() > 2.0 * report.period) {
        report.reason = "no edge after " + std::to_string(edges.back() * 1e9) + " ns";
        return report;
    }
    for (size_t first = 0; first + run <= periods.size(); ++first) {
        bool steady = true;
        for (size_t i = first; i < periods.size() && steady; ++i)
            steady = std::fabs(periods[i] / report.period - 1.0) <= tolerance;
        if (steady) {
            report.started = true;
            report.start_time = edges[first] - enable_time;
            return report;
        }
    }
    report.reason = "no steady run of periods";
    return report;
}

namespace {

// hmeas start FILE VDD ENABLE_TIME EXPECTED_PERIOD
void run_start(const Arguments& args, std::ostream& out) {
    if (args.size() != 4) throw MeasureError("usage: hmeas start FILE VDD ENABLE_TIME EXPECTED_PERIOD");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    if (!(level > 0.0)) throw MeasureError("VDD must be positive");
    const auto& t = table.time();
    if (t.size() < 2) throw MeasureError("trace too short");
    auto edges = crossings(t, table.column("v(ckr)"), level, Edge::rise, 0.1 * level);
    auto report = start_up(edges, to_number(args[2]), t.back(), to_number(args[3]));
    if (!report.started) std::cerr << "CKR not started: " << report.reason << "\n";
    print_figure(out, "coldstart.started", report.started ? 1 : 0);
    if (report.started) {
        print_figure(out, "coldstart.start_us", report.start_time * 1e6);
        print_figure(out, "coldstart.ckr_mhz", 1e-6 / report.period);
    }
}

RegisterCommand start_command("start", run_start, "start FILE VDD ENABLE_TIME EXPECTED_PERIOD");

}  // namespace
}  // namespace hammock
