// ----------------------------------------------------------------------------
// meas_powerup.cpp : output level from a supply ramp through reset
// ----------------------------------------------------------------------------
#include "meas_powerup.hpp"

#include <string>

#include "command.hpp"
#include "wave.hpp"

namespace hammock {

PowerUpReport power_up(const std::vector<double>& t, const std::vector<double>& vdd, const std::vector<double>& out,
                       const std::vector<double>& gated, const std::vector<double>& lc_clock, double vdd_final,
                       double release, double floor) {
    if (!(vdd_final > floor)) throw MeasureError("final VDD must lie above the floor");
    if (t.size() < 2) throw MeasureError("trace too short");
    if (!(release > t.front() && release < t.back())) throw MeasureError("release outside the trace");

    PowerUpReport report;
    bool supplied = false, judged = false;
    for (size_t i = 0; i < t.size(); ++i) {
        if (vdd[i] >= floor) {
            double level = out[i] / vdd[i];
            if (!judged || level > report.out_high) {
                report.out_high = level;
                report.out_high_time = t[i];
            }
            judged = true;
        }
        if (!supplied && vdd[i] >= 0.95 * vdd_final) {
            supplied = true;
            report.supply_time = t[i];
        }
        if (supplied && i + 1 < t.size()) {
            double middle = 0.25 * (vdd[i] + vdd[i + 1]);
            if (0.5 * (gated[i] + gated[i + 1]) < middle) report.gated_low += t[i + 1] - t[i];
        }
    }
    if (!judged) throw MeasureError("supply never reaches the floor of " + std::to_string(floor) + " V");
    if (!supplied) throw MeasureError("supply never reaches 95% of " + std::to_string(vdd_final) + " V");
    if (report.supply_time > release) throw MeasureError("supply reaches its value after the release");

    double level = vdd_final / 2.0;
    auto edges = crossings(t, lc_clock, level, Edge::rise, 0.2 * level);
    report.lc_cycles = count_between(edges, release, t.back() + 1.0);
    return report;
}

namespace {

// hmeas powerup FILE VDD RELEASE
void run_powerup(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas powerup FILE VDD RELEASE");
    auto table = read_table(args[0]);
    auto report = power_up(table.time(), table.column("v(vdd)"), table.column("v(clk_out)"),
                           table.column("v(gated)"), table.column("v(xcore.oscn)"), to_number(args[1]),
                           to_number(args[2]));
    print_figure(out, "powerup.out_high_pct", 100.0 * report.out_high);
    print_figure(out, "powerup.out_high_ns", report.out_high_time * 1e9);
    print_figure(out, "powerup.gated_low_ns", report.gated_low * 1e9);
    print_figure(out, "powerup.lc_frames", static_cast<double>(report.lc_cycles / 32));
}

RegisterCommand powerup_command("powerup", run_powerup, "powerup FILE VDD RELEASE");

}  // namespace
}  // namespace hammock
