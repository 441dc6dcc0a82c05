// ----------------------------------------------------------------------------
// meas_gating.cpp : margin of the ramp's gated cut-off clock
// ----------------------------------------------------------------------------
#include "meas_gating.hpp"

#include <algorithm>
#include <limits>

#include "command.hpp"

namespace hammock {

namespace {

struct Moves {
    std::vector<double> leave;
    std::vector<double> arrive;
};

std::vector<double> merged(std::vector<double> first, const std::vector<double>& second) {
    first.insert(first.end(), second.begin(), second.end());
    std::sort(first.begin(), first.end());
    return first;
}

Moves phase_moves(const std::vector<double>& t, const std::vector<double>& v, double vdd) {
    double low = 0.1 * vdd, high = 0.9 * vdd, hysteresis = 0.05 * vdd;
    Moves moves;
    moves.leave = merged(crossings(t, v, low, Edge::rise, hysteresis), crossings(t, v, high, Edge::fall, hysteresis));
    moves.arrive = merged(crossings(t, v, high, Edge::rise, hysteresis), crossings(t, v, low, Edge::fall, hysteresis));
    return moves;
}

// Last edge before x, or fallback
double before(const std::vector<double>& edges, double x, double fallback) {
    auto next = std::lower_bound(edges.begin(), edges.end(), x);
    return next == edges.begin() ? fallback : *(next - 1);
}

// First edge after x, or fallback
double after(const std::vector<double>& edges, double x, double fallback) {
    auto next = std::upper_bound(edges.begin(), edges.end(), x);
    return next == edges.end() ? fallback : *next;
}

}  // namespace

GatingMargin gating_margin(const std::vector<double>& t, const std::vector<double>& clock,
                           const std::vector<std::vector<double>>& phases, double vdd, double begin, double end) {
    check_window(t, begin, end);
    if (phases.empty()) throw MeasureError("no phase to check");

    double level = vdd / 2.0, hysteresis = 0.2 * level;
    auto clock_falls = crossings(t, clock, level, Edge::fall, hysteresis);
    auto clock_rises = crossings(t, clock, level, Edge::rise, hysteresis);
    auto falls = inside(clock_falls, begin, end);
    auto rises = inside(clock_rises, begin, end);
    if (falls.size() < 2 || rises.size() < 2) throw MeasureError("clock has fewer than two falls and rises in the window");
    std::vector<Moves> moves;
    std::vector<double> leaves;
    for (const auto& v : phases) {
        moves.push_back(phase_moves(t, v, vdd));
        leaves = merged(leaves, moves.back().leave);
    }

    GatingMargin margin;
    margin.fall = std::numeric_limits<double>::infinity();
    margin.rise = std::numeric_limits<double>::infinity();
    for (double fall : falls) {
        double opened = before(clock_rises, fall, t.front());
        double closes = after(clock_rises, fall, t.back());
        auto first = std::upper_bound(leaves.begin(), leaves.end(), opened);
        if (first == leaves.end() || *first >= closes)
            throw MeasureError("no phase moves around the clock fall at " + std::to_string(fall * 1e9) + " ns");
        margin.fall = std::min(margin.fall, *first - fall);
        ++margin.falls;
    }

    // Each phase that left its rail since the last fall must arrive before the
    // rise; one still moving at the end of the trace arrives there
    for (double rise : rises) {
        double from = before(clock_falls, rise, t.front());
        bool moved = false;
        for (const auto& phase : moves) {
            double left = before(phase.leave, rise, from);
            if (left <= from) continue;
            double arrived = after(phase.arrive, left, t.back());
            margin.rise = std::min(margin.rise, rise - arrived);
            moved = true;
        }
        if (moved) ++margin.rises;
    }
    if (margin.rises == 0) throw MeasureError("no phase moves before any clock rise");
    return margin;
}

namespace {

// hmeas ramp-gating FILE CLOCK VDD BEGIN END PHASE ...: margins in ps
void run_gating(const Arguments& args, std::ostream& out) {
    if (args.size() < 6) throw MeasureError("usage: hmeas ramp-gating FILE CLOCK VDD BEGIN END PHASE ...");
    auto table = read_table(args[0]);
    double vdd = to_number(args[2]);
    if (!(vdd > 0.0)) throw MeasureError("VDD must be positive");
    std::vector<std::vector<double>> phases;
    for (size_t i = 5; i < args.size(); ++i) phases.push_back(table.column(args[i]));
    auto margin = gating_margin(table.time(), table.column(args[1]), phases, vdd, to_number(args[3]),
                                to_number(args[4]));
    print_figure(out, "ckc_margin_ps", std::min(margin.fall, margin.rise) * 1e12);
    print_figure(out, "ckc_fall_margin_ps", margin.fall * 1e12);
    print_figure(out, "ckc_rise_margin_ps", margin.rise * 1e12);
    print_figure(out, "ckc_falls", static_cast<double>(margin.falls));
}

RegisterCommand gating_command("ramp-gating", run_gating, "ramp-gating FILE CLOCK VDD BEGIN END PHASE ...");

}  // namespace
}  // namespace hammock
