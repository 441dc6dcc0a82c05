// ----------------------------------------------------------------------------
// meas_pump.cpp : pump charge, filter ripple and bias start
// ----------------------------------------------------------------------------
#include "meas_pump.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>

#include "command.hpp"

namespace hammock {

namespace {

struct Pulse {
    double rise;
    double fall;
};

std::vector<Pulse> pulses(const std::vector<double>& t, const std::vector<double>& v, double level) {
    auto rises = crossings(t, v, level, Edge::rise, 0.1 * level);
    auto falls = crossings(t, v, level, Edge::fall, 0.1 * level);
    std::vector<Pulse> found;
    for (double rise : rises) {
        auto next = std::upper_bound(falls.begin(), falls.end(), rise);
        if (next != falls.end()) found.push_back({rise, *next});
    }
    return found;
}

void require_same_length(const std::vector<double>& t, const std::vector<double>& v,
                         const char* what) {
    if (t.size() != v.size() || t.size() < 2)
        throw MeasureError(std::string(what) + " trace does not match the time axis");
}

}  // namespace

std::vector<Decision> find_decisions(const std::vector<double>& t, const std::vector<double>& up,
                                     const std::vector<double>& dn, double level, double guard) {
    require_same_length(t, up, "UP");
    require_same_length(t, dn, "DN");
    if (!(level > 0.0) || !(guard > 0.0)) throw MeasureError("level and guard must be positive");

    auto ups = pulses(t, up, level);
    auto dns = pulses(t, dn, level);
    if (ups.empty()) throw MeasureError("UP never pulses");
    if (dns.empty()) throw MeasureError("DN never pulses");

    std::vector<Decision> decisions;
    for (const auto& pulse : ups) {
        Decision decision;
        decision.up = true;
        decision.start = pulse.rise;
        decision.end = pulse.fall;
        decisions.push_back(decision);
    }
    for (const auto& pulse : dns) {
        Decision decision;
        decision.start = pulse.rise;
        decision.end = pulse.fall;
        decisions.push_back(decision);
    }
    std::sort(decisions.begin(), decisions.end(),
              [](const Decision& a, const Decision& b) { return a.start < b.start; });

    for (size_t i = 0; i < decisions.size(); ++i) {
        auto& decision = decisions[i];
        bool last = i + 1 == decisions.size();
        if (!last && decisions[i + 1].start < decision.end)
            throw MeasureError("UP and DN overlap at " + std::to_string(decision.end) + " s");
        decision.window = last ? t.back() : decisions[i + 1].start - guard;
        if (decision.start - guard < t.front())
            throw MeasureError("first pulse starts within the guard of the trace start");
        if (decision.window - decision.end < guard)
            throw MeasureError("decision at " + std::to_string(decision.start) +
                               " s has no settled staircase after its pulse");
    }
    return decisions;
}

double integral_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                        double end) {
    require_same_length(t, v, "integrated");
    if (!(end > begin)) throw MeasureError("empty integration window");
    if (begin < t.front() || end > t.back()) throw MeasureError("integration window outside the trace");
    double area = 0.0;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], begin), b = std::min(t[i], end);
        if (b <= a) continue;
        area += 0.5 * (sample(t, v, a) + sample(t, v, b)) * (b - a);
    }
    return area;
}

double slope_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                     double end) {
    require_same_length(t, v, "fitted");
    if (begin < t.front() || end > t.back() || !(end > begin))
        throw MeasureError("fit window outside the trace");
    double n = 0.0, sum_t = 0.0, sum_v = 0.0, sum_tt = 0.0, sum_tv = 0.0;
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] < begin || t[i] > end) continue;
        double x = t[i] - begin;
        n += 1.0;
        sum_t += x;
        sum_v += v[i];
        sum_tt += x * x;
        sum_tv += x * v[i];
    }
    if (n < 3.0) throw MeasureError("fewer than three samples in the fit window");
    double spread = n * sum_tt - sum_t * sum_t;
    if (!(spread > 0.0)) throw MeasureError("fit window has no time spread");
    return (n * sum_tv - sum_t * sum_v) / spread;
}

void measure_decisions(std::vector<Decision>& decisions, const std::vector<double>& t,
                       const std::vector<double>& vctrl, const std::vector<double>& current,
                       double guard) {
    require_same_length(t, vctrl, "VCTRL");
    require_same_length(t, current, "current");
    for (auto& decision : decisions) {
        double begin = decision.start - guard;
        decision.before = sample(t, vctrl, begin);
        decision.after = sample(t, vctrl, decision.window);
        double high = std::max(decision.before, decision.after);
        double low = std::min(decision.before, decision.after);
        for (size_t i = 0; i < t.size(); ++i) {
            if (t[i] < begin || t[i] > decision.window) continue;
            high = std::max(high, vctrl[i]);
            low = std::min(low, vctrl[i]);
        }
        decision.spike = decision.up ? high - decision.after : decision.after - low;
        decision.charge = integral_between(t, current, begin, decision.window);
    }
}

PumpRun summarize(const std::vector<Decision>& decisions, bool warmup) {
    std::vector<double> up, dn, steps, charges, spikes, swings;
    bool seen_up = !warmup, seen_dn = !warmup;
    for (const auto& decision : decisions) {
        bool& seen = decision.up ? seen_up : seen_dn;
        if (!seen) {
            seen = true;
            continue;
        }
        (decision.up ? up : dn).push_back(decision.up ? decision.current() : -decision.current());
        steps.push_back(std::fabs(decision.step()));
        charges.push_back(std::fabs(decision.charge));
        spikes.push_back(decision.spike);
        swings.push_back(decision.spike + std::fabs(decision.step()));
    }
    if (up.empty() || dn.empty()) throw MeasureError("a run needs both UP and DN decisions");
    PumpRun run;
    run.up_current = mean(up);
    run.dn_current = mean(dn);
    if (!(run.up_current > 0.0) || !(run.dn_current > 0.0))
        throw MeasureError("pump charge has the wrong sign or is missing");
    run.worst_spike = maximum(spikes);
    run.worst_swing = maximum(swings);
    run.mean_step = mean(steps);
    run.mean_charge = mean(charges);
    run.spread = std::max((maximum(up) - minimum(up)) / run.up_current,
                          (maximum(dn) - minimum(dn)) / run.dn_current);
    return run;
}

double worst_magnitude(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("worst of no values");
    double worst = values.front();
    for (double value : values)
        if (std::fabs(value) > std::fabs(worst)) worst = value;
    return worst;
}

double start_time(const std::vector<double>& t, const std::vector<double>& enable,
                  const std::vector<double>& node, double level, double tolerance, double started) {
    require_same_length(t, enable, "enable");
    require_same_length(t, node, "bias");
    auto edges = crossings(t, enable, level, Edge::rise);
    if (edges.empty()) throw MeasureError("enable never rises");
    double enabled = edges.front();

    double final_value = node.back();
    if (final_value < started)
        throw MeasureError("bias never started: final " + std::to_string(final_value) + " V");
    double band = tolerance * std::fabs(final_value);

    double settled = enabled;
    for (size_t i = 0; i + 1 < t.size(); ++i) {
        if (t[i + 1] <= enabled) continue;
        double offset = node[i] - final_value;
        if (std::fabs(offset) <= band) continue;
        double next = node[i + 1] - final_value;
        double edge = offset > 0.0 ? band : -band;
        double fraction = std::fabs(next) <= band ? (offset - edge) / (offset - next) : 1.0;
        settled = std::max(enabled, t[i] + fraction * (t[i + 1] - t[i]));
    }
    if (settled > enabled + 0.8 * (t.back() - enabled))
        throw MeasureError("bias still moving in the last fifth of the trace");
    return settled - enabled;
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

namespace {

const double guard_time = 1e-9;
const double nominal_vctrl = 0.9;
const double low_vctrl = 0.3;
const double high_vctrl = 1.5;

struct RunResult {
    PumpRun run;
    double preset = 0.0;
    bool high = false;
    double power = 0.0;
};

RunResult pump_file(const std::string& path, double level) {
    auto table = read_table(path);
    const auto& t = table.time();
    auto decisions = find_decisions(t, table.column("v(up)"), table.column("v(dn)"), level, guard_time);
    measure_decisions(decisions, t, table.column("v(vctrl)"), table.column("i(vsense)"), guard_time);

    RunResult result;
    result.run = summarize(decisions, true);
    result.preset = decisions.front().before;
    result.high = mean(table.column("v(hi)")) > level;

    const auto& supply = table.column("v(ana)");
    const auto& drawn = table.column("i(vana)");
    std::vector<double> power(t.size());
    for (size_t i = 0; i < t.size(); ++i) power[i] = -supply[i] * drawn[i];
    double begin = decisions.front().start - guard_time;
    result.power = integral_between(t, power, begin, t.back()) / (t.back() - begin);
    return result;
}

// The run with HI as given whose preset lies nearest vctrl, within 0.1 V
const RunResult& nearest(const std::vector<RunResult>& results, bool high, double vctrl) {
    const RunResult* best = nullptr;
    for (const auto& result : results) {
        if (result.high != high) continue;
        if (!best || std::fabs(result.preset - vctrl) < std::fabs(best->preset - vctrl)) best = &result;
    }
    if (!best || std::fabs(best->preset - vctrl) > 0.1)
        throw MeasureError("no run with HI " + std::string(high ? "high" : "low") + " near " +
                           std::to_string(vctrl) + " V");
    return *best;
}

void run_pump(const Arguments& args, std::ostream& out) {
    if (args.size() < 3) throw MeasureError("usage: pump LEVEL CAP FILE...");
    double level = to_number(args[0]);
    double capacitance = to_number(args[1]);
    if (!(capacitance > 0.0)) throw MeasureError("filter capacitance must be positive");

    std::vector<RunResult> results;
    for (size_t i = 2; i < args.size(); ++i) {
        results.push_back(pump_file(args[i], level));
        const auto& result = results.back();
        std::cerr << args[i] << ": vctrl " << result.preset << " V, HI " << result.high << ", up "
                  << result.run.up_current * 1e6 << " uA, dn " << result.run.dn_current * 1e6
                  << " uA, spike " << result.run.worst_spike * 1e3 << " mV, step "
                  << result.run.mean_step * 1e6 << " uV\n";
    }

    double spike = 0.0, spike_high = 0.0, swing = 0.0;
    std::vector<double> mismatches;
    for (const auto& result : results) {
        if (result.high) {
            spike_high = std::max(spike_high, result.run.worst_spike);
        } else {
            spike = std::max(spike, result.run.worst_spike);
            swing = std::max(swing, result.run.worst_swing);
        }
        mismatches.push_back(result.run.mismatch());
    }

    const auto& low = nearest(results, false, nominal_vctrl);
    const auto& high = nearest(results, true, nominal_vctrl);
    const auto& bottom = nearest(results, false, low_vctrl);
    const auto& top = nearest(results, false, high_vctrl);

    print_figure(out, "vctrl_mv", spike * 1e3);
    print_figure(out, "vctrl_hi_mv", spike_high * 1e3);
    print_figure(out, "swing_mv", swing * 1e3);
    print_figure(out, "step_uv_per_decision", low.run.mean_step * 1e6);
    print_figure(out, "step_expected_uv", low.run.mean_charge / capacitance * 1e6);
    print_figure(out, "icp_up_ua", low.run.up_current * 1e6);
    print_figure(out, "icp_dn_ua", low.run.dn_current * 1e6);
    print_figure(out, "icp_hi_up_ua", high.run.up_current * 1e6);
    print_figure(out, "icp_hi_dn_ua", high.run.dn_current * 1e6);
    // Each side on its own, so a step on one side cannot hide behind the other
    print_figure(out, "icp_hi_up_ratio", high.run.up_current / low.run.up_current);
    print_figure(out, "icp_hi_dn_ratio", high.run.dn_current / low.run.dn_current);
    print_figure(out, "icp_up_low_ua", bottom.run.up_current * 1e6);
    print_figure(out, "icp_dn_low_ua", bottom.run.dn_current * 1e6);
    print_figure(out, "icp_up_high_ua", top.run.up_current * 1e6);
    print_figure(out, "icp_dn_high_ua", top.run.dn_current * 1e6);
    print_figure(out, "mismatch_pct", std::fabs(worst_magnitude(mismatches)) * 100.0);
    print_figure(out, "pattern_pct", low.run.spread * 100.0);
    print_figure(out, "power_mw", low.power * 1e3);
    print_figure(out, "power_hi_mw", high.power * 1e3);
}

void run_hold(const Arguments& args, std::ostream& out) {
    if (args.size() != 4) throw MeasureError("usage: pump_hold FILE CAP BEGIN END");
    auto table = read_table(args[0]);
    double capacitance = to_number(args[1]);
    if (!(capacitance > 0.0)) throw MeasureError("filter capacitance must be positive");
    double leak = capacitance * slope_between(table.time(), table.column("v(vctrl)"), to_number(args[2]),
                                              to_number(args[3]));
    std::cerr << args[0] << ": " << leak * 1e9 << " nA into VCTRL\n";
    print_figure(out, "leak_na", std::fabs(leak) * 1e9);
}

void run_preset(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) throw MeasureError("usage: pump_preset FILE LEVEL");
    auto table = read_table(args[0]);
    const auto& t = table.time();
    const auto& vctrl = table.column("v(vctrl)");
    double time = start_time(t, table.column("v(pre)"), vctrl, to_number(args[1]), 0.002, 0.5);
    double target = 0.5 * table.column("v(lvdd)").back();
    print_figure(out, "preset_ns", time * 1e9);
    print_figure(out, "preset_error_mv", (vctrl.back() - target) * 1e3);
}

void run_start(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: pump_start FILE LEVEL STARTED");
    auto table = read_table(args[0]);
    const auto& t = table.time();
    const auto& enable = table.column("v(en)");
    double level = to_number(args[1]);
    double time = start_time(t, enable, table.column("v(vbn)"), level, 0.01, to_number(args[2]));

    // Supply current while disabled, up to 1 ns before the enable edge
    double enabled = crossings(t, enable, level, Edge::rise).front();
    double off_end = enabled - 1e-9;
    if (!(off_end > t.front())) throw MeasureError("no disabled time before the enable edge");
    double off = -integral_between(t, table.column("i(vana)"), t.front(), off_end) / (off_end - t.front());

    print_figure(out, "bias_start_us", time * 1e6);
    print_figure(out, "bias_off_na", off * 1e9);
}

RegisterCommand pump_command("pump", run_pump, "pump LEVEL CAP FILE...");
RegisterCommand hold_command("pump_hold", run_hold, "pump_hold FILE CAP BEGIN END");
RegisterCommand preset_command("pump_preset", run_preset, "pump_preset FILE LEVEL");
RegisterCommand start_command("pump_start", run_start, "pump_start FILE LEVEL STARTED");

}  // namespace
}  // namespace hammock
