// ----------------------------------------------------------------------------
// meas_start.cpp : start-up time of the divided clock
// ----------------------------------------------------------------------------
#include "meas_start.hpp"

#include <cmath>

#include "command.hpp"
#include "wave.hpp"

namespace hammock {

StartReport start_up(const std::vector<double>& rising_edges, double enable_time, size_t run,
                     double tolerance) {
    StartReport report;
    std::vector<double> edges;
    for (double edge : rising_edges)
        if (edge > enable_time) edges.push_back(edge);
    report.edges = edges.size();
    if (edges.size() < 2 * run + 1) return report;

    auto periods = differences(edges);
    std::vector<double> last(periods.end() - static_cast<long>(run), periods.end());
    report.period = mean(last);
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
    return report;
}

namespace {

// hmeas start FILE VDD ENABLE_TIME
void run_start(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas start FILE VDD ENABLE_TIME");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    auto edges = crossings(table.time(), table.column("v(ckr)"), level, Edge::rise, 0.1 * level);
    auto report = start_up(edges, to_number(args[2]));
    print_figure(out, "coldstart.started", report.started ? 1 : 0);
    if (report.started) {
        print_figure(out, "coldstart.start_us", report.start_time * 1e6);
        print_figure(out, "coldstart.ckr_mhz", 1e-6 / report.period);
    }
}

RegisterCommand start_command("start", run_start, "start FILE VDD ENABLE_TIME");

}  // namespace
}  // namespace hammock
