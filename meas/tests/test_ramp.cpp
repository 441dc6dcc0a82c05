// ----------------------------------------------------------------------------
// test_ramp.cpp : ramp crossings, trim law, flip search and tempco
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <map>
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
// other ramp; it charges toward 1.8 V with tau = 25 ns. Gate B stays low until
// 1.45 ns and then rises. Mux gate A falls at 6.02 ns and mux gate B rises at
// 6.05 ns, when RACT leaves the judged ramp, held above VTH, for the fresh one.
struct RampWaves {
    std::vector<double> t, ckr, ract, vth, gate_a, gate_b, mux_a, mux_b;
};

RampWaves ramp_waves(double tau, double vth_level, double swap = 6.05e-9) {
    RampWaves w;
    for (double x = 0.0; x <= 20e-9; x += 5e-12) {
        w.t.push_back(x);
        w.ckr.push_back(x < 6e-9 ? edge(x, 1e-9, 0.0, 1.8) : edge(x, 6e-9, 1.8, 0.0));
        w.gate_a.push_back(edge(x, 1.4e-9, 1.8, 0.0));
        w.gate_b.push_back(edge(x, 1.45e-9, 0.0, 1.8));
        w.mux_a.push_back(edge(x, swap - 30e-12, 1.8, 0.0));
        w.mux_b.push_back(edge(x, swap, 0.0, 1.8));
        double start = 1.41e-9;
        double fresh = x > start ? 1.8 * (1.0 - std::exp(-(x - start) / tau)) : 0.0;
        w.ract.push_back(x < swap + 10e-12 ? vth_level + 0.05 : fresh);
        w.vth.push_back(vth_level);
    }
    return w;
}

Crossing crossing_of(const RampWaves& w, bool swapped = false) {
    return swapped ? ramp_crossing(w.t, w.ckr, w.gate_b, w.gate_a, w.mux_b, w.mux_a, w.ract, w.vth, 0.9)
                   : ramp_crossing(w.t, w.ckr, w.gate_a, w.gate_b, w.mux_a, w.mux_b, w.ract, w.vth, 0.9);
}

}  // namespace

TEST(ramp_crossing_matches_the_rc_law) {
    double tau = 25e-9, level = 0.6;
    auto w = ramp_waves(tau, level);
    auto result = crossing_of(w);
    double expected = tau * std::log(1.8 / (1.8 - level));
    // gate A crosses 0.9 V at 1.41 ns, where the ramp starts
    CHECK_NEAR(result.time, expected, 0.5e-12);
    CHECK_NEAR(result.slope, (1.8 - level) / tau, 0.01 * (1.8 - level) / tau);
    // the same with the steering and mux gates swapped
    CHECK_NEAR(crossing_of(w, true).time, expected, 0.5e-12);
}

TEST(ramp_crossing_waits_for_a_late_mux_swap) {
    double tau = 25e-9, level = 0.6;
    // the held ramp stays on RACT until the mux swaps 0.8 ns after the CKR fall
    auto late = ramp_waves(tau, level, 6.8e-9);
    CHECK_NEAR(crossing_of(late).time, tau * std::log(1.8 / (1.8 - level)), 0.5e-12);
    // a swap 2.5 ns late is refused
    CHECK_THROWS(crossing_of(ramp_waves(tau, level, 8.5e-9)));
}

TEST(ramp_crossing_ignores_a_shallow_dip_before_the_swap) {
    // the held ramp lies 0.03 mV above VTH, dips to 0.01 mV below it between
    // 6.1 and 6.2 ns and comes back, and the mux swaps at 6.5 ns, as at ss and
    // -40 C; the crossing is the fresh ramp's, in either order of the gates
    double tau = 25e-9, level = 0.6;
    auto w = ramp_waves(tau, level, 6.5e-9);
    for (size_t i = 0; i < w.t.size(); ++i) {
        if (w.t[i] < 6.5e-9) w.ract[i] = level + 0.03e-3;
        if (w.t[i] >= 6.1e-9 && w.t[i] < 6.2e-9) w.ract[i] = level - 0.01e-3;
    }
    double expected = tau * std::log(1.8 / (1.8 - level));
    CHECK_NEAR(crossing_of(w).time, expected, 0.5e-12);
    CHECK_NEAR(crossing_of(w, true).time, expected, 0.5e-12);
}

TEST(ramp_crossing_refuses_bad_waves) {
    auto w = ramp_waves(25e-9, 0.6);
    auto bad = w;
    for (auto& v : bad.vth) v = 1.9;  // never crossed
    CHECK_THROWS(crossing_of(bad));
    bad = w;
    for (auto& v : bad.vth) v = 0.05;  // no fresh ramp below VTH after the swap
    CHECK_THROWS(crossing_of(bad));
    std::vector<double> flat(w.t.size(), 0.0);
    bad = w;
    bad.ckr = flat;
    CHECK_THROWS(crossing_of(bad));
    bad = w;
    bad.gate_a = bad.gate_b = flat;
    CHECK_THROWS(crossing_of(bad));
    // mux gates that never rise
    bad = w;
    bad.mux_a = bad.mux_b = flat;
    CHECK_THROWS(crossing_of(bad));
    // mux gate rising but RACT still on the held ramp: a mux that never swaps
    bad = w;
    for (size_t i = 0; i < bad.t.size(); ++i)
        if (bad.t[i] < 9e-9) bad.ract[i] = 0.65;
    CHECK_THROWS(crossing_of(bad));
    bad = w;
    bad.ract.pop_back();
    CHECK_THROWS(crossing_of(bad));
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

TEST(tempco_counts_the_trimmed_offset_and_widens_by_half_a_step) {
    // trimmed point at 10.05 ns, so 0.4975% slow of 10 ns; cold runs 0.5%
    // fast of it and hot 0.3% slow
    std::vector<TempcoPoint> points{{27, 1.8, 10.05e-9}, {-40, 1.8, 10.05e-9 / 1.005},
                                    {125, 1.8, 10.05e-9 / 0.997}, {27, 1.71, 10.05e-9}};
    auto report = tempco_report(points, 27, 1.8, 0.2, 10e-9);
    double trimmed = 10.0 / 10.05;
    CHECK_NEAR(report.error_pct[0], (trimmed - 1.0) * 100.0, 1e-9);
    CHECK_NEAR(report.error_pct[1], (trimmed * 1.005 - 1.0) * 100.0, 1e-9);
    CHECK_NEAR(report.error_pct[2], (trimmed * 0.997 - 1.0) * 100.0, 1e-9);
    CHECK_NEAR(report.max_pct, (trimmed * 1.005 - 1.0) * 100.0 + 0.2, 1e-9);
    CHECK_NEAR(report.min_pct, (trimmed * 0.997 - 1.0) * 100.0 - 0.2, 1e-9);
    CHECK_NEAR(report.max_pct, 0.2, 1e-3);
    CHECK_NEAR(report.min_pct, -0.9965, 1e-3);
}

TEST(tempco_probe_trim_left_one_percent_off_fails_the_row) {
    // a trim that settled 1.2% slow with no drift at all must fail freq_error,
    // which a reference taken as its own target would hide
    std::vector<TempcoPoint> points{{27, 1.8, 10.12e-9}, {-40, 1.71, 10.12e-9}, {125, 1.89, 10.12e-9}};
    auto report = tempco_report(points, 27, 1.8, 0.2, 10e-9);
    CHECK(report.min_pct < -1.0);
    CHECK(report.max_pct < 0.0);
}

TEST(tempco_refuses_a_missing_reference) {
    CHECK_THROWS(tempco_report({{-40, 1.8, 10e-9}}, 27, 1.8, 0.2, 10e-9));
    CHECK_THROWS(tempco_report({{27, 1.8, 10e-9}, {27, 1.8, 10e-9}}, 27, 1.8, 0.2, 10e-9));
    CHECK_THROWS(tempco_report({{27, 1.8, 10e-9}}, 27, 1.8, -0.1, 10e-9));
    CHECK_THROWS(tempco_report({{27, 1.8, 10e-9}}, 27, 1.8, 0.2, 0.0));
    CHECK_THROWS(tempco_report({}, 27, 1.8, 0.2, 10e-9));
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
    CHECK_THROWS(commands()["ramp-tempco"].run({empty, "27", "1.8", "0.2", "10e-9"}, sink));
    auto points = folder.write("points.txt", "27 1.8 10.0e-9\n");
    CHECK_THROWS(commands()["ramp-tempco"].run({points, "27", "1.8", "0.2"}, sink));
    CHECK_THROWS(commands()["ramp-tempco"].run({points, "27", "1.8", "0.2", "ten"}, sink));
    CHECK_THROWS(commands()["ramp-trim"].run({"10e-9", "0.9", folder.path("table.txt"),
                                              "/nonexistent/a.txt", "/nonexistent/b.txt"},
                                             sink));
}

namespace {

// Printed figures by name, the last of a repeated name kept; '#' lines skipped
std::map<std::string, double> figures(const std::string& printed) {
    std::map<std::string, double> found;
    std::istringstream lines(printed);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("#", 0) == 0) continue;
        std::istringstream fields(line);
        std::string name, equals;
        double value;
        if (fields >> name >> equals >> value && equals == "=") found[name] = value;
    }
    return found;
}

// A ramp run as the ramp bench writes it, crossing after tau ln(1.8 / 1.2)
std::string ramp_run(double tau) {
    auto w = ramp_waves(tau, 0.6);
    std::ostringstream text;
    text << "time v(ckr) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb) v(ract) v(vth)\n";
    for (size_t i = 0; i < w.t.size(); ++i)
        text << w.t[i] << " " << w.ckr[i] << " " << w.gate_a[i] << " " << w.gate_b[i] << " " << w.mux_a[i] << " "
             << w.mux_b[i] << " " << w.ract[i] << " " << w.vth[i] << "\n";
    return text.str();
}

std::string lines_of(const std::vector<std::string>& rows, bool reversed) {
    std::string text;
    if (reversed)
        for (auto row = rows.rbegin(); row != rows.rend(); ++row) text += *row + "\n";
    else
        for (const auto& row : rows) text += row + "\n";
    return text;
}

}  // namespace

TEST(ramp_tempco_command_known_answer_in_either_order) {
    test::Folder folder;
    // Reference 10 ns at 27 C and 1.8 V; -40 C runs 0.5% fast and 125 C 0.3% slow
    std::vector<std::string> rows{"27 1.8 10e-9", "-40 1.8 9.950248756e-9", "125 1.71 10.03009027e-9"};
    for (bool reversed : {false, true}) {
        auto points = folder.write("points.txt", "# temp vdd period\n" + lines_of(rows, reversed));
        std::ostringstream out;
        commands().at("ramp-tempco").run({points, "27", "1.8", "0.25", "10e-9"}, out);
        auto found = figures(out.str());
        CHECK_NEAR(found["err_max_pct"], 0.75, 1e-5);
        CHECK_NEAR(found["err_min_pct"], -0.55, 1e-5);
        CHECK_NEAR(found["centre_offset_pct"], -0.1, 1e-5);
        // Every point is printed with the half step either side
        size_t printed = 0;
        std::istringstream lines(out.str());
        for (std::string line; std::getline(lines, line);) printed += line.rfind("err_pct = ", 0) == 0;
        CHECK(printed == 6);
    }
}

TEST(ramp_tempco_command_refuses_garbled_input) {
    test::Folder folder;
    auto two_columns = folder.write("two.txt", "27 10e-9\n-40 9.9e-9\n");
    auto words = folder.write("words.txt", "27 1.8 ten\n");
    auto no_reference = folder.write("no_reference.txt", "-40 1.8 9.9e-9\n125 1.8 10.1e-9\n");
    auto twice = folder.write("twice.txt", "27 1.8 10e-9\n27 1.8 10.1e-9\n");
    auto negative = folder.write("negative.txt", "27 1.8 10e-9\n-40 1.8 -9.9e-9\n");
    std::ostringstream out;
    auto& tempco = commands().at("ramp-tempco");
    for (const auto& file : {two_columns, words, no_reference, twice, negative})
        CHECK_THROWS(tempco.run({file, "27", "1.8", "0.25", "10e-9"}, out));
    CHECK_THROWS(tempco.run({folder.path("missing.txt"), "27", "1.8", "0.25"}, out));
    CHECK(out.str().empty());
}

TEST(ramp_steps_command_known_answer_in_either_order) {
    test::Folder folder;
    // Codes 10, 11 and 13 step by 0.4%; codes 40 and 41 by 0.99%, the worst pair
    std::vector<std::string> files{folder.write("ramp_code_10.txt", ramp_run(25e-9)),
                                   folder.write("ramp_code_11.txt", ramp_run(25.1e-9)),
                                   folder.write("ramp_code_13.txt", ramp_run(26e-9)),
                                   folder.write("ramp_code_40.txt", ramp_run(30e-9)),
                                   folder.write("ramp_code_41.txt", ramp_run(30.3e-9))};
    for (bool reversed : {false, true}) {
        std::vector<std::string> args{"trim", "0.9", folder.path("table.txt")};
        if (reversed) args.insert(args.end(), files.rbegin(), files.rend());
        else args.insert(args.end(), files.begin(), files.end());
        std::ostringstream out;
        commands().at("ramp-steps").run(args, out);
        auto found = figures(out.str());
        CHECK(found.size() == 3);
        CHECK_NEAR(found["trim_step_pct"], (1.0 - 30.0 / 30.3) * 100.0, 1e-3);
        CHECK_NEAR(found["trim_step_code"], 40, 0);
        CHECK_NEAR(found["trim_step_pairs"], 2, 0);
    }
    // The written table is the input of ramp-pick
    char target[32];
    std::snprintf(target, sizeof target, "%.9g", 30e-9 * std::log(1.5));
    std::ostringstream pick;
    commands().at("ramp-pick").run({folder.path("table.txt"), target, "0"}, pick);
    CHECK(figures(pick.str())["code"] == 40);
}

TEST(ramp_steps_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto code_10 = folder.write("ramp_code_10.txt", ramp_run(25e-9));
    auto code_12 = folder.write("ramp_code_12.txt", ramp_run(25.2e-9));
    auto unnamed = folder.write("ramp_11.txt", ramp_run(25.1e-9));
    auto garbled = folder.write("ramp_code_11.txt",
                                "time v(ckr) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb) v(ract) v(vth)\n0 0 0 0 0 0 zero\n");
    // a run written before the mux gates were saved
    std::string no_mux_text;
    {
        std::istringstream rows(ramp_run(25.1e-9));
        for (std::string line; std::getline(rows, line);) {
            std::istringstream fields(line);
            std::vector<std::string> words;
            for (std::string word; fields >> word;) words.push_back(word);
            no_mux_text += words[0] + " " + words[1] + " " + words[2] + " " + words[3] + " " + words[6] + " " +
                           words[7] + "\n";
        }
    }
    auto no_mux = folder.write("ramp_code_11.old", no_mux_text);
    auto table = folder.path("table.txt");
    std::ostringstream out;
    auto& steps = commands().at("ramp-steps");
    CHECK_THROWS(steps.run({"trim", "0.9", table, code_10, code_12}, out));   // no adjacent pair
    CHECK_THROWS(steps.run({"trim", "0.9", table, code_10, unnamed}, out));
    CHECK_THROWS(steps.run({"trim", "0.9", table, code_10, garbled}, out));
    CHECK_THROWS(steps.run({"trim", "0.9", table, code_10, no_mux}, out));
    CHECK_THROWS(steps.run({"trim", "0.9", table, code_10, folder.path("ramp_code_11.missing")}, out));
    CHECK_THROWS(steps.run({"trim", "0.9", table}, out));
    CHECK(out.str().empty());
}

TEST(ramp_pick_command_known_answer_in_either_order) {
    test::Folder folder;
    // A geometric law from 8 ns at code 0 to 8 ns x 1.005^127 at code 127: 10 ns
    // falls at code 44.74, so 45; with 0.1 ns of offset 10.1 ns falls at 46.73, so 47
    char top[64];
    std::snprintf(top, sizeof top, "127 %.9g 1e8", 8e-9 * std::pow(1.005, 127));
    std::vector<std::string> rows{"0 8e-9 1e8", top};
    for (bool reversed : {false, true}) {
        auto table = folder.write("table.txt", "# code crossing_s slope_v_per_s\n" + lines_of(rows, reversed));
        std::ostringstream out;
        commands().at("ramp-pick").run({table, "10e-9", "0"}, out);
        auto found = figures(out.str());
        CHECK_NEAR(found["code"], 45, 0);
        CHECK_NEAR(found["crossing"], 8e-9 * std::pow(1.005, 45), 1e-13);
        std::ostringstream offset;
        commands().at("ramp-pick").run({table, "10e-9", "0.1e-9"}, offset);
        CHECK_NEAR(figures(offset.str())["code"], 47, 0);
    }
}

TEST(ramp_pick_command_refuses_garbled_input) {
    test::Folder folder;
    auto one_row = folder.write("one.txt", "0 8e-9 1e8\n");
    auto fractional = folder.write("fractional.txt", "0 8e-9 1e8\n12.5 9e-9 1e8\n");
    auto beyond = folder.write("beyond.txt", "0 8e-9 1e8\n128 15e-9 1e8\n");
    auto short_row = folder.write("short.txt", "0 8e-9\n127 15e-9\n");
    auto zero = folder.write("zero.txt", "0 0 1e8\n127 15e-9 1e8\n");
    std::ostringstream out;
    auto& pick = commands().at("ramp-pick");
    for (const auto& file : {one_row, fractional, beyond, short_row, zero})
        CHECK_THROWS(pick.run({file, "10e-9", "0"}, out));
    CHECK_THROWS(pick.run({folder.path("missing.txt"), "10e-9", "0"}, out));
    CHECK_THROWS(pick.run({one_row, "10e-9"}, out));
    CHECK(out.str().empty());
}

TEST(ramp_trim_command_known_answer_in_either_order) {
    test::Folder folder;
    // Crossings grow with tau; the 0.99% step sits first in one run and last
    // in the other, with a 0.4% step beside it
    for (bool reversed : {false, true}) {
        std::vector<double> taus = reversed ? std::vector<double>{25e-9, 25.1e-9, 25.35e-9}
                                            : std::vector<double>{25e-9, 25.25e-9, 25.35e-9};
        std::vector<std::string> args{"10e-9", "0.9", folder.path("table.txt")};
        for (size_t code = 0; code < taus.size(); ++code)
            args.push_back(folder.write("code_" + std::to_string(code) + ".txt", ramp_run(taus[code])));
        std::ostringstream out;
        commands().at("ramp-trim").run(args, out);
        auto found = figures(out.str());
        double worst = reversed ? 1.0 - 25.1 / 25.35 : 1.0 - 25.0 / 25.25;
        CHECK_NEAR(found["trim_step_pct"], worst * 100.0, 2e-3);
        CHECK_NEAR(found["worst_step_code"], reversed ? 1 : 0, 0);
        CHECK_NEAR(found["crossing_span_ratio"], 25.35 / 25.0, 1e-4);
        CHECK_NEAR(found["reversals"], 0, 0);
        CHECK_NEAR(found["code_nominal"], 0, 0);
        CHECK_NEAR(found["crossing_nominal_ns"], 25.0 * std::log(1.5), 0.02);
    }
    // A code that crosses earlier than the one below it is a reversal
    std::vector<std::string> args{"10e-9", "0.9", folder.path("table.txt"),
                                  folder.write("up.txt", ramp_run(25.2e-9)), folder.write("down.txt", ramp_run(25e-9))};
    std::ostringstream out;
    commands().at("ramp-trim").run(args, out);
    CHECK_NEAR(figures(out.str())["reversals"], 1, 0);
}

TEST(ramp_trim_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", ramp_run(25e-9));
    auto garbled = folder.write("garbled.txt", "time v(ckr) v(xr.ga) v(xr.gb) v(ract) v(vth)\n0 0 0 0 0 zero\n");
    auto no_gate = folder.write("no_gate.txt", "time v(ckr) v(ract) v(vth)\n0 0 0 0.6\n1e-9 1.8 0.1 0.6\n");
    auto table = folder.path("table.txt");
    std::ostringstream out;
    auto& trim = commands().at("ramp-trim");
    CHECK_THROWS(trim.run({"10e-9", "0.9", table, good}, out));
    CHECK_THROWS(trim.run({"10e-9", "0.9", table, good, garbled}, out));
    CHECK_THROWS(trim.run({"10e-9", "0.9", table, good, no_gate}, out));
    CHECK_THROWS(trim.run({"10e-9", "0.9", table, good, folder.path("missing.txt")}, out));
    CHECK_THROWS(trim.run({"10e-9", "0.9", folder.path("no/such/folder/table.txt"), good, good}, out));
    CHECK(out.str().empty());
}

// ----------------------------------------------------------------------------
// Trim reach
// ----------------------------------------------------------------------------

TEST(spare_codes_known_answers) {
    CHECK(spare_codes(59) == 59);
    CHECK(spare_codes(100) == 27);
    CHECK(spare_codes(126) == 1);
    CHECK(spare_codes(1) == 1);
    CHECK_THROWS(spare_codes(-1));
    CHECK_THROWS(spare_codes(128));
}

TEST(spare_codes_fewest_in_either_order) {
    for (auto codes : {std::vector<std::string>{"30", "120"}, std::vector<std::string>{"120", "30"}}) {
        std::vector<std::string> args{"tempco.cross_spare_codes"};
        args.insert(args.end(), codes.begin(), codes.end());
        std::ostringstream out;
        commands().at("ramp-spare").run(args, out);
        CHECK(out.str() == "cross_spare_codes = 7\n");
    }
}

TEST(spare_codes_probe_trim_at_either_end_fails_the_row) {
    // a trim railed at code 0 or 127, as the crossings of passives against
    // transistors gave on the ramp of the first loop, must fail min 2
    for (const char* code : {"0", "127"}) {
        std::ostringstream out;
        commands().at("ramp-spare").run({"tempco.trim_spare_codes", code}, out);
        CHECK(test::figures(out.str())["trim_spare_codes"] < 2);
    }
}

TEST(spare_codes_refuses_missing_or_garbled_codes) {
    auto& spare = commands().at("ramp-spare");
    std::ostringstream out;
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes"}, out));
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes", "12.5"}, out));
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes", "128"}, out));
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes", "-3"}, out));
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes", "code"}, out));
    CHECK_THROWS(spare.run({"tempco.trim_spare_codes", ""}, out));
    CHECK(out.str().empty());
}

// ----------------------------------------------------------------------------
// Flips from held differences
// ----------------------------------------------------------------------------

namespace {

// Three judged edges at PERIOD: A at the first and third when a_first, each
// lead the ramp's slope times its distance from its flip, plus a drift per edge
HeldRun held_run(double period, double flip_a, double flip_b, bool a_first, double drift = 0.0,
                 double slope = 47e6, double slope_b = 47e6) {
    HeldRun run{period, {}, {}};
    for (int edge = 0; edge < 3; ++edge) {
        bool is_a = (edge % 2 == 0) == a_first;
        run.lead[edge] = is_a ? slope * (period - flip_a) : slope_b * (period - flip_b);
        run.lead[edge] += drift * (edge - 1);
        run.ph[edge] = is_a ? 1.8 : 0.0;
    }
    return run;
}

}  // namespace

TEST(held_flips_recover_both_flips_from_two_runs) {
    for (bool a_first : {true, false}) {
        auto flips = held_flips(held_run(10.27e-9, 10.271e-9, 10.273e-9, a_first),
                                held_run(10.2716e-9, 10.271e-9, 10.273e-9, a_first), 0.9);
        CHECK_NEAR(flips.flip_a, 10.271e-9, 1e-16);
        CHECK_NEAR(flips.flip_b, 10.273e-9, 1e-16);
        CHECK_NEAR(flips.slope, 47e6, 1.0);
    }
}

TEST(held_flips_cancel_a_linear_drift_of_vth) {
    // 30 uV a period, as four settling periods leave at tt, would be 0.6 ps
    auto flips = held_flips(held_run(10.27e-9, 10.272e-9, 10.272e-9, false, 30e-6),
                            held_run(10.275e-9, 10.272e-9, 10.272e-9, false, 30e-6), 0.9);
    CHECK_NEAR((flips.flip_a - flips.flip_b) * 1e12, 0.0, 1e-6);
}

TEST(held_flips_probe_stopped_clock_fails) {
    // a stopped phase judges one ramp at every edge
    auto run = held_run(10.27e-9, 10.271e-9, 10.273e-9, true);
    for (double& ph : run.ph) ph = 1.8;
    CHECK_THROWS(held_flips(run, held_run(10.275e-9, 10.271e-9, 10.273e-9, true), 0.9));
}

TEST(held_flips_probe_dead_or_one_sided_ramp_fails) {
    // ramp B stuck: its held difference does not move with the period
    CHECK_THROWS(held_flips(held_run(10.27e-9, 10.271e-9, 10.273e-9, true, 0.0, 47e6, 0.0),
                            held_run(10.275e-9, 10.271e-9, 10.273e-9, true, 0.0, 47e6, 0.0), 0.9));
    // ramp B charging at a third of A's rate
    CHECK_THROWS(held_flips(held_run(10.27e-9, 10.271e-9, 10.273e-9, true, 0.0, 47e6, 15e6),
                            held_run(10.275e-9, 10.271e-9, 10.273e-9, true, 0.0, 47e6, 15e6), 0.9));
    // both runs at one period give no slope
    CHECK_THROWS(held_flips(held_run(10.27e-9, 10.271e-9, 10.273e-9, true),
                            held_run(10.27e-9, 10.271e-9, 10.273e-9, true), 0.9));
}

TEST(held_command_reads_two_runs_and_refuses_others) {
    test::Folder folder;
    auto path = folder.write("held.txt", "10.27e-9 -1e-4 -2e-4 -1e-4 1.8 0 1.8\n"
                                         "10.28e-9 3.7e-4 2.7e-4 3.7e-4 1.8 0 1.8\n");
    std::ostringstream out;
    commands().at("ramp-held").run({path, "0.9"}, out);
    auto figures = test::figures(out.str());
    CHECK(figures.count("ab_ps") == 1);
    CHECK(figures["ab_ps"] < 0.0);
    auto one = folder.write("held_one.txt", "10.27e-9 -1e-4 -2e-4 -1e-4 1.8 0 1.8\n");
    CHECK_THROWS(commands().at("ramp-held").run({one, "0.9"}, out));
}
