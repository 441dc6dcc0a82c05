// ----------------------------------------------------------------------------
// test_ramp.cpp : ramp crossings, trim law, flip search and tempco
// ----------------------------------------------------------------------------
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_ramp.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

// Linear edge of 20 ps from a to b starting at t0
double edge(double x, double t0, double a, double b) {
    if (x <= t0) return a;
    if (x >= t0 + 20e-12) return b;
    return a + (b - a) * (x - t0) / 20e-12;
}

// CKR high from 1 to 6 ns. Steering gate A falls at 1.4 ns, which releases the
// other ramp; it charges toward 1.8 V with tau = 25 ns and shows on RACT after
// the CKR fall; before that RACT holds the judged ramp, above VTH. Gate B stays
// low until 1.45 ns and then rises.
void ramp_waves(double tau, double vth_level, std::vector<double>& t, std::vector<double>& ckr,
                std::vector<double>& ract, std::vector<double>& vth, std::vector<double>& gate_a,
                std::vector<double>& gate_b) {
    for (double x = 0.0; x <= 20e-9; x += 5e-12) {
        t.push_back(x);
        ckr.push_back(x < 6e-9 ? edge(x, 1e-9, 0.0, 1.8) : edge(x, 6e-9, 1.8, 0.0));
        gate_a.push_back(edge(x, 1.4e-9, 1.8, 0.0));
        gate_b.push_back(edge(x, 1.45e-9, 0.0, 1.8));
        double start = 1.41e-9;
        double fresh = x > start ? 1.8 * (1.0 - std::exp(-(x - start) / tau)) : 0.0;
        ract.push_back(x < 6e-9 ? vth_level + 0.05 : fresh);
        vth.push_back(vth_level);
    }
}

}  // namespace

TEST(ramp_crossing_matches_the_rc_law) {
    std::vector<double> t, ckr, ract, vth, gate_a, gate_b;
    double tau = 25e-9, level = 0.6;
    ramp_waves(tau, level, t, ckr, ract, vth, gate_a, gate_b);
    auto result = ramp_crossing(t, ckr, gate_a, gate_b, ract, vth, 0.9);
    double expected = tau * std::log(1.8 / (1.8 - level));
    // gate A crosses 0.9 V at 1.41 ns, where the ramp starts
    CHECK_NEAR(result.time, expected, 0.5e-12);
    CHECK_NEAR(result.slope, (1.8 - level) / tau, 0.01 * (1.8 - level) / tau);
    // the same with the gates swapped
    auto swapped = ramp_crossing(t, ckr, gate_b, gate_a, ract, vth, 0.9);
    CHECK_NEAR(swapped.time, expected, 0.5e-12);
}

TEST(ramp_crossing_waits_for_a_late_mux_swap) {
    std::vector<double> t, ckr, ract, vth, gate_a, gate_b;
    double tau = 25e-9, level = 0.6;
    ramp_waves(tau, level, t, ckr, ract, vth, gate_a, gate_b);
    // the held ramp stays on RACT for 0.8 ns after the CKR fall
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= 6e-9 && t[i] < 6.8e-9) ract[i] = level + 0.05;
    auto result = ramp_crossing(t, ckr, gate_a, gate_b, ract, vth, 0.9);
    CHECK_NEAR(result.time, tau * std::log(1.8 / (1.8 - level)), 0.5e-12);
    // a swap 2.5 ns late is refused
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= 6e-9 && t[i] < 8.5e-9) ract[i] = level + 0.05;
    CHECK_THROWS(ramp_crossing(t, ckr, gate_a, gate_b, ract, vth, 0.9));
}

TEST(ramp_crossing_refuses_bad_waves) {
    std::vector<double> t, ckr, ract, vth, gate_a, gate_b;
    ramp_waves(25e-9, 0.6, t, ckr, ract, vth, gate_a, gate_b);
    auto high = vth;
    for (auto& v : high) v = 1.9;  // never crossed
    CHECK_THROWS(ramp_crossing(t, ckr, gate_a, gate_b, ract, high, 0.9));
    auto low = vth;
    for (auto& v : low) v = 0.05;  // crossed before the mux swap
    CHECK_THROWS(ramp_crossing(t, ckr, gate_a, gate_b, ract, low, 0.9));
    std::vector<double> flat(t.size(), 0.0);
    CHECK_THROWS(ramp_crossing(t, flat, gate_a, gate_b, ract, vth, 0.9));
    CHECK_THROWS(ramp_crossing(t, ckr, flat, flat, ract, vth, 0.9));
    std::vector<double> shorter(ract.begin(), ract.end() - 1);
    CHECK_THROWS(ramp_crossing(t, ckr, gate_a, gate_b, shorter, vth, 0.9));
}

TEST(trim_summary_finds_the_worst_step_in_either_order) {
    // geometric 0.4% steps with one 0.8% step placed early, then late
    std::vector<double> early, late;
    double x = 8e-9, y = 8e-9;
    for (int code = 0; code < 128; ++code) {
        early.push_back(x);
        late.push_back(y);
        x *= code == 10 ? 1.008 : 1.004;
        y *= code == 100 ? 1.008 : 1.004;
    }
    auto first = trim_summary(early, 10e-9);
    auto second = trim_summary(late, 10e-9);
    CHECK_NEAR(first.worst_step_pct, (1.0 - 1.0 / 1.008) * 100.0, 1e-9);
    CHECK(first.worst_step_code == 10);
    CHECK(second.worst_step_code == 100);
    CHECK_NEAR(second.worst_step_pct, first.worst_step_pct, 1e-9);
    CHECK_NEAR(first.span, early.back() / early.front(), 1e-12);
    CHECK(first.reversals == 0);
    // code whose crossing is nearest 10 ns
    int nominal = first.nominal_code;
    CHECK(std::fabs(early[nominal] - 10e-9) <= std::fabs(early[nominal + 1] - 10e-9));
    CHECK(std::fabs(early[nominal] - 10e-9) <= std::fabs(early[nominal - 1] - 10e-9));
}

TEST(trim_summary_counts_a_reversal_as_a_step) {
    std::vector<double> table{10e-9, 10.04e-9, 9.99e-9, 10.08e-9};
    auto summary = trim_summary(table, 10e-9);
    CHECK(summary.reversals == 1);
    CHECK(summary.worst_step_code == 2);
    CHECK_NEAR(summary.worst_step_pct, (10.08 / 9.99 - 1.0) * 100.0 / (10.08 / 9.99), 1e-9);
    CHECK_THROWS(trim_summary(std::vector<double>{1e-9}, 1e-9));
    CHECK_THROWS(trim_summary(std::vector<double>{1e-9, -1e-9}, 1e-9));
}

TEST(adjacent_steps_use_only_neighbouring_codes) {
    // codes 15/16 step 0.6%, 40/41 step 0.3%; 16 and 40 are not neighbours
    std::map<int, double> early{{15, 9.0e-9}, {16, 9.0e-9 / 0.994}, {40, 10.0e-9}, {41, 10.03e-9}};
    auto summary = adjacent_steps(early);
    CHECK(summary.pairs == 2);
    CHECK(summary.worst_step_code == 15);
    CHECK_NEAR(summary.worst_step_pct, 0.6, 1e-9);
    std::map<int, double> late{{15, 9.0e-9}, {16, 9.027e-9}, {40, 10.0e-9}, {41, 10.0e-9 / 0.994}};
    CHECK(adjacent_steps(late).worst_step_code == 40);
    CHECK_THROWS(adjacent_steps({{3, 1e-9}, {5, 1e-9}}));
}

TEST(pick_code_interpolates_a_geometric_table) {
    // crossing 8 ns x 1.005^code, measured at a few codes only
    std::map<int, double> table;
    for (int code : {15, 16, 31, 32, 47, 48, 63, 64, 79, 80})
        table[code] = 8e-9 * std::pow(1.005, code);
    double predicted = 0.0;
    int code = pick_code(table, 10e-9, 0.0, predicted);
    int expected = static_cast<int>(std::lround(std::log(10.0 / 8.0) / std::log(1.005)));
    CHECK(code == expected);
    CHECK_NEAR(predicted, 8e-9 * std::pow(1.005, expected), 1e-15);
    // an offset of 0.2 ns moves the pick up by about 4 codes
    int shifted = pick_code(table, 10e-9, 0.2e-9, predicted);
    CHECK(shifted == static_cast<int>(std::lround(std::log(10.2 / 8.0) / std::log(1.005))));
    CHECK_THROWS(pick_code({{5, 1e-9}}, 1e-9, 0.0, predicted));
}

TEST(code_is_read_from_the_file_name) {
    CHECK(code_from_name("/run/ramp_code_57.txt") == 57);
    CHECK(code_from_name("ramp_code_0.txt") == 0);
    CHECK_THROWS(code_from_name("ramp_57.txt"));
    CHECK_THROWS(code_from_name("ramp_code_x.txt"));
    CHECK_THROWS(code_from_name("ramp_code_128.txt"));
}

TEST(rc_span_is_the_slope_ratio) {
    // slopes at one threshold go as 1/RC
    CHECK_NEAR(rc_span({2e7, 4e7, 3e7}), 2.0, 1e-12);
    CHECK_NEAR(rc_span({4e7, 2e7}), 2.0, 1e-12);
    CHECK_THROWS(rc_span({4e7}));
    CHECK_THROWS(rc_span({4e7, 0.0}));
}

TEST(flip_brackets_the_decision_step) {
    std::vector<Trial> trials{{10.0e-9, 0}, {10.4e-9, 1}, {10.2e-9, 1}, {10.1e-9, 0}, {10.15e-9, 1}};
    auto flip = flip_from_trials(trials);
    CHECK_NEAR(flip.below, 10.1e-9, 1e-18);
    CHECK_NEAR(flip.above, 10.15e-9, 1e-18);
    CHECK_NEAR(flip.estimate(), 10.125e-9, 1e-18);
    CHECK_NEAR(flip.width(), 0.05e-9, 1e-18);
}

TEST(flip_refuses_one_sided_or_crossed_trials) {
    CHECK_THROWS(flip_from_trials({{10e-9, 1}, {11e-9, 1}}));
    CHECK_THROWS(flip_from_trials({{10e-9, 0}, {11e-9, 0}}));
    CHECK_THROWS(flip_from_trials({{10e-9, 1}, {11e-9, 0}}));
    CHECK_THROWS(flip_from_trials({{10e-9, 0}, {11e-9, 2}}));
}

TEST(decision_curve_step_and_shelf) {
    // a single step between 10.002 and 10.004 ns
    auto step = decision_curve({{10.000e-9, 0.0}, {10.002e-9, 0.0}, {10.004e-9, 1.0}, {10.006e-9, 1.0}});
    CHECK_NEAR(step.half, 10.003e-9, 1e-18);
    CHECK_NEAR(step.window, 0.0, 0.0);
    CHECK(!step.shelf);
    // A and B flip 4 ps apart: two periods rest at 50%
    auto shelf = decision_curve({{10.006e-9, 1.0}, {10.000e-9, 0.0}, {10.002e-9, 0.5}, {10.004e-9, 0.5}});
    CHECK(shelf.shelf);
    CHECK_NEAR(shelf.half, 10.003e-9, 1e-18);
    CHECK(shelf.window > 0.0);
}

TEST(decision_curve_refuses_bad_sweeps) {
    CHECK_THROWS(decision_curve({{10e-9, 0.0}}));
    CHECK_THROWS(decision_curve({{10e-9, 0.0}, {11e-9, 0.5}}));
    CHECK_THROWS(decision_curve({{10e-9, 0.0}, {11e-9, 1.5}}));
    CHECK_THROWS(decision_curve({{10e-9, 0.0}, {11e-9, 1.0}, {12e-9, 0.0}}));
}

TEST(tempco_removes_the_residual_and_widens_by_half_a_step) {
    // trimmed point at 10.05 ns; cold runs 0.5% fast, hot 0.3% slow
    std::vector<TempcoPoint> points{{27, 1.8, 10.05e-9}, {-40, 1.8, 10.05e-9 / 1.005},
                                    {125, 1.8, 10.05e-9 / 0.997}, {27, 1.71, 10.05e-9}};
    auto report = tempco_report(points, 27, 1.8, 0.2);
    CHECK_NEAR(report.error_pct[0], 0.0, 1e-9);
    CHECK_NEAR(report.error_pct[1], 0.5, 1e-9);
    CHECK_NEAR(report.error_pct[2], -0.3, 1e-9);
    CHECK_NEAR(report.max_pct, 0.7, 1e-9);
    CHECK_NEAR(report.min_pct, -0.5, 1e-9);
    CHECK_NEAR(report.centre_offset_pct, -0.1, 1e-9);
}

TEST(tempco_refuses_a_missing_reference) {
    CHECK_THROWS(tempco_report({{-40, 1.8, 10e-9}}, 27, 1.8, 0.2));
    CHECK_THROWS(tempco_report({{27, 1.8, 10e-9}, {27, 1.8, 10e-9}}, 27, 1.8, 0.2));
    CHECK_THROWS(tempco_report({{27, 1.8, 10e-9}}, 27, 1.8, -0.1));
    CHECK_THROWS(tempco_report({}, 27, 1.8, 0.2));
}

TEST(pair_gives_the_flip_difference_in_either_order) {
    test::Folder folder;
    // first flips between 10.000 and 10.002 ns, second between 10.006 and 10.008 ns
    auto trials = folder.write("pair.txt", "# period first second\n"
                                         "10.000e-9 0 0\n10.002e-9 1 0\n10.006e-9 1 0\n"
                                         "10.008e-9 1 1\n10.020e-9 1 1\n9.9e-9 0 0\n");
    std::ostringstream out;
    commands()["ramp-pair"].run({"ab", trials}, out);
    CHECK(out.str().find("ab_first = 1.0001e-08") != std::string::npos);
    CHECK(out.str().find("ab_second = 1.0007e-08") != std::string::npos);
    CHECK(out.str().find("ab_ps = 6\n") != std::string::npos);
    CHECK(out.str().find("ab_width_ps = 2\n") != std::string::npos);
    auto swapped = folder.write("pair_swapped.txt", "10.000e-9 0 0\n10.002e-9 0 1\n10.006e-9 0 1\n"
                                                  "10.008e-9 1 1\n10.020e-9 1 1\n");
    std::ostringstream back;
    commands()["ramp-pair"].run({"ab", swapped}, back);
    CHECK(back.str().find("ab_first = 1.0007e-08") != std::string::npos);
    CHECK(back.str().find("ab_ps = 6\n") != std::string::npos);
}

TEST(pair_picks_the_worst_sample_in_either_order) {
    test::Folder folder;
    // flips 6 ps apart in one sample and 3 ps apart, the other way, in the other
    auto wide = folder.write("pair_wide.txt", "10.000e-9 0 0\n10.002e-9 1 0\n10.006e-9 1 0\n"
                                              "10.008e-9 1 1\n");
    auto narrow = folder.write("pair_narrow.txt", "10.000e-9 0 0\n10.001e-9 0 1\n10.003e-9 0 1\n"
                                                  "10.004e-9 1 1\n");
    std::ostringstream out;
    commands()["ramp-pair"].run({"ab", wide, narrow}, out);
    CHECK(out.str().find("ab_diff_ps_1 = -6\n") != std::string::npos);
    CHECK(out.str().find("ab_diff_ps_2 = 3\n") != std::string::npos);
    CHECK(out.str().find("ab_ps = 6\n") != std::string::npos);
    CHECK(out.str().find("ab_first") == std::string::npos);
    std::ostringstream back;
    commands()["ramp-pair"].run({"ab", narrow, wide}, back);
    CHECK(back.str().find("ab_diff_ps_1 = 3\n") != std::string::npos);
    CHECK(back.str().find("ab_ps = 6\n") != std::string::npos);
    auto garbled = folder.write("pair_garbled.txt", "10.000e-9 0 0\n10.002e-9 1 x\n");
    std::ostringstream sink;
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", wide, garbled}, sink));
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", wide, "/nonexistent/pair.txt"}, sink));
    CHECK_THROWS(commands()["ramp-pair"].run({"ab"}, sink));
}

TEST(pair_fails_on_a_stuck_decision) {
    test::Folder folder;
    std::ostringstream sink;
    auto stuck = folder.write("pair_stuck.txt", "10.000e-9 0 1\n10.002e-9 1 1\n10.004e-9 1 1\n");
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", stuck}, sink));
    auto stuck_low = folder.write("pair_stuck_low.txt", "10.000e-9 0 0\n10.002e-9 1 0\n");
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", stuck_low}, sink));
    auto garbled = folder.write("pair_garbled.txt", "10.000e-9 0 0\n10.002e-9 1 up\n");
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", garbled}, sink));
    auto short_row = folder.write("pair_short.txt", "10.000e-9 0\n10.002e-9 1\n");
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", short_row}, sink));
    CHECK_THROWS(commands()["ramp-pair"].run({"ab", "/nonexistent/pair.txt"}, sink));
}

TEST(ramp_commands_read_files_and_fail_on_garbage) {
    test::Folder folder;
    auto good = folder.write("flip.txt", "# period up\n10.0e-9 0\n10.2e-9 1\n10.1e-9 1\n");
    std::ostringstream out;
    commands()["ramp-flip"].run({"tempco.flip", good}, out);
    CHECK(out.str().find("flip = 1.005e-08") != std::string::npos);
    auto garbled = folder.write("garbled.txt", "10.0e-9 0\n10.2e-9 yes\n");
    std::ostringstream sink;
    CHECK_THROWS(commands()["ramp-flip"].run({"x", garbled}, sink));
    auto short_row = folder.write("short.txt", "10.0e-9\n");
    CHECK_THROWS(commands()["ramp-flip"].run({"x", short_row}, sink));
    CHECK_THROWS(commands()["ramp-flip"].run({"x", "/nonexistent/flip.txt"}, sink));
    auto empty = folder.write("empty.txt", "# nothing\n");
    CHECK_THROWS(commands()["ramp-tempco"].run({empty, "27", "1.8", "0.2"}, sink));
    CHECK_THROWS(commands()["ramp-trim"].run({"10e-9", "0.9", folder.path("table.txt"),
                                              "/nonexistent/a.txt", "/nonexistent/b.txt"},
                                             sink));
}
