// ----------------------------------------------------------------------------
// test_lock.cpp : lock judgement on synthetic loop traces
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>

#include "../src/meas_lock.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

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
        period.lc_cycles = 32;
        vctrl += step * period.decision;
        periods.push_back(period);
    }
    return periods;
}

// Waveforms: CKR of 10 ns, LC of 32 cycles a period, one UP or DN pulse a period
struct Traces {
    std::vector<double> t, ckr, up, dn, vctrl, lc;
};

Traces traces(size_t periods, int lc_cycles_in_period_3) {
    Traces w;
    const double dt = 10e-12;
    const long steps = 1000;
    for (long k = 0; k < static_cast<long>(periods) * steps; ++k) {
        double x = k * dt;
        double phase = static_cast<double>(k % steps) / steps;
        long index = k / steps;
        bool up = index % 2 == 0;
        w.t.push_back(x);
        w.ckr.push_back(phase < 0.5 ? 1.8 : 0.0);
        // pulses start with the edge in odd periods and 0.5 ns after it in even ones
        double begin = index % 2 ? 0.0 : 0.05;
        double pulse = phase >= begin && phase < 0.45 ? 1.8 : 0.0;
        w.up.push_back(up ? pulse : 0.0);
        w.dn.push_back(up ? 0.0 : pulse);
        w.vctrl.push_back(0.9);
        int cycles = index == 3 ? lc_cycles_in_period_3 : 32;
        w.lc.push_back(std::sin(2 * M_PI * cycles * phase + 0.3) > 0 ? 1.8 : 0.0);
    }
    return w;
}

}  // namespace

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
    auto w = traces(8, 31);
    auto periods = reference_periods(w.t, w.ckr, w.up, w.dn, w.vctrl, &w.lc, 0.9);
    // CKR starts high, so the first rising edge is half a sample before 10 ns
    CHECK(periods.size() == 6);
    CHECK_NEAR(periods[0].start, 9.995e-9, 1e-13);
    CHECK_NEAR(periods[0].length, 10e-9, 1e-13);
    CHECK(periods[0].decision == -1);
    CHECK(periods[1].decision == 1);
    CHECK(periods[1].lc_cycles == 32);
    CHECK(periods[2].lc_cycles == 31);
}

TEST(correction_opposes_the_judged_error) {
    // Periods 1% short (LC fast) are followed by DN, then the loop dithers
    auto periods = run(14, {-1});
    for (size_t i = 0; i < 6; ++i) periods[i].length = 9.9e-9;
    for (size_t i = 0; i < periods.size(); ++i) periods[i].vctrl = 0.9 - 1e-3 * i;
    auto report = check_correction(periods, 10e-9, 1);
    CHECK(report.count_ok);
    CHECK(report.sign_ok);
    CHECK(report.judged == 12);
    CHECK(report.outside == 5);
}

TEST(correction_of_the_wrong_sign_fails) {
    auto periods = run(14, {1});
    for (auto& period : periods) period.length = 9.9e-9;
    CHECK(!check_correction(periods, 10e-9, 1).sign_ok);

    // inside the 0.2% dead band either decision passes
    for (auto& period : periods) period.length = 9.985e-9;
    CHECK(check_correction(periods, 10e-9, 1).sign_ok);
    for (auto& period : periods) period.length = 9.975e-9;
    CHECK(!check_correction(periods, 10e-9, 1).sign_ok);

    // a slow LC needs UP: DN there fails, UP passes
    auto slow = run(14, {-1});
    for (auto& period : slow) period.length = 10.1e-9;
    CHECK(!check_correction(slow, 10e-9, 1).sign_ok);
    auto slow_up = run(14, {1});
    for (auto& period : slow_up) period.length = 10.1e-9;
    CHECK(check_correction(slow_up, 10e-9, 1).sign_ok);
}

TEST(correction_needs_vctrl_to_follow) {
    auto periods = run(14, {-1});
    for (auto& period : periods) period.vctrl = 0.9;
    CHECK(!check_correction(periods, 10e-9, 1).sign_ok);
}

TEST(correction_needs_counts_and_length) {
    auto periods = run(14, {1, -1});
    periods[8].lc_cycles = 33;
    CHECK(!check_correction(periods, 10e-9, 1).count_ok);
    CHECK(!check_correction(run(8, {1, -1}), 10e-9, 1).count_ok);
    CHECK_THROWS(check_correction(run(14, {1, -1}), 0.0, 1));
}

TEST(ramp_crossings_pair_each_release) {
    std::vector<double> releases{0, 12e-9, 24e-9, 36e-9, 48e-9};
    std::vector<double> passes{3e-9, 10e-9, 22.5e-9, 34e-9, 46e-9};
    auto times = ramp_crossings(releases, passes, 1);
    CHECK(times.size() == 2);
    CHECK_NEAR(times[0], 10.5e-9, 1e-15);
    CHECK_NEAR(times[1], 10e-9, 1e-15);
    // a pass before mid-period belongs to the previous ramp
    auto all = ramp_crossings(releases, passes, 0);
    CHECK_NEAR(all[0], 10e-9, 1e-15);
}

TEST(ramp_that_never_crosses_fails) {
    std::vector<double> releases{0, 12e-9, 24e-9, 36e-9, 48e-9};
    CHECK_THROWS(ramp_crossings(releases, {10e-9, 22.5e-9}, 0));
    CHECK_THROWS(ramp_crossings({0, 12e-9, 24e-9}, {10e-9}, 0));
}

TEST(flip_between_the_last_down_and_first_up) {
    // lengths rise by 10 ps a period; decision i judges length i - 1
    std::vector<Period> periods;
    for (size_t i = 0; i < 40; ++i) {
        Period period;
        period.length = 9.8e-9 + 10e-12 * i;
        periods.push_back(period);
    }
    for (size_t i = 1; i < periods.size(); ++i) periods[i].decision = periods[i - 1].length > 10.005e-9 ? 1 : -1;
    CHECK_NEAR(flip_period(periods, 2), 10.005e-9, 1e-15);

    // a falling sweep gives the same flip
    std::reverse(periods.begin(), periods.end());
    for (size_t i = 1; i < periods.size(); ++i) periods[i].decision = periods[i - 1].length > 10.005e-9 ? 1 : -1;
    CHECK_NEAR(flip_period(periods, 2), 10.005e-9, 1e-15);
}

TEST(flip_needs_both_decisions) {
    auto periods = run(30, {1});
    CHECK_THROWS(flip_period(periods, 2));
    auto empty = run(30, {0});
    CHECK_THROWS(flip_period(empty, 2));
}
