// ----------------------------------------------------------------------------
// meas_lock.cpp : lock judgement of the closed-loop run
// ----------------------------------------------------------------------------
#include "meas_lock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include "command.hpp"

namespace hammock {

std::vector<Period> reference_periods(const std::vector<double>& t, const std::vector<double>& ckr,
                                      const std::vector<double>& up, const std::vector<double>& dn,
                                      const std::vector<double>& vctrl, const std::vector<double>* lc,
                                      double level) {
    double hysteresis = 0.1 * level;
    auto edges = crossings(t, ckr, level, Edge::rise, hysteresis);
    auto up_edges = crossings(t, up, level, Edge::rise, hysteresis);
    auto dn_edges = crossings(t, dn, level, Edge::rise, hysteresis);
    std::vector<double> lc_edges;
    if (lc) lc_edges = crossings(t, *lc, level, Edge::rise, hysteresis);

    std::vector<Period> periods;
    for (size_t i = 0; i + 1 < edges.size(); ++i) {
        Period period;
        period.start = edges[i];
        period.length = edges[i + 1] - edges[i];
        // A decision pulse starts just after the edge that judged it; the window
        // opens a quarter period early so a pulse starting with the edge counts.
        double early = 0.25 * period.length;
        size_t ups = count_between(up_edges, edges[i] - early, edges[i + 1] - early);
        size_t downs = count_between(dn_edges, edges[i] - early, edges[i + 1] - early);
        if (ups && downs) period.decision = 2;
        else if (ups) period.decision = 1;
        else if (downs) period.decision = -1;
        period.vctrl = sample(t, vctrl, edges[i]);
        if (lc) period.lc_cycles = static_cast<long>(count_between(lc_edges, edges[i], edges[i + 1]));
        periods.push_back(period);
    }
    return periods;
}

LockReport judge_lock(const std::vector<Period>& periods, const LockRules& rules) {
    LockReport report;
    if (periods.size() < rules.window + 2)
        throw MeasureError("run too short: " + std::to_string(periods.size()) + " reference periods, " +
                           std::to_string(rules.window + 2) + " needed");

    // Last window
    auto first = periods.end() - static_cast<long>(rules.window);
    std::vector<double> levels, steps, lengths;
    for (auto period = first; period != periods.end(); ++period) {
        if (period->decision == 1) ++report.ups;
        else if (period->decision == -1) ++report.downs;
        else if (period->decision == 2) ++report.doubles;
        else ++report.missing;
        levels.push_back(period->vctrl);
        lengths.push_back(period->length);
        steps.push_back(std::fabs(period->vctrl - (period - 1)->vctrl));
        if (period->lc_cycles >= 0) {
            report.count_checked = true;
            if (period->lc_cycles != rules.lc_per_period) ++report.bad_counts;
        }
    }
    report.vctrl_low = minimum(levels);
    report.vctrl_high = maximum(levels);

    // Drift: the two halves' means, against the median step of a decision
    size_t half = levels.size() / 2;
    std::vector<double> early(levels.begin(), levels.begin() + static_cast<long>(half));
    std::vector<double> late(levels.begin() + static_cast<long>(half), levels.end());
    report.drift_v = mean(late) - mean(early);
    std::nth_element(steps.begin(), steps.begin() + static_cast<long>(steps.size() / 2), steps.end());
    report.step_v = steps[steps.size() / 2];
    report.frequency = static_cast<double>(rules.lc_per_period) / mean(lengths);
    report.vctrl_mean = mean(levels);
    report.lock_period = mean(lengths);

    // Settling: the last period outside the band around the locked frequency
    double locked_length = mean(lengths);
    report.first_error = locked_length / periods.front().length - 1.0;
    size_t last_outside = 0;
    bool any_outside = false;
    for (size_t i = 0; i < periods.size(); ++i)
        if (std::fabs(locked_length / periods[i].length - 1.0) > rules.settle_band) {
            last_outside = i;
            any_outside = true;
        }
    size_t settled = any_outside ? last_outside + 1 : 0;
    report.settle_time = (settled < periods.size() ? periods[settled].start : periods.back().start) -
                         periods.front().start;

    // Verdict
    if (report.ups < rules.ups_min || report.ups > rules.ups_max)
        report.reasons.push_back("unbalanced window: " + std::to_string(report.ups) + " ups of " +
                                 std::to_string(rules.window));
    if (report.missing || report.doubles)
        report.reasons.push_back("periods without exactly one decision: " +
                                 std::to_string(report.missing + report.doubles));
    if (report.vctrl_low < rules.vctrl_min || report.vctrl_high > rules.vctrl_max)
        report.reasons.push_back("vctrl outside its range");
    double allowed = rules.drift_steps * std::max(report.step_v, 1e-4);
    if (std::fabs(report.drift_v) > allowed) report.reasons.push_back("vctrl drifts beyond the dither");
    if (report.bad_counts) report.reasons.push_back("periods without the right LC count");
    if (settled + rules.window > periods.size()) report.reasons.push_back("not settled before the window");
    report.locked = report.reasons.empty();
    return report;
}

double flip_period(const std::vector<Period>& periods, size_t skip) {
    std::vector<std::pair<double, int>> judged;
    for (size_t i = skip + 1; i < periods.size(); ++i) {
        int decision = periods[i].decision;
        if (decision != 1 && decision != -1) throw MeasureError("a period without exactly one decision");
        judged.emplace_back(periods[i - 1].length, decision);
    }
    std::sort(judged.begin(), judged.end());
    size_t ups = 0, downs = 0;
    for (const auto& [length, decision] : judged) (decision == 1 ? ups : downs)++;
    if (ups == 0 || downs == 0) throw MeasureError("the sweep never crossed the flip");

    // errors with the threshold below judged[k]: UPs before k, DNs from k on
    size_t best = 0, best_errors = downs, up_before = 0, down_after = downs;
    for (size_t k = 0; k < judged.size(); ++k) {
        if (judged[k].second == 1) ++up_before;
        else --down_after;
        if (up_before + down_after < best_errors) {
            best_errors = up_before + down_after;
            best = k + 1;
        }
    }
    if (best == 0 || best >= judged.size()) throw MeasureError("the flip lies outside the sweep");
    return 0.5 * (judged[best - 1].first + judged[best].first);
}

std::vector<double> ramp_crossings(const std::vector<double>& releases, const std::vector<double>& passes,
                                   size_t skip) {
    // A ramp released at one edge crosses inside the next period; the last
    // release has no full period after it.
    std::vector<double> times;
    for (size_t k = skip; k + 2 < releases.size(); ++k) {
        auto pass = std::upper_bound(passes.begin(), passes.end(), releases[k] + 0.5 * (releases[k + 1] - releases[k]));
        if (pass == passes.end() || *pass > releases[k + 2])
            throw MeasureError("a ramp released at " + std::to_string(releases[k]) + " s never crossed");
        times.push_back(*pass - releases[k]);
    }
    if (times.size() < 2) throw MeasureError("fewer than two ramp crossings");
    return times;
}

CorrectionReport check_correction(const std::vector<Period>& periods, double lock_period, size_t skip,
                                  long lc_per_period, double dead_band) {
    if (lock_period <= 0.0) throw MeasureError("lock period must be positive");
    CorrectionReport report;
    for (size_t i = skip + 1; i < periods.size(); ++i) {
        ++report.judged;
        const Period& judged = periods[i - 1];
        int decision = periods[i].decision;
        if (periods[i].lc_cycles != lc_per_period) ++report.bad_counts;
        if (decision != 1 && decision != -1) {
            ++report.bad_signs;
            continue;
        }
        double error = lock_period / judged.length - 1.0;
        if (std::fabs(error) > dead_band) {
            ++report.outside;
            if (decision != (error > 0.0 ? -1 : 1)) ++report.bad_signs;
        }
        if (i + 1 < periods.size() && (periods[i + 1].vctrl - periods[i].vctrl) * decision <= 0.0)
            ++report.bad_steps;
    }
    report.count_ok = report.judged >= 10 && report.bad_counts == 0;
    report.sign_ok = report.judged >= 10 && report.bad_signs == 0 && report.bad_steps == 0;
    return report;
}

namespace {

// hmeas correction FILE VDD LOCK_PERIOD SKIP
void run_correction(const Arguments& args, std::ostream& out) {
    if (args.size() != 4) throw MeasureError("usage: hmeas correction FILE VDD LOCK_PERIOD SKIP");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    size_t skip = to_count(args[3]);
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), &table.column("v(oscp)"),
                                     level);
    auto report = check_correction(periods, to_number(args[2]), skip);
    print_figure(out, "loop.transistor_count_ok", report.count_ok ? 1 : 0);
    print_figure(out, "loop.transistor_sign_ok", report.sign_ok ? 1 : 0);
    print_figure(out, "loop.transistor_periods", static_cast<double>(report.judged));
    print_figure(out, "loop.transistor_corrections", static_cast<double>(report.outside));
    if (report.bad_counts || report.bad_signs || report.bad_steps)
        std::cerr << "transistor run: " << report.bad_counts << " wrong counts, " << report.bad_signs
                  << " wrong decisions, " << report.bad_steps << " wrong VCTRL steps\n";
}

// hmeas crossing FILE VDD SKIP: mean time from a ramp's release to its crossing
void run_crossing(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas crossing FILE VDD SKIP");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    size_t skip = to_count(args[2]);
    const auto& t = table.time();
    auto releases = crossings(t, table.column("v(ckr)"), level, Edge::rise, 0.1 * level);
    std::vector<double> difference(t.size());
    const auto& ramp = table.column("v(xcore.ract)");
    const auto& threshold = table.column("v(xcore.vth)");
    for (size_t i = 0; i < t.size(); ++i) difference[i] = ramp[i] - threshold[i];
    auto passes = crossings(t, difference, 0.0, Edge::rise, 0.02);
    auto times = ramp_crossings(releases, passes, skip);
    print_figure(out, "loop.crossing_ns", mean(times) * 1e9);
    print_figure(out, "loop.crossing_spread_ps", (maximum(times) - minimum(times)) * 1e12);
}

// hmeas flip FILE VDD SKIP: the reference period at which decisions turn
void run_flip(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas flip FILE VDD SKIP");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    size_t skip = to_count(args[2]);
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), nullptr, level);
    print_figure(out, "loop.flip_ns", flip_period(periods, skip) * 1e9);
}

RegisterCommand flip_command("flip", run_flip, "flip FILE VDD SKIP");
RegisterCommand crossing_command("crossing", run_crossing, "crossing FILE VDD SKIP");
RegisterCommand correction_command("correction", run_correction, "correction FILE VDD LOCK_PERIOD SKIP");

// hmeas lock FILE VDD [nocount]
void run_lock(const Arguments& args, std::ostream& out) {
    if (args.size() < 2 || args.size() > 3) throw MeasureError("usage: hmeas lock FILE VDD [nocount]");
    bool count = args.size() == 2;
    if (!count && args[2] != "nocount") throw MeasureError("third argument must be 'nocount'");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    const auto& t = table.time();
    const std::vector<double>* lc = count ? &table.column("v(oscp)") : nullptr;
    auto periods = reference_periods(t, table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), lc, level);
    auto report = judge_lock(periods, LockRules{});

    print_figure(out, "loop.locked", report.locked ? 1 : 0);
    print_figure(out, "loop.settle_us", report.settle_time * 1e6);
    print_figure(out, "loop.freq_ghz", report.frequency * 1e-9);
    print_figure(out, "loop.start_error_pct", report.first_error * 100.0);
    print_figure(out, "loop.window_ups", static_cast<double>(report.ups));
    print_figure(out, "loop.vctrl_low_v", report.vctrl_low);
    print_figure(out, "loop.vctrl_high_v", report.vctrl_high);
    print_figure(out, "loop.vctrl_drift_mv", report.drift_v * 1e3);
    print_figure(out, "loop.vctrl_step_mv", report.step_v * 1e3);
    print_figure(out, "loop.vctrl_mean_v", report.vctrl_mean);
    print_figure(out, "loop.lock_period_ns", report.lock_period * 1e9);
    print_figure(out, "loop.periods", static_cast<double>(periods.size()));
    if (report.count_checked) print_figure(out, "loop.bad_counts", static_cast<double>(report.bad_counts));
    for (const auto& reason : report.reasons) std::cerr << "not locked: " << reason << "\n";
}

RegisterCommand lock_command("lock", run_lock, "lock FILE VDD [nocount]");

// hmeas periods FILE VDD: one row a reference period, for the lock plot
void run_periods(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) throw MeasureError("usage: hmeas periods FILE VDD");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), nullptr, level);
    if (periods.empty()) throw MeasureError("no reference period");
    out << "time_us vctrl_v lc_ghz decision\n";
    for (const auto& period : periods) {
        char row[128];
        std::snprintf(row, sizeof row, "%.6f %.6f %.6f %d\n", period.start * 1e6, period.vctrl,
                      32e-9 / period.length, period.decision);
        out << row;
    }
}

RegisterCommand periods_command("periods", run_periods, "periods FILE VDD");

}  // namespace
}  // namespace hammock
