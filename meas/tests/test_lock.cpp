// ----------------------------------------------------------------------------
// test_lock.cpp : lock, flip, correction and model agreement on loop traces
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_agreement.hpp"
#include "../src/meas_lock.hpp"
#include "check.hpp"

using namespace hammock;
using hammock::test::Folder;

namespace {

// ----------------------------------------------------------------------------
// Period lists
// ----------------------------------------------------------------------------

// Periods of 10 ns with a decision pattern and a vctrl that follows the decisions
std::vector<Period> run(size_t count, const std::vector<int>& pattern, double step = 1e-3) {
    std::vector<Period> periods;
    double vctrl = 0.9;
    for (size_t i = 0; i < count; ++i) {
        Period period;
        period.start = i * 10e-9;
        period.length = 10e-9;
        period.decision = pattern[i % pattern.size()];
        period.vctrl = vctrl;
        period.vctrl_mean = vctrl;
        period.lc_cycles = 32;
        vctrl += step * period.decision;
        periods.push_back(period);
    }
    return periods;
}

const double lock_length = 10e-9;
const double decision_step = 1e-4;   // relative frequency change of one decision
const double vctrl_step = 2e-3;

// Bang-bang loop with one period of delay: decision i judges the error of
// period i - 1 and moves VCTRL, and with it the frequency of period i + 1, by
// one step. The error is relative and positive when the LC runs fast. A loop
// made with gain and drift has an LC that moves by gain steps a decision plus
// drift steps a period; lag spreads each decision's move over that many periods.
using Decide = std::function<int(double error)>;

int opposing(double error) { return error > 0.0 ? -1 : 1; }

std::vector<Period> loop(size_t count, double start_steps, const Decide& decide, double gain = 1.0,
                         double drift = 0.0, double lag = 1.0) {
    std::vector<Period> periods;
    double error = start_steps * decision_step, previous = error, vctrl = 0.9, tuned = vctrl, start = 0.0;
    for (size_t i = 0; i < count; ++i) {
        Period period;
        period.start = start;
        period.length = lock_length / (1.0 + error);
        period.decision = decide(i == 0 ? error : previous);
        period.vctrl = vctrl;
        period.vctrl_mean = vctrl;
        period.lc_cycles = 32;
        periods.push_back(period);
        start += period.length;
        previous = error;
        vctrl += vctrl_step * period.decision;
        double move = (vctrl - tuned) / lag;
        tuned += move;
        error += decision_step * (gain * move / vctrl_step + drift);
    }
    return periods;
}

// The oscillator table's gain that makes one VCTRL step one decision step
const double kvco = decision_step / vctrl_step * 32.0 / lock_length;

CorrectionRules rules() {
    CorrectionRules rules;
    rules.step = decision_step;
    rules.kvco = kvco;
    return rules;
}

// ----------------------------------------------------------------------------
// Traces and files
// ----------------------------------------------------------------------------

// CKR with linear 100 ps edges at each period's start and middle, one UP or
// DN pulse a period, 32 LC cycles a period and VCTRL stepping near the
// period's end, where the loop above moves the frequency
std::string wave_text(const std::vector<Period>& periods, double dt, bool with_lc = true) {
    const double rise = 100e-12, lead = 2e-9;
    std::vector<double> starts;
    for (const auto& period : periods) starts.push_back(lead + period.start);
    starts.push_back(starts.back() + periods.back().length);
    double end = starts.back() + lead;

    std::ostringstream text;
    text.precision(12);
    text << "time v(ckr) v(up) v(dn) v(vctrl)" << (with_lc ? " v(oscp)" : "") << "\n";
    size_t k = 0;
    for (long n = 0; n * dt <= end; ++n) {
        double t = n * dt;
        while (k + 1 < starts.size() && t >= starts[k + 1] - rise) ++k;
        size_t index = std::min(k, periods.size() - 1);
        double length = periods[index].length;
        double x = t - starts[k];
        double ckr = x < 0.25 * length ? 0.9 + 1.8 * x / rise : 0.9 - 1.8 * (x - 0.5 * length) / rise;
        ckr = std::clamp(ckr, 0.0, 1.8);
        bool inside = k < periods.size() && x >= 0.0;
        bool pulse = inside && x > 0.05 * length && x < 0.45 * length;
        int decision = inside ? periods[k].decision : 0;
        double vctrl = periods[index].vctrl;
        if (inside && x >= 0.95 * length && k + 1 < periods.size()) vctrl = periods[k + 1].vctrl;
        double lc = inside && std::sin(2 * M_PI * 32 * x / length + M_PI + 0.3) > 0 ? 1.8 : 0.0;
        text << t << " " << ckr << " " << (pulse && decision == 1 ? 1.8 : 0.0) << " "
             << (pulse && decision == -1 ? 1.8 : 0.0) << " " << vctrl;
        if (with_lc) text << " " << lc;
        text << "\n";
    }
    return text.str();
}

// Figures that a command printed, by name
std::map<std::string, double> figures(const std::string& command, const Arguments& args) {
    std::ostringstream out;
    commands().at(command).run(args, out);
    return test::figures(out.str());
}

}  // namespace

// ----------------------------------------------------------------------------
// Lock judgement
// ----------------------------------------------------------------------------

TEST(alternating_decisions_lock) {
    auto report = judge_lock(run(200, {1, -1}), LockRules{});
    CHECK(report.locked);
    CHECK(report.ups == 32);
    CHECK_NEAR(report.frequency, 3.2e9, 1.0);
    CHECK_NEAR(report.settle_time, 0.0, 1e-15);
}

TEST(one_sided_decisions_do_not_lock) {
    CHECK(!judge_lock(run(200, {1}), LockRules{}).locked);
    CHECK(!judge_lock(run(200, {-1}), LockRules{}).locked);
}

TEST(window_balance_is_symmetric) {
    // 3 of 4 up is inside 16..48 of 64; 7 of 8 up is outside, either sign
    CHECK(judge_lock(run(200, {1, 1, 1, -1}, 0.0), LockRules{}).locked);
    CHECK(judge_lock(run(200, {-1, -1, -1, 1}, 0.0), LockRules{}).locked);
    CHECK(!judge_lock(run(200, {1, 1, 1, 1, 1, 1, 1, -1}, 0.0), LockRules{}).locked);
    CHECK(!judge_lock(run(200, {-1, -1, -1, -1, -1, -1, -1, 1}, 0.0), LockRules{}).locked);
}

TEST(drift_and_range_break_lock) {
    auto drifting = run(200, {1, -1});
    for (size_t i = 0; i < drifting.size(); ++i) drifting[i].vctrl += 1e-3 * i;
    CHECK(!judge_lock(drifting, LockRules{}).locked);

    auto high = run(200, {1, -1});
    for (auto& period : high) period.vctrl += 0.65;
    CHECK(!judge_lock(high, LockRules{}).locked);
}

TEST(lock_range_picks_either_order) {
    auto early = run(200, {1, -1});
    early[140].vctrl = 1.2;
    early[190].vctrl = 0.7;
    auto report = judge_lock(early, LockRules{});
    CHECK_NEAR(report.vctrl_high, 1.2, 1e-12);
    CHECK_NEAR(report.vctrl_low, 0.7, 1e-12);

    auto late = run(200, {1, -1});
    late[140].vctrl = 0.7;
    late[190].vctrl = 1.2;
    report = judge_lock(late, LockRules{});
    CHECK_NEAR(report.vctrl_high, 1.2, 1e-12);
    CHECK_NEAR(report.vctrl_low, 0.7, 1e-12);
}

TEST(wrong_lc_count_breaks_lock) {
    auto periods = run(200, {1, -1});
    periods[190].lc_cycles = 31;
    auto report = judge_lock(periods, LockRules{});
    CHECK(!report.locked);
    CHECK(report.bad_counts == 1);
}

TEST(settle_time_counts_slow_start) {
    auto periods = run(200, {1, -1});
    for (size_t i = 0; i < 20; ++i) periods[i].length = 10.05e-9;
    auto report = judge_lock(periods, LockRules{});
    CHECK(report.locked);
    CHECK_NEAR(report.settle_time, 200e-9, 1e-15);
    CHECK_NEAR(report.first_error, -0.05 / 10.05, 1e-9);
}

TEST(late_error_is_not_settled) {
    auto periods = run(200, {1, -1});
    periods[180].length = 10.05e-9;
    CHECK(!judge_lock(periods, LockRules{}).locked);
}

TEST(short_run_fails) {
    CHECK_THROWS(judge_lock(run(40, {1, -1}), LockRules{}));
}

TEST(periods_from_waveforms) {
    auto source = run(6, {-1, 1}, 0.0);
    std::string text = wave_text(source, 10e-12);
    auto table = parse_table(text, "periods");
    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), &table.column("v(oscp)"),
                                     0.9);
    CHECK(periods.size() == 6);
    CHECK_NEAR(periods[0].start, 2e-9, 1e-15);
    CHECK_NEAR(periods[0].length, 10e-9, 1e-15);
    CHECK(periods[0].decision == -1);
    CHECK(periods[1].decision == 1);
    CHECK(periods[1].lc_cycles == 32);
}

// ----------------------------------------------------------------------------
// hmeas lock
// ----------------------------------------------------------------------------

TEST(lock_command_known_answers) {
    Folder folder;
    auto periods = run(120, {1, -1}, 1e-3);
    for (size_t i = 0; i < 20; ++i) periods[i].length = 10.05e-9;
    for (size_t i = 1; i < periods.size(); ++i) periods[i].start = periods[i - 1].start + periods[i - 1].length;
    std::string path = folder.write("lock.txt", wave_text(periods, 50e-12));

    auto found = figures("lock", {path, "1.8"});
    CHECK(found.at("locked") == 1);
    CHECK(found.at("periods") == 120);
    CHECK(found.at("window_ups") == 32);
    CHECK(found.at("bad_counts") == 0);
    CHECK_NEAR(found.at("freq_ghz"), 3.2, 1e-5);
    CHECK_NEAR(found.at("lock_period_ns"), 10.0, 1e-5);
    CHECK_NEAR(found.at("settle_us"), 0.201, 1e-6);
    CHECK_NEAR(found.at("start_error_pct"), (10.0 / 10.05 - 1.0) * 100.0, 1e-4);
    CHECK_NEAR(found.at("vctrl_step_mv"), 1.0, 1e-6);
    CHECK_NEAR(found.at("vctrl_low_v"), 0.9, 1e-9);
    CHECK_NEAR(found.at("vctrl_high_v"), 0.901, 1e-9);

    // without the LC column the count is left out
    auto uncounted = figures("lock", {path, "1.8", "nocount"});
    CHECK(uncounted.count("bad_counts") == 0);
    CHECK(uncounted.at("locked") == 1);
}

TEST(lock_command_rejects_bad_input) {
    Folder folder;
    std::string good = wave_text(run(120, {1, -1}), 50e-12);
    std::string garbled = good;
    garbled.replace(garbled.find('\n', garbled.size() / 2) + 1, 3, "x.y");
    std::string path = folder.write("garbled.txt", garbled);
    std::string short_run = folder.write("short.txt", wave_text(run(30, {1, -1}), 50e-12));
    std::string no_lc = folder.write("no_lc.txt", wave_text(run(120, {1, -1}), 50e-12, false));
    std::string empty = folder.write("empty.txt", "");
    std::ostringstream out;
    auto& lock = commands().at("lock");
    CHECK_THROWS(lock.run({path, "1.8"}, out));
    CHECK_THROWS(lock.run({folder.path("missing.txt"), "1.8"}, out));
    CHECK_THROWS(lock.run({empty, "1.8"}, out));
    CHECK_THROWS(lock.run({short_run, "1.8"}, out));
    CHECK_THROWS(lock.run({no_lc, "1.8"}, out));
    CHECK_THROWS(lock.run({no_lc, "1.8", "nocuont"}, out));
    CHECK_THROWS(lock.run({no_lc}, out));
    CHECK_THROWS(lock.run({no_lc, "one"}, out));
}

// ----------------------------------------------------------------------------
// Flip sweep
// ----------------------------------------------------------------------------

TEST(flip_between_the_last_down_and_first_up) {
    // lengths rise by 10 ps a period; decision i judges length i - 1
    std::vector<Period> periods;
    for (size_t i = 0; i < 40; ++i) {
        Period period;
        period.length = 9.8e-9 + 10e-12 * i;
        periods.push_back(period);
    }
    for (size_t i = 1; i < periods.size(); ++i) periods[i].decision = periods[i - 1].length > 10.005e-9 ? 1 : -1;
    auto report = find_flip(periods, 2);
    CHECK(report.side == 0);
    CHECK(report.misses == 0);
    CHECK(report.downs == 19);
    CHECK(report.ups == 18);
    CHECK_NEAR(report.flip, 10.005e-9, 1e-15);

    // a falling sweep gives the same flip
    std::reverse(periods.begin(), periods.end());
    for (size_t i = 1; i < periods.size(); ++i) periods[i].decision = periods[i - 1].length > 10.005e-9 ? 1 : -1;
    CHECK_NEAR(find_flip(periods, 2).flip, 10.005e-9, 1e-15);
}

TEST(flip_sides_when_the_sweep_misses) {
    CHECK(find_flip(run(30, {1}), 2).side == -1);
    CHECK(find_flip(run(30, {-1}), 2).side == 1);
}

TEST(flip_counts_misses) {
    std::vector<Period> periods;
    for (size_t i = 0; i < 30; ++i) {
        Period period;
        period.length = 9.9e-9 + 10e-12 * i;
        periods.push_back(period);
    }
    for (size_t i = 1; i < periods.size(); ++i) periods[i].decision = periods[i - 1].length > 10.003e-9 ? 1 : -1;
    periods[4].decision = 1;
    auto report = find_flip(periods, 0);
    CHECK(report.side == 0);
    CHECK(report.misses == 1);
    CHECK_NEAR(report.flip, 10.005e-9, 1e-15);
}

TEST(flip_needs_single_decisions) {
    CHECK_THROWS(find_flip(run(30, {0}), 2));
    CHECK_THROWS(find_flip(run(30, {1, 2}), 2));
    CHECK_THROWS(find_flip(run(5, {1, -1}), 2));
}

TEST(flip_command_known_answer) {
    Folder folder;
    std::vector<Period> periods;
    double start = 0.0;
    for (size_t i = 0; i < 40; ++i) {
        Period period;
        period.start = start;
        period.length = 9.8e-9 + 10e-12 * i;
        period.decision = i > 0 && periods.back().length > 10.005e-9 ? 1 : -1;
        start += period.length;
        periods.push_back(period);
    }
    auto found = figures("flip", {folder.write("flip.txt", wave_text(periods, 10e-12, false)), "1.8", "2"});
    CHECK(found.at("flip_side") == 0);
    CHECK(found.at("flip_ups") == 18);
    CHECK(found.at("flip_downs") == 19);
    CHECK_NEAR(found.at("flip_ns"), 10.005, 1e-6);

    auto missed = figures("flip", {folder.write("up.txt", wave_text(run(20, {1}), 10e-12, false)), "1.8", "2"});
    CHECK(missed.at("flip_side") == -1);
    CHECK(missed.count("flip_ns") == 0);
}

// ----------------------------------------------------------------------------
// Correction of the transistor run
// ----------------------------------------------------------------------------

TEST(correction_known_answers) {
    // errors of the judged periods in steps: 3.5 2.5 1.5 0.5 -0.5 -1.5 -0.5 0.5 1.5 0.5 -0.5 -1.5 -0.5
    auto report = check_correction(loop(16, 5.5, opposing), lock_length, rules());
    CHECK(report.count_ok);
    CHECK(report.correction_ok);
    CHECK(report.judged == 13);
    CHECK(report.crossing == 4);
    CHECK(report.corrections == 6);
    CHECK(report.reversals == 6);
    CHECK(report.bad_signs == 0);
    CHECK(report.bad_steps == 0);
    CHECK_NEAR(report.start_error, 3.5e-4, 5e-8);
    CHECK_NEAR(report.worst_error, 3.5e-4, 1e-12);
    CHECK_NEAR(report.flip, lock_length, 1e-15);
}

TEST(correction_against_the_error_beyond_one_step_fails) {
    auto periods = loop(16, 5.5, opposing);
    periods[4].decision = 1;
    auto report = check_correction(periods, lock_length, rules());
    CHECK(!report.correction_ok);
    CHECK(report.bad_signs == 1);
}

TEST(correction_from_a_slow_start) {
    auto report = check_correction(loop(16, -5.5, opposing), lock_length, rules());
    CHECK(report.correction_ok);
    CHECK(report.crossing == 4);
    CHECK_NEAR(report.start_error, -3.5e-4, 5e-8);
    CHECK_NEAR(report.worst_error, -3.5e-4, 1e-12);
}

TEST(correction_worst_in_either_order) {
    auto early = loop(16, 5.5, opposing);
    early[3].length = lock_length / (1.0 - 5e-3);
    CHECK_NEAR(check_correction(early, lock_length, rules()).worst_error, -5e-3, 1e-12);

    auto late = loop(16, 5.5, opposing);
    late[13].length = lock_length / (1.0 - 5e-3);
    CHECK_NEAR(check_correction(late, lock_length, rules()).worst_error, -5e-3, 1e-12);
}

TEST(correction_probes_of_a_broken_loop_fail) {
    // decisions stuck at UP at the lock period
    auto stuck_up = run(16, {1}, vctrl_step);
    CHECK(!check_correction(stuck_up, lock_length, rules()).correction_ok);

    // every decision UP while the LC runs 0.15% fast
    auto inverted = run(16, {1}, vctrl_step);
    for (auto& period : inverted) period.length = lock_length / 1.0015;
    CHECK(!check_correction(inverted, lock_length, rules()).correction_ok);

    // the LC 5% fast with every decision DN
    auto far = run(16, {-1}, vctrl_step);
    for (auto& period : far) period.length = lock_length / 1.05;
    auto report = check_correction(far, lock_length, rules());
    CHECK(!report.correction_ok);
    CHECK(report.beyond_bound == 13);

    // decisions stuck at DN, from either side
    CHECK(!check_correction(loop(16, 5.5, [](double) { return -1; }), lock_length, rules()).correction_ok);
    CHECK(!check_correction(loop(16, -5.5, [](double) { return -1; }), lock_length, rules()).correction_ok);
    CHECK(!check_correction(loop(16, 5.5, [](double) { return 1; }), lock_length, rules()).correction_ok);
}

// Ramps A and B judge alternate periods with flips SPREAD steps apart, the
// even periods' ramp flipping at the shorter length
std::vector<Period> ping_pong(size_t count, double start_steps, double spread, bool stuck_odd = false) {
    size_t index = 0;
    return loop(count, start_steps, [&](double judged) {
        size_t i = index++;
        double flip = (i % 2 ? -0.5 : 0.5) * spread * decision_step;
        return stuck_odd && i % 2 ? -1 : (judged > flip ? -1 : 1);
    });
}

TEST(correction_with_ramps_a_step_apart) {
    auto periods = ping_pong(20, 5.2, 1.3);
    auto report = check_correction(periods, lock_length, rules());
    CHECK(report.correction_ok);
    CHECK(report.bad_signs == 0);
    CHECK(report.crossing > 0);
    CHECK(report.flip_spread < 0.0);
    CHECK_NEAR(report.flip, lock_length, decision_step * lock_length);

    // one ramp stuck at DN never turns
    CHECK(!check_correction(ping_pong(20, 5.2, 1.3, true), lock_length, rules()).correction_ok);

    // flips four steps apart leave decisions against the error
    CHECK(!check_correction(ping_pong(20, 5.2, 4.0), lock_length, rules()).correction_ok);
}

// Loop with the decision acting on the very next period, so it settles into
// the period-two alternation in which each ramp keeps one decision. The first
// two periods run slow and the LC then jumps fast, as the transistor run's LC
// does while its amplitude builds. STUCK forces the ramp of that parity (0 or
// 1) to DN, -1 leaves both ramps free.
std::vector<Period> alternation(size_t count, double jump_steps, int stuck = -1) {
    std::vector<Period> periods;
    std::vector<double> errors = {-2.5 * decision_step, -1.5 * decision_step, jump_steps * decision_step};
    double vctrl = 0.9, start = 0.0;
    for (size_t i = 0; i < count; ++i) {
        Period period;
        period.decision = i == 0 ? 1 : (static_cast<int>(i % 2) == stuck ? -1 : opposing(errors[i - 1]));
        if (i >= errors.size()) errors.push_back(errors.back() + decision_step * period.decision);
        period.start = start;
        period.length = lock_length / (1.0 + errors[i]);
        period.vctrl = vctrl;
        period.vctrl_mean = vctrl;
        period.lc_cycles = 32;
        periods.push_back(period);
        start += period.length;
        vctrl += vctrl_step * period.decision;
    }
    return periods;
}

TEST(correction_in_the_period_two_alternation) {
    auto periods = alternation(20, 5.5);
    auto report = check_correction(periods, lock_length, rules());
    CHECK(report.correction_ok);
    CHECK(!report.ramps_apart);
    CHECK(report.crossing > 0);
    CHECK(report.reversals > 0);
    CHECK_NEAR(report.flip, lock_length, decision_step * lock_length);

    // a ramp held at DN from the first period never gives UP
    CHECK(!check_correction(alternation(20, 5.5, 0), lock_length, rules()).correction_ok);
    CHECK(!check_correction(alternation(20, 5.5, 1), lock_length, rules()).correction_ok);
}

TEST(correction_needs_a_crossing_and_a_reversal) {
    // a start 20 steps off never reaches lock inside the run
    auto far = check_correction(loop(16, 20.5, opposing), lock_length, rules());
    CHECK(far.bad_signs == 0);
    CHECK(far.crossing == -1);
    CHECK(!far.correction_ok);

    // crossing in the last judged period, with no decision after it turning back
    auto ending = loop(16, 13.5, opposing);
    ending[15].decision = -1;
    auto late = check_correction(ending, lock_length, rules());
    CHECK(late.crossing == 12);
    CHECK(late.reversals == 0);
    CHECK(!late.correction_ok);

    // started within one step of lock
    CHECK(!check_correction(loop(16, 2.5, opposing), lock_length, rules()).correction_ok);
}

TEST(correction_needs_vctrl_to_follow) {
    auto periods = loop(16, 5.5, opposing);
    for (auto& period : periods) period.vctrl = 0.9;
    auto report = check_correction(periods, lock_length, rules());
    CHECK(!report.correction_ok);
    CHECK(report.bad_steps == 12);
}

TEST(correction_needs_counts_and_length) {
    auto periods = loop(16, 5.5, opposing);
    periods[8].lc_cycles = 33;
    auto report = check_correction(periods, lock_length, rules());
    CHECK(!report.count_ok);
    CHECK(report.correction_ok);
    CHECK(!check_correction(loop(10, 5.5, opposing), lock_length, rules()).count_ok);

    auto missing = loop(16, 5.5, opposing);
    missing[9].decision = 0;
    CHECK(!check_correction(missing, lock_length, rules()).correction_ok);
    missing[9].decision = 2;
    CHECK(!check_correction(missing, lock_length, rules()).correction_ok);

    CHECK_THROWS(check_correction(periods, 0.0, rules()));
    CHECK_THROWS(check_correction(periods, lock_length, CorrectionRules{}));
}

// ----------------------------------------------------------------------------
// Tuning fit of the transistor run
// ----------------------------------------------------------------------------

TEST(tuning_known_answers) {
    auto report = check_correction(loop(16, 5.5, opposing), lock_length, rules());
    CHECK(report.tuning_ok);
    CHECK(report.fit.periods == 13);
    CHECK_NEAR(report.gain_ratio, 1.0, 1e-6);
    CHECK_NEAR(report.fit.gain, kvco, 1.0);
    CHECK_NEAR(report.drift_steps, 0.0, 1e-6);
    CHECK_NEAR(std::fabs(report.settled_error), 1.5, 1e-3);
    CHECK(report.fit.spread > 0.25);

    // a good run's drift and a table 20% off either way still pass
    auto drifting = check_correction(loop(16, 5.5, opposing, 1.0, 0.15), lock_length, rules());
    CHECK(drifting.tuning_ok);
    CHECK_NEAR(drifting.drift_steps, 0.15, 1e-3);
    auto sinking = check_correction(loop(16, 5.5, opposing, 1.0, -0.15), lock_length, rules());
    CHECK(sinking.tuning_ok);
    CHECK_NEAR(sinking.drift_steps, -0.15, 1e-3);
    auto steep = check_correction(loop(16, 5.5, opposing, 1.2), lock_length, rules());
    CHECK(steep.tuning_ok);
    CHECK_NEAR(steep.gain_ratio, 1.2, 1e-3);
    auto shallow = check_correction(loop(16, 5.5, opposing, 0.8), lock_length, rules());
    CHECK(shallow.tuning_ok);
    CHECK_NEAR(shallow.gain_ratio, 0.8, 1e-3);
}

TEST(tuning_limits_either_side) {
    CHECK(!check_correction(loop(16, 5.5, opposing, 1.3), lock_length, rules()).tuning_ok);
    CHECK(!check_correction(loop(16, 5.5, opposing, 0.7), lock_length, rules()).tuning_ok);
    CHECK(!check_correction(loop(16, 5.5, opposing, 1.0, 0.3), lock_length, rules()).tuning_ok);
    CHECK(!check_correction(loop(16, 5.5, opposing, 1.0, -0.3), lock_length, rules()).tuning_ok);
}

TEST(tuning_settled_error_in_either_order) {
    // one period 4 steps slow after the crossing, early or late
    auto early = loop(16, 5.5, opposing);
    early[8].length = lock_length / (1.0 - 4.0 * decision_step);
    auto report = check_correction(early, lock_length, rules());
    CHECK_NEAR(report.settled_error, -4.0, 1e-3);
    CHECK(!report.tuning_ok);

    auto late = loop(16, 5.5, opposing);
    late[13].length = lock_length / (1.0 - 4.0 * decision_step);
    report = check_correction(late, lock_length, rules());
    CHECK_NEAR(report.settled_error, -4.0, 1e-3);
    CHECK(!report.tuning_ok);

    auto both = loop(16, 5.5, opposing);
    both[8].length = lock_length / (1.0 + 3.5 * decision_step);
    both[13].length = lock_length / (1.0 - 4.0 * decision_step);
    CHECK_NEAR(check_correction(both, lock_length, rules()).settled_error, -4.0, 1e-3);
    both[8].length = lock_length / (1.0 + 4.5 * decision_step);
    CHECK_NEAR(check_correction(both, lock_length, rules()).settled_error, 4.5, 1e-3);
}

// The review's probes: each passes the correction rules and must fail the fit
TEST(tuning_probes_of_a_deaf_or_inverted_lc_fail) {
    // deaf to VCTRL, drifting 0.3 and 0.6 steps a period through its flip
    // from 2 steps slow at the first judged period
    for (double drift : {0.3, 0.6}) {
        auto deaf = check_correction(loop(16, -2.0 - 2.0 * drift, opposing, 0.0, drift), lock_length, rules());
        CHECK(deaf.correction_ok);
        CHECK(!deaf.tuning_ok);
        CHECK(std::fabs(deaf.gain_ratio) < 1e-6);
        CHECK_NEAR(deaf.drift_steps, drift, 1e-3);
    }

    // wrong sign, drifting 2 steps a period slow: every decision after the
    // crossing UP and the error running away
    auto inverted = check_correction(loop(16, 5.5, opposing, -1.0, -2.0), lock_length, rules());
    CHECK(inverted.correction_ok);
    CHECK(!inverted.tuning_ok);
    CHECK_NEAR(inverted.gain_ratio, -1.0, 1e-3);
    CHECK(inverted.settled_error < -20.0);

    // the tuning pin behind a large resistor: each step reaches the varactor
    // over a hundred periods, while the LC drifts through its flip
    auto resistor = check_correction(loop(16, -2.0, opposing, 1.0, 0.4, 100.0), lock_length, rules());
    CHECK(resistor.correction_ok);
    CHECK(!resistor.tuning_ok);
    CHECK(resistor.gain_ratio < 0.1);
}

TEST(tuning_probes_of_stuck_decisions_fail) {
    for (int stuck : {-1, 1})
        for (double start : {-5.5, 5.5}) {
            auto report = check_correction(loop(16, start, [stuck](double) { return stuck; }), lock_length, rules());
            CHECK(!report.tuning_ok);
            CHECK(report.fit.spread < 0.25);
        }
}

TEST(tuning_needs_periods_and_a_gain) {
    CHECK_THROWS(fit_gain(loop(4, 5.5, opposing), lock_length, 2));
    CHECK_THROWS(fit_gain(loop(16, 5.5, opposing), 0.0, 2));
    auto no_gain = rules();
    no_gain.kvco = 0.0;
    CHECK_THROWS(check_correction(loop(16, 5.5, opposing), lock_length, no_gain));
    CHECK(fit_gain(loop(6, 5.5, opposing), lock_length, 2).periods == 3);
}

// Oscillator table whose band 7 rises by kvco, with a steeper band 8
std::string osc_table() {
    std::ostringstream text;
    text.precision(12);
    text << "band vctrl freq_hz amplitude_v\n";
    for (double vctrl : {0.6, 0.8, 1.0}) text << "7 " << vctrl << " " << 3.2e9 + kvco * (vctrl - 0.9) << " 0.5\n";
    for (double vctrl : {0.6, 1.2}) text << "8 " << vctrl << " " << 3.1e9 + 2.0 * kvco * (vctrl - 0.9) << " 0.5\n";
    return text.str();
}

TEST(correction_command_known_answers) {
    Folder folder;
    std::string path = folder.write("good.txt", wave_text(loop(16, 5.5, opposing), 10e-12));
    std::string table = folder.write("osc.txt", osc_table());
    auto found = figures("correction", {path, "1.8", "10e-9", "1e-4", "2", table, "7"});
    CHECK(found.at("transistor_count_ok") == 1);
    CHECK(found.at("transistor_correction_ok") == 1);
    CHECK(found.at("transistor_periods") == 13);
    CHECK(found.at("transistor_crossing_period") == 4);
    CHECK(found.at("transistor_corrections") == 6);
    CHECK(found.at("transistor_reversals") == 6);
    CHECK_NEAR(found.at("transistor_start_error_pct"), 0.035, 5e-6);
    CHECK_NEAR(found.at("transistor_worst_error_pct"), 0.035, 1e-7);

    CHECK_NEAR(found.at("transistor_flip_ns"), 10.0, 1e-6);
    CHECK_NEAR(found.at("transistor_flip_offset_pct"), 0.0, 1e-5);

    // VCTRL steps at 0.95 of a period here, so a twentieth of each step
    // lands in the period before the one it moves
    CHECK(found.at("transistor_tuning_ok") == 1);
    CHECK_NEAR(found.at("transistor_kvco_mhz_per_v"), 160.0, 1e-6);
    CHECK_NEAR(found.at("transistor_gain_ratio"), 1.0, 0.06);
    CHECK_NEAR(found.at("transistor_drift_steps"), 0.0, 0.05);
    CHECK_NEAR(std::fabs(found.at("transistor_settled_error_steps")), 1.5, 0.01);
    CHECK(found.at("transistor_fit_vctrl_v") > 0.88 && found.at("transistor_fit_vctrl_v") < 0.9);

    // the steeper band halves the ratio
    auto steep = figures("correction", {path, "1.8", "10e-9", "1e-4", "2", table, "8"});
    CHECK_NEAR(steep.at("transistor_gain_ratio"), 0.5, 0.03);
    CHECK(steep.at("transistor_tuning_ok") == 0);
    CHECK(steep.at("transistor_correction_ok") == 1);

    // a settling run locked 0.1% long moves the bound, not the run's own flip
    auto offset = figures("correction", {path, "1.8", "10.01e-9", "1e-4", "2", table, "7"});
    CHECK(offset.at("transistor_correction_ok") == 1);
    CHECK_NEAR(offset.at("transistor_flip_offset_pct"), 0.1, 1e-5);
    CHECK_NEAR(offset.at("transistor_worst_error_pct"), 0.135, 1e-4);
    CHECK(figures("correction", {path, "1.8", "10.1e-9", "1e-4", "2", table, "7"}).at("transistor_correction_ok") ==
          0);

    std::string stuck = folder.write("stuck.txt", wave_text(loop(16, 5.5, [](double) { return -1; }), 10e-12));
    auto stuck_found = figures("correction", {stuck, "1.8", "10e-9", "1e-4", "2", table, "7"});
    CHECK(stuck_found.at("transistor_correction_ok") == 0);
    CHECK(stuck_found.at("transistor_tuning_ok") == 0);

    // an LC deaf to VCTRL, drifting through its flip
    std::string deaf = folder.write("deaf.txt", wave_text(loop(16, -2.0, opposing, 0.0, 0.4), 10e-12));
    auto deaf_found = figures("correction", {deaf, "1.8", "10e-9", "1e-4", "2", table, "7"});
    CHECK(deaf_found.at("transistor_correction_ok") == 1);
    CHECK(deaf_found.at("transistor_tuning_ok") == 0);
    CHECK(std::fabs(deaf_found.at("transistor_gain_ratio")) < 0.1);
}

TEST(correction_command_rejects_bad_input) {
    Folder folder;
    std::string good = wave_text(loop(16, 5.5, opposing), 10e-12);
    std::string garbled = good;
    garbled.replace(garbled.find('\n', garbled.size() / 3) + 1, 2, "--");
    std::string path = folder.write("good.txt", good);
    std::string bad = folder.write("garbled.txt", garbled);
    std::string no_lc = folder.write("no_lc.txt", wave_text(loop(16, 5.5, opposing), 10e-12, false));
    std::string cut = folder.write("cut.txt", good.substr(0, good.size() / 2) + "1e-9 0.1\n");
    std::string table = folder.write("osc.txt", osc_table());
    std::string one_point = folder.write("one.txt", "band vctrl freq_hz\n7 0.9 3.2e9\n");
    std::string garbled_table = folder.write("bad_osc.txt", "band vctrl freq_hz\n7 0.9 3.2e9\n7 1.1 3.2x9\n");
    std::ostringstream out;
    auto& correction = commands().at("correction");
    CHECK_THROWS(correction.run({bad, "1.8", "10e-9", "1e-4", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({cut, "1.8", "10e-9", "1e-4", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({no_lc, "1.8", "10e-9", "1e-4", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({folder.path("missing.txt"), "1.8", "10e-9", "1e-4", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "0", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "ten", "1e-4", "2", table, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "-2", table, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", table}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", folder.path("none.txt"), "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", garbled_table, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", one_point, "7"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", table, "9"}, out));
    CHECK_THROWS(correction.run({path, "1.8", "10e-9", "1e-4", "2", table, "7.5"}, out));
}

// ----------------------------------------------------------------------------
// Model against transistors
// ----------------------------------------------------------------------------

namespace {

const double flip_hz = 3.2e9;

// Frequencies of a run whose errors, in decision steps, are given
std::vector<double> slew(const std::vector<double>& steps) {
    std::vector<double> hz;
    for (double step : steps) hz.push_back(flip_hz * (1.0 + step * decision_step));
    return hz;
}

// A prediction listing of those frequencies
std::string listing(const std::vector<double>& hz) {
    std::ostringstream text;
    text.precision(12);
    for (size_t k = 0; k < hz.size(); ++k) text << "period " << k << " " << hz[k] << " " << (k % 2) << "\n";
    return text.str();
}

const std::vector<double> transistor_steps = {5.5, 4.5, 3.5, 2.5, 1.5, 0.5, -0.5, 0.5, -0.5, 0.5};

}  // namespace

TEST(agreement_known_answers) {
    auto same = compare_response(slew(transistor_steps), slew(transistor_steps), flip_hz);
    CHECK(same.crossing == 6);
    CHECK(same.compared == 6);
    CHECK(same.decisions == 5);
    CHECK_NEAR(same.transistor_total, 5e-4 / 1.00055, 1e-12);
    CHECK_NEAR(same.model_total, 5e-4 / 1.00055, 1e-12);
    CHECK_NEAR(same.worst_err_pct, 0.0, 1e-9);

    // a step 25% large: 1.25 steps a period against 1
    auto large = compare_response(slew(transistor_steps),
                                  slew({5.5, 4.25, 3.0, 1.75, 0.5, -0.75, 0.5, -0.75, 0.5, -0.75}), flip_hz);
    CHECK_NEAR(large.worst_err_pct, 25.0, 1e-6);
    CHECK_NEAR(large.total_err_pct, 25.0, 1e-6);

    // a slow start mirrors it
    std::vector<double> slow_steps, slow_model;
    for (double step : transistor_steps) slow_steps.push_back(-step);
    for (double step : {5.5, 4.25, 3.0, 1.75, 0.5, -0.75, 0.5, -0.75, 0.5, -0.75}) slow_model.push_back(-step);
    auto slow = compare_response(slew(slow_steps), slew(slow_model), flip_hz);
    CHECK(slow.compared == 6);
    CHECK_NEAR(slow.worst_err_pct, 25.0, 1e-6);
}

TEST(agreement_probes_of_a_wrong_model_fail) {
    auto truth = slew(transistor_steps);

    // twice the step: the totals differ by 20%, the third period by 60%
    auto doubled = compare_response(truth, slew({5.5, 3.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5}), flip_hz);
    CHECK_NEAR(doubled.total_err_pct, 20.0, 1e-6);
    CHECK_NEAR(doubled.worst_err_pct, 60.0, 1e-6);

    // half the step, a model that never moves, and one that moves away
    CHECK(compare_response(truth, slew({5.5, 5, 4.5, 4, 3.5, 3, 2.5, 2, 1.5, 1}), flip_hz).worst_err_pct > 20.0);
    CHECK_NEAR(compare_response(truth, slew(std::vector<double>(10, 5.5)), flip_hz).worst_err_pct, 100.0, 1e-6);
    CHECK(compare_response(truth, slew({5.5, 6.5, 7.5, 8.5, 9.5, 10.5, 11.5, 12.5, 13.5, 14.5}), flip_hz)
              .worst_err_pct > 100.0);
}

TEST(agreement_worst_in_either_order) {
    auto truth = slew(transistor_steps);
    auto early = slew(transistor_steps);
    early[1] = flip_hz * (1.0 + 3.5 * decision_step);
    auto late = slew(transistor_steps);
    late[4] = flip_hz * (1.0 + 3.5 * decision_step);
    CHECK_NEAR(compare_response(truth, early, flip_hz).worst_err_pct, 20.0, 1e-6);
    CHECK_NEAR(compare_response(truth, late, flip_hz).worst_err_pct, 40.0, 1e-6);
    CHECK_NEAR(compare_response(truth, late, flip_hz).total_err_pct, 0.0, 1e-9);

    auto both = slew(transistor_steps);
    both[1] = early[1];
    both[4] = late[4];
    CHECK_NEAR(compare_response(truth, both, flip_hz).worst_err_pct, 40.0, 1e-6);
    both[1] = flip_hz * (1.0 + 1.5 * decision_step);
    CHECK_NEAR(compare_response(truth, both, flip_hz).worst_err_pct, 60.0, 1e-6);
}

TEST(agreement_rejects_what_it_cannot_compare) {
    auto truth = slew(transistor_steps);
    CHECK_THROWS(compare_response(truth, slew({5.5, 4.5, 3.5}), flip_hz));
    CHECK_THROWS(compare_response(truth, truth, 0.0));
    CHECK_THROWS(compare_response(slew({5.5, -0.5, 0.5, -0.5}), slew({5.5, 4.5, 3.5, 2.5}), flip_hz));
    CHECK_THROWS(compare_response(slew({5.5, 5.5, 5.5}), slew({5.5, 4.5, 3.5}), flip_hz));
    CHECK_THROWS(compare_response(slew({0.0, 1.0, 2.0}), slew({0.0, 1.0, 2.0}), flip_hz));
    auto dead = truth;
    dead[3] = 0.0;
    CHECK_THROWS(compare_response(truth, dead, flip_hz));
}

TEST(agreement_reads_a_prediction) {
    auto hz = predicted_frequencies("period 0 3.2e9 1\n\nperiod 1 3.19e9 0\n", "test");
    CHECK(hz.size() == 2);
    CHECK_NEAR(hz[1], 3.19e9, 1e-3);

    CHECK_THROWS(predicted_frequencies("", "test"));
    CHECK_THROWS(predicted_frequencies("period 1 3.2e9 1\n", "test"));
    CHECK_THROWS(predicted_frequencies("period 0 3.2e9 1\nperiod 0 3.2e9 1\n", "test"));
    CHECK_THROWS(predicted_frequencies("period 0 3.2e9x 1\n", "test"));
    CHECK_THROWS(predicted_frequencies("period 0 -3.2e9 1\n", "test"));
    CHECK_THROWS(predicted_frequencies("period 0 3.2e9 2\n", "test"));
    CHECK_THROWS(predicted_frequencies("period 0 3.2e9\n", "test"));
    CHECK_THROWS(predicted_frequencies("hammock_model: band out of 0..31\n", "test"));
}

TEST(agreement_command_known_answers) {
    Folder folder;
    std::string wave = folder.write("run.txt", wave_text(loop(16, 5.5, opposing), 10e-12, false));

    // judged errors in steps 3.5 2.5 1.5 0.5 -0.5, so the slew is three steps
    std::vector<double> steps = {3.5, 2.5, 1.5, 0.5, -0.5, -1.5, -0.5, 0.5, 1.5, 0.5, -0.5, -1.5, -0.5};
    auto found = figures("agreement", {wave, "1.8", "2", folder.write("same.txt", listing(slew(steps)))});
    CHECK(found.at("model_compared_periods") == 4);
    CHECK(found.at("model_decisions") == 3);
    CHECK_NEAR(found.at("model_err_pct"), 0.0, 1e-3);
    CHECK_NEAR(found.at("model_total_err_pct"), 0.0, 1e-3);
    CHECK_NEAR(found.at("model_transistor_slew_pct"), 0.03 / 1.00035, 1e-7);

    // twice the step
    std::vector<double> doubled = {3.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5};
    auto wrong = figures("agreement", {wave, "1.8", "2", folder.write("doubled.txt", listing(slew(doubled)))});
    CHECK_NEAR(wrong.at("model_err_pct"), 200.0 / 3.0, 1e-3);
    CHECK_NEAR(wrong.at("model_total_err_pct"), 100.0 / 3.0, 1e-3);
    CHECK_NEAR(wrong.at("model_slew_pct"), 0.02 / 1.00035, 1e-7);
}

TEST(agreement_command_rejects_bad_input) {
    Folder folder;
    std::string good = wave_text(loop(16, 5.5, opposing), 10e-12, false);
    std::string wave = folder.write("run.txt", good);
    std::string garbled = good;
    garbled.replace(garbled.find('\n', garbled.size() / 3) + 1, 2, "--");
    std::string bad_wave = folder.write("garbled.txt", garbled);
    std::vector<double> steps(13, 0.0);
    std::string prediction = folder.write("good.txt", listing(slew(steps)));
    std::string short_prediction = folder.write("short.txt", listing(slew({3.5, 2.5, 1.5})));
    std::string bad_prediction = folder.write("bad.txt", "period 0 3.2e9 1\nperiod one 3.2e9 1\n");
    std::string stuck = folder.write("stuck.txt", wave_text(loop(16, 5.5, [](double) { return -1; }), 10e-12, false));
    std::ostringstream out;
    auto& agreement = commands().at("agreement");
    CHECK_THROWS(agreement.run({bad_wave, "1.8", "2", prediction}, out));
    CHECK_THROWS(agreement.run({wave, "1.8", "2", short_prediction}, out));
    CHECK_THROWS(agreement.run({wave, "1.8", "2", bad_prediction}, out));
    CHECK_THROWS(agreement.run({wave, "1.8", "2", folder.path("missing.txt")}, out));
    CHECK_THROWS(agreement.run({stuck, "1.8", "2", prediction}, out));
    CHECK_THROWS(agreement.run({wave, "1.8", "two", prediction}, out));
    CHECK_THROWS(agreement.run({wave, "1.8", "2"}, out));
    CHECK(out.str().empty());
}

// ----------------------------------------------------------------------------
// hmeas preset
// ----------------------------------------------------------------------------

namespace {

// CKR of 10 ns and a node at its operating point until the first edge, then
// at level + offset exp(-t / tau) with a ripple that averages out each period
std::string settling_text(double offset, double tau, double growth = 0.0) {
    const double period = 10e-9, dt = 20e-12, end = 1.2e-6, start = 0.657136, level = 0.65633;
    std::ostringstream text;
    text.precision(12);
    text << "time v(ckr) v(xcore.xramp.vthi)\n";
    for (long n = 0; n * dt <= end; ++n) {
        double t = n * dt;
        double phase = std::fmod(t + 5e-9, period) / period;
        double ckr = phase < 0.5 ? 1.8 : 0.0;
        double node = t < 5e-9 ? start
                               : level + offset * std::exp(-t / tau) + growth * t + 2e-3 * std::sin(2 * M_PI * phase);
        text << t << " " << ckr << " " << node << "\n";
    }
    return text.str();
}

}  // namespace

TEST(preset_known_answers) {
    Folder folder;
    for (double offset : {1.5e-3, -1.5e-3}) {
        std::string path = folder.write("settling.txt", settling_text(offset, 80e-9));
        auto found = figures("preset", {path, "1.8", "v(xcore.xramp.vthi)"});
        CHECK_NEAR(found.at("preset_start_v"), 0.657136, 1e-9);
        CHECK_NEAR(found.at("preset_level_v"), 0.65633, 1e-6);
        CHECK_NEAR(found.at("preset_tau_ns"), 80.0, 0.1);
        CHECK_NEAR(found.at("preset_v"), 0.657136 - offset, 2e-6);
        CHECK(found.at("preset_early_mv") * offset > 0.0);
        CHECK(std::fabs(found.at("preset_later_mv")) < std::fabs(found.at("preset_early_mv")));
    }
}

TEST(preset_probes_that_do_not_settle_fail) {
    Folder folder;
    std::ostringstream out;
    auto& preset = commands().at("preset");
    std::string growing = folder.write("growing.txt", settling_text(1.5e-3, -80e-9));
    std::string drifting = folder.write("drifting.txt", settling_text(0.0, 80e-9, 2e3));
    std::string flat = folder.write("flat.txt", settling_text(0.0, 80e-9));
    CHECK_THROWS(preset.run({growing, "1.8", "v(xcore.xramp.vthi)"}, out));
    CHECK_THROWS(preset.run({drifting, "1.8", "v(xcore.xramp.vthi)"}, out));
    CHECK_THROWS(preset.run({flat, "1.8", "v(xcore.xramp.vthi)"}, out));
}

TEST(preset_rejects_bad_input) {
    Folder folder;
    std::ostringstream out;
    auto& preset = commands().at("preset");
    std::string good = settling_text(1.5e-3, 80e-9);
    std::string garbled = good;
    garbled.replace(garbled.find('\n', garbled.size() / 2) + 1, 3, "x.y");
    std::string short_text = good.substr(0, 4000);
    std::string path = folder.write("garbled.txt", garbled);
    std::string short_run = folder.write("short.txt", short_text.substr(0, short_text.rfind('\n') + 1));
    std::string fine = folder.write("good.txt", good);
    CHECK_THROWS(preset.run({path, "1.8", "v(xcore.xramp.vthi)"}, out));
    CHECK_THROWS(preset.run({short_run, "1.8", "v(xcore.xramp.vthi)"}, out));
    CHECK_THROWS(preset.run({fine, "1.8", "v(xcore.vlo)"}, out));
    CHECK_THROWS(preset.run({folder.path("missing.txt"), "1.8", "v(xcore.xramp.vthi)"}, out));
    CHECK_THROWS(preset.run({fine, "1.8"}, out));
}
