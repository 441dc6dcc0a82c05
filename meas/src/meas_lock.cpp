// ----------------------------------------------------------------------------
// meas_lock.cpp : lock judgement of the closed-loop run
// ----------------------------------------------------------------------------
#include "meas_lock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include "command.hpp"
#include "meas_osc.hpp"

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
        period.vctrl_mean = mean_between(t, vctrl, edges[i], edges[i + 1]);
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

namespace {

// Threshold between judged lengths that misclassifies fewest decisions, as
// DN below it and UP above it
FlipReport split(std::vector<std::pair<double, int>> judged) {
    std::sort(judged.begin(), judged.end());
    FlipReport report;
    for (const auto& entry : judged) (entry.second == 1 ? report.ups : report.downs)++;

    // misses with the threshold below judged[k]: UPs before k, DNs from k on
    size_t best = 0, best_misses = report.downs, up_before = 0, down_after = report.downs;
    for (size_t k = 0; k < judged.size(); ++k) {
        if (judged[k].second == 1) ++up_before;
        else --down_after;
        if (up_before + down_after < best_misses) {
            best_misses = up_before + down_after;
            best = k + 1;
        }
    }
    report.misses = best_misses;
    if (best == 0) report.side = -1;
    else if (best == judged.size()) report.side = 1;
    else report.flip = 0.5 * (judged[best - 1].first + judged[best].first);
    return report;
}

}  // namespace

FlipReport find_flip(const std::vector<Period>& periods, size_t skip) {
    std::vector<std::pair<double, int>> judged;
    for (size_t i = skip + 1; i < periods.size(); ++i) {
        int decision = periods[i].decision;
        if (decision != 1 && decision != -1)
            throw MeasureError("period " + std::to_string(i) + " has no single decision");
        judged.emplace_back(periods[i - 1].length, decision);
    }
    if (judged.size() < 4) throw MeasureError("fewer than four judged periods in the sweep");
    return split(judged);
}

// The LC frequency of a period is the mean over its 32 cycles, so it is set by
// the mean VCTRL over the same period, whatever the pulse's place in it. A
// VCTRL that only ever steps one way leaves gain and drift apart unknown, and
// the spread says so.
GainFit fit_gain(const std::vector<Period>& periods, double lock_period, size_t skip) {
    if (lock_period <= 0.0) throw MeasureError("lock period must be positive");
    std::vector<double> x, y, levels;
    for (size_t k = skip + 1; k < periods.size(); ++k) {
        x.push_back(periods[k].vctrl_mean - periods[k - 1].vctrl_mean);
        y.push_back(lock_period / periods[k].length - lock_period / periods[k - 1].length);
        levels.push_back(periods[k].vctrl_mean);
    }
    if (x.size() < 3) throw MeasureError("fewer than three periods to fit the tuning gain");

    GainFit fit;
    fit.periods = x.size();
    fit.vctrl = mean(levels);
    double x_mean = mean(x), y_mean = mean(y), xx = 0.0, xy = 0.0;
    for (size_t k = 0; k < x.size(); ++k) {
        xx += (x[k] - x_mean) * (x[k] - x_mean);
        xy += (x[k] - x_mean) * (y[k] - y_mean);
    }
    std::vector<double> sizes;
    for (double change : x) sizes.push_back(std::fabs(change));
    std::nth_element(sizes.begin(), sizes.begin() + static_cast<long>(sizes.size() / 2), sizes.end());
    double typical = sizes[sizes.size() / 2];
    fit.spread = typical > 0.0 ? stdev(x) / typical : 0.0;
    if (xx > 0.0) {
        double relative = xy / xx;
        fit.gain = relative * static_cast<double>(32) / lock_period;
        fit.drift = y_mean - relative * x_mean;
    }
    return fit;
}

CorrectionReport check_correction(const std::vector<Period>& periods, double lock_period,
                                  const CorrectionRules& rules) {
    if (lock_period <= 0.0) throw MeasureError("lock period must be positive");
    if (rules.step <= 0.0) throw MeasureError("decision step must be positive");
    if (rules.kvco <= 0.0) throw MeasureError("the oscillator table's gain must be positive");
    CorrectionReport report;

    // Counts of every period from the first judged one
    for (size_t i = rules.skip; i < periods.size(); ++i)
        if (periods[i].lc_cycles != rules.lc_per_period) ++report.bad_counts;

    // The run's own flip is the zero of its error. The settling run's lock
    // period is known only to a few ps against this run's CKR, which is more
    // than one decision step, so it serves as the bound alone. Ramps A and B
    // judge alternate periods and flip about a step apart at ff_cold, so
    // each gets its own flip and the zero lies midway between them.
    std::vector<std::pair<double, int>> ramp_judged[2], pooled;
    int signs[2] = {0, 0};
    for (size_t i = 1; i < periods.size(); ++i) {
        int decision = periods[i].decision;
        if (decision != 1 && decision != -1) continue;
        signs[i % 2] |= decision == 1 ? 1 : 2;
        if (i < rules.skip + 1) continue;
        ramp_judged[i % 2].emplace_back(periods[i - 1].length, decision);
        pooled.emplace_back(periods[i - 1].length, decision);
    }
    auto even = split(ramp_judged[0]), odd = split(ramp_judged[1]);
    bool turned = even.side == 0 && odd.side == 0;
    if (turned) {
        report.flip = 0.5 * (even.flip + odd.flip);
        report.ramps_apart = true;
        report.flip_spread = even.flip - odd.flip;
        report.first_ab = (rules.skip + 1) % 2 == 0 ? report.flip_spread : -report.flip_spread;
    } else {
        // A loop that reaches its flip from one side and settles into the
        // period-two alternation leaves one ramp on the decision it came in
        // with. The zero is then the split of both ramps' decisions, and each
        // ramp must have given both decisions somewhere in the run, which a
        // stuck ramp never does.
        auto both = split(pooled);
        turned = both.side == 0 && signs[0] == 3 && signs[1] == 3;
        if (turned) report.flip = both.flip;
    }
    double zero = turned ? report.flip : lock_period;

    // Decision i against the error of period i - 1
    int start_sign = 0;
    int first_correction = 0;
    for (size_t i = rules.skip + 1; i < periods.size(); ++i) {
        double length = periods[i - 1].length;
        double error = zero / length - 1.0;
        double from_lock = lock_period / length - 1.0;
        int decision = periods[i].decision;
        if (report.judged == 0) {
            report.start_error = error;
            start_sign = error > 0.0 ? 1 : -1;
            first_correction = -start_sign;
        }
        if (std::fabs(from_lock) > std::fabs(report.worst_error)) report.worst_error = from_lock;
        if (std::fabs(from_lock) > rules.bound) ++report.beyond_bound;
        if (report.crossing < 0 && error * start_sign < 0.0) report.crossing = static_cast<long>(report.judged);
        if (report.crossing >= 0 && std::fabs(error) > std::fabs(report.settled_error) * rules.step)
            report.settled_error = error / rules.step;
        ++report.judged;

        if (decision != 1 && decision != -1) {
            ++report.bad_decisions;
            continue;
        }
        if (std::fabs(error) > rules.step) {
            ++report.corrections;
            if (decision != (error > 0.0 ? -1 : 1)) ++report.bad_signs;
        }
        if (report.crossing >= 0 && decision == -first_correction) ++report.reversals;
        if (i + 1 < periods.size() && (periods[i + 1].vctrl - periods[i].vctrl) * decision <= 0.0)
            ++report.bad_steps;
    }

    // Verdict
    auto& reasons = report.reasons;
    if (report.judged < rules.judged_min)
        reasons.push_back(std::to_string(report.judged) + " judged periods, " +
                          std::to_string(rules.judged_min) + " needed");
    if (report.bad_counts) reasons.push_back(std::to_string(report.bad_counts) + " periods without the LC count");
    report.count_ok = reasons.empty();
    size_t count_reasons = reasons.size();

    if (!turned) reasons.push_back("the decisions never turned, or a ramp gave one decision only");
    if (report.judged && std::fabs(report.start_error) <= rules.step)
        reasons.push_back("first judged period within one decision step of lock");
    if (report.beyond_bound) reasons.push_back(std::to_string(report.beyond_bound) + " periods beyond the bound");
    if (report.bad_decisions)
        reasons.push_back(std::to_string(report.bad_decisions) + " periods without exactly one decision");
    if (report.bad_signs) reasons.push_back(std::to_string(report.bad_signs) + " decisions with the error");
    if (report.bad_steps) reasons.push_back(std::to_string(report.bad_steps) + " VCTRL steps against the decision");
    if (report.crossing < 0) reasons.push_back("the error never changed sign");
    else if (report.reversals == 0) reasons.push_back("no decision turned back after the error changed sign");
    report.correction_ok = reasons.size() == count_reasons;
    size_t correction_reasons = reasons.size();

    // Tuning: the LC must follow VCTRL at the table's gain, with little left
    // over, and stay near its flip once it has reached it
    report.fit = fit_gain(periods, lock_period, rules.skip);
    report.gain_ratio = report.fit.gain / rules.kvco;
    report.drift_steps = report.fit.drift / rules.step;
    char text[160];
    if (report.fit.spread < 0.25) {
        std::snprintf(text, sizeof text, "VCTRL changed by the same amount every period (spread %.3g), so the gain "
                      "cannot be told from drift", report.fit.spread);
        reasons.push_back(text);
    } else {
        if (std::fabs(report.gain_ratio - 1.0) > rules.gain_tolerance) {
            std::snprintf(text, sizeof text, "the LC follows VCTRL at %.3g of the table's %.4g MHz/V",
                          report.gain_ratio, rules.kvco * 1e-6);
            reasons.push_back(text);
        }
        if (std::fabs(report.drift_steps) > rules.drift_max) {
            std::snprintf(text, sizeof text, "the LC drifts %.3g decision steps a period", report.drift_steps);
            reasons.push_back(text);
        }
    }
    if (report.crossing >= 0 && std::fabs(report.settled_error) > rules.settled_steps) {
        std::snprintf(text, sizeof text, "the error reached %.3g decision steps after the crossing",
                      report.settled_error);
        reasons.push_back(text);
    }
    report.tuning_ok = reasons.size() == correction_reasons;
    return report;
}

PresetReport divider_preset(const std::vector<double>& t, const std::vector<double>& ckr,
                            const std::vector<double>& node, double level, const PresetRules& rules) {
    if (t.size() != node.size() || t.size() != ckr.size() || t.size() < 2)
        throw MeasureError("preset: columns of unequal length");
    auto edges = crossings(t, ckr, level, Edge::rise, 0.1 * level);
    size_t needed = rules.later + rules.span + 2 * rules.end + 1;
    if (edges.size() < needed)
        throw MeasureError("preset: " + std::to_string(edges.size()) + " CKR edges, " + std::to_string(needed) +
                           " needed");
    if (rules.early + rules.span > rules.later) throw MeasureError("preset: early and later windows overlap");

    PresetReport report;
    report.start = node.front();
    size_t last = edges.size() - 1;
    report.level = mean_between(t, node, edges[last - rules.end], edges[last]);
    double before = mean_between(t, node, edges[last - 2 * rules.end], edges[last - rules.end]);
    double early_begin = edges[rules.early], early_end = edges[rules.early + rules.span];
    double later_begin = edges[rules.later], later_end = edges[rules.later + rules.span];
    report.early = mean_between(t, node, early_begin, early_end) - report.level;
    report.later = mean_between(t, node, later_begin, later_end) - report.level;

    // One pole: the offset keeps its sign and shrinks
    if (std::fabs(report.level - before) > 0.01 * std::fabs(report.early))
        throw MeasureError("preset: the node still moves at the end of the run (" +
                           std::to_string((report.level - before) * 1e6) + " uV over its last windows)");
    double ratio = report.later / report.early;
    if (!(ratio > 0.0 && ratio < 1.0))
        throw MeasureError("preset: the node does not settle as one pole (offsets " +
                           std::to_string(report.early * 1e3) + " and " + std::to_string(report.later * 1e3) +
                           " mV)");
    double early_time = 0.5 * (early_begin + early_end) - t.front();
    double later_time = 0.5 * (later_begin + later_end) - t.front();
    report.tau = (later_time - early_time) / -std::log(ratio);

    // The window mean of an exponential exceeds its centre value by sinh(x) / x
    double x = 0.5 * (early_end - early_begin) / report.tau;
    double offset = report.early * std::exp(early_time / report.tau) * x / std::sinh(x);
    report.preset = report.start - offset;
    return report;
}

namespace {

// hmeas correction FILE VDD LOCK_PERIOD STEP SKIP OSC_TABLE BAND: the
// table's gain is read at the mean VCTRL of the fitted periods
void run_correction(const Arguments& args, std::ostream& out) {
    if (args.size() != 7)
        throw MeasureError("usage: hmeas correction FILE VDD LOCK_PERIOD STEP SKIP OSC_TABLE BAND");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    double lock_period = to_number(args[2]);
    CorrectionRules rules;
    rules.step = to_number(args[3]);
    rules.skip = to_count(args[4]);
    auto bands = band_table(read_table(args[5]));
    double band = to_number(args[6]);
    if (band != std::floor(band)) throw MeasureError("band must be whole");
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), &table.column("v(oscp)"),
                                     level);
    auto fit = fit_gain(periods, lock_period, rules.skip);
    rules.kvco = local_gain(bands, static_cast<int>(band), fit.vctrl);
    auto report = check_correction(periods, lock_period, rules);
    print_figure(out, "loop.transistor_count_ok", report.count_ok ? 1 : 0);
    print_figure(out, "loop.transistor_correction_ok", report.correction_ok ? 1 : 0);
    print_figure(out, "loop.transistor_tuning_ok", report.tuning_ok ? 1 : 0);
    print_figure(out, "loop.transistor_kvco_mhz_per_v", rules.kvco * 1e-6);
    print_figure(out, "loop.transistor_fit_mhz_per_v", report.fit.gain * 1e-6);
    print_figure(out, "loop.transistor_gain_ratio", report.gain_ratio);
    print_figure(out, "loop.transistor_drift_steps", report.drift_steps);
    print_figure(out, "loop.transistor_fit_spread", report.fit.spread);
    print_figure(out, "loop.transistor_fit_vctrl_v", report.fit.vctrl);
    print_figure(out, "loop.transistor_periods", static_cast<double>(report.judged));
    print_figure(out, "loop.transistor_start_error_pct", report.start_error * 100.0);
    if (report.flip > 0.0) {
        print_figure(out, "loop.transistor_flip_ns", report.flip * 1e9);
        print_figure(out, "loop.transistor_flip_offset_pct", (to_number(args[2]) / report.flip - 1.0) * 100.0);
    }
    if (report.ramps_apart) {
        print_figure(out, "loop.transistor_flip_spread_ps", report.flip_spread * 1e12);
        print_figure(out, "loop.transistor_ab_ps", report.first_ab * 1e12);
    }
    print_figure(out, "loop.transistor_worst_error_pct", report.worst_error * 100.0);
    print_figure(out, "loop.transistor_crossing_period", static_cast<double>(report.crossing));
    print_figure(out, "loop.transistor_corrections", static_cast<double>(report.corrections));
    print_figure(out, "loop.transistor_reversals", static_cast<double>(report.reversals));
    print_figure(out, "loop.transistor_settled_error_steps", report.settled_error);
    for (const auto& reason : report.reasons) std::cerr << "transistor run: " << reason << "\n";
}

// hmeas flip FILE VDD SKIP: the reference period at which decisions turn
void run_flip(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas flip FILE VDD SKIP");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    size_t skip = to_count(args[2]);
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), nullptr, level);
    auto report = find_flip(periods, skip);
    print_figure(out, "loop.flip_ups", static_cast<double>(report.ups));
    print_figure(out, "loop.flip_downs", static_cast<double>(report.downs));
    print_figure(out, "loop.flip_misses", static_cast<double>(report.misses));
    print_figure(out, "loop.flip_side", report.side);
    if (report.side == 0) print_figure(out, "loop.flip_ns", report.flip * 1e9);
}

RegisterCommand flip_command("flip", run_flip, "flip FILE VDD SKIP");
RegisterCommand correction_command("correction", run_correction,
                                   "correction FILE VDD LOCK_PERIOD STEP SKIP OSC_TABLE BAND");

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

// hmeas preset FILE VDD COLUMN: start level of a slow node, from a run that
// started at its operating point
void run_preset(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas preset FILE VDD COLUMN");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    auto report = divider_preset(table.time(), table.column("v(ckr)"), table.column(args[2]), level, PresetRules{});
    print_figure(out, "loop.preset_start_v", report.start);
    print_figure(out, "loop.preset_level_v", report.level);
    print_figure(out, "loop.preset_early_mv", report.early * 1e3);
    print_figure(out, "loop.preset_later_mv", report.later * 1e3);
    print_figure(out, "loop.preset_tau_ns", report.tau * 1e9);
    print_figure(out, "loop.preset_v", report.preset);
}

RegisterCommand preset_command("preset", run_preset, "preset FILE VDD COLUMN");

}  // namespace
}  // namespace hammock
