// ----------------------------------------------------------------------------
// test_clock.cpp : clock high and low times, duty and setup margin
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_clock.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double vdd = 1.8;
const double edge = 40e-12;
const double step = 5e-12;

// Output high between each pair of times, with linear 40 ps edges centred on them
struct Wave {
    std::vector<double> t, v;
};

Wave pulses(const std::vector<std::pair<double, double>>& highs, double length) {
    Wave wave;
    auto count = static_cast<int>(std::lround(length / step));
    for (int k = 0; k <= count; ++k) {
        double x = k == count ? length : k * step;
        double y = 0.0;
        for (const auto& [rise, fall] : highs) {
            double up = std::clamp((x - rise) / edge + 0.5, 0.0, 1.0);
            double down = std::clamp((fall - x) / edge + 0.5, 0.0, 1.0);
            y = std::max(y, std::min(up, down));
        }
        wave.t.push_back(x);
        wave.v.push_back(vdd * y);
    }
    return wave;
}

// A clock of the given period and high time from first, count periods
std::vector<std::pair<double, double>> clock(double first, double period, double high, int count) {
    std::vector<std::pair<double, double>> highs;
    for (int i = 0; i < count; ++i) highs.push_back({first + i * period, first + i * period + high});
    return highs;
}

std::string table_text(const Wave& wave, const std::string& column) {
    std::ostringstream text;
    text << "time " << column << "\n";
    for (size_t i = 0; i < wave.t.size(); ++i) text << wave.t[i] << " " << wave.v[i] << "\n";
    return text.str();
}

}  // namespace

TEST(widths_of_a_clock_of_known_duty) {
    // 2.5 ns period, 45% high
    auto wave = pulses(clock(1e-9, 2.5e-9, 1.125e-9, 8), 22e-9);
    auto widths = clock_widths(wave.t, wave.v, vdd / 2, 0.0, 22e-9);
    CHECK(widths.high.size() == 8);
    CHECK(widths.low.size() == 7);
    CHECK_NEAR(minimum(widths.high), 1.125e-9, 1e-13);
    CHECK_NEAR(maximum(widths.high), 1.125e-9, 1e-13);
    CHECK_NEAR(minimum(widths.low), 1.375e-9, 1e-13);

    auto duty = duty_error(wave.t, wave.v, vdd / 2, 0.0, 22e-9);
    CHECK(duty.periods == 7);
    CHECK_NEAR(duty.worst_error, 0.05, 1e-6);
    CHECK_NEAR(duty.mean_period, 2.5e-9, 1e-13);
}

TEST(widths_keep_only_phases_inside_the_window) {
    auto wave = pulses(clock(1e-9, 2.5e-9, 1.25e-9, 8), 22e-9);
    // From 2 ns the first high phase has no rise inside, so it is not counted
    auto widths = clock_widths(wave.t, wave.v, vdd / 2, 2e-9, 22e-9);
    CHECK(widths.high.size() == 7);
    CHECK(widths.low.size() == 7);
}

TEST(a_glitch_is_the_least_high_time_in_either_order) {
    auto early = clock(1e-9, 2.5e-9, 1.25e-9, 6);
    auto late = early;
    early[1] = {early[1].first, early[1].first + 0.3e-9};
    late[4] = {late[4].first, late[4].first + 0.3e-9};
    for (const auto& highs : {early, late}) {
        auto wave = pulses(highs, 18e-9);
        auto widths = clock_widths(wave.t, wave.v, vdd / 2, 0.0, 18e-9);
        CHECK_NEAR(minimum(widths.high), 0.3e-9, 1e-13);
        CHECK_NEAR(minimum(widths.low), 1.25e-9, 1e-13);
        CHECK_NEAR(duty_error(wave.t, wave.v, vdd / 2, 0.0, 18e-9).worst_error, 0.5 - 0.3 / 2.5, 1e-6);
    }
}

TEST(a_dropout_is_the_least_low_time_in_either_order) {
    // A 0.2 ns low gap splits one high phase, early or late in the run
    for (int split : {1, 4}) {
        auto highs = clock(1e-9, 2.5e-9, 1.25e-9, 6);
        double rise = highs[split].first;
        highs[split] = {rise, rise + 0.5e-9};
        highs.insert(highs.begin() + split + 1, {rise + 0.7e-9, rise + 1.25e-9});
        auto wave = pulses(highs, 18e-9);
        auto widths = clock_widths(wave.t, wave.v, vdd / 2, 0.0, 18e-9);
        CHECK_NEAR(minimum(widths.low), 0.2e-9, 1e-13);
        CHECK_NEAR(minimum(widths.high), 0.5e-9, 1e-13);
        CHECK_NEAR(duty_error(wave.t, wave.v, vdd / 2, 0.0, 18e-9).worst_error, 0.5 / 0.7 - 0.5, 1e-6);
    }
}

TEST(duty_error_takes_the_worst_period_in_either_order) {
    // One period at 47% and one at 54%, in both orders; the worst is 4%
    for (bool swapped : {false, true}) {
        auto highs = clock(1e-9, 2.5e-9, 1.25e-9, 6);
        double a = 0.47 * 2.5e-9, b = 0.54 * 2.5e-9;
        if (swapped) std::swap(a, b);
        highs[1].second = highs[1].first + a;
        highs[3].second = highs[3].first + b;
        auto wave = pulses(highs, 18e-9);
        auto duty = duty_error(wave.t, wave.v, vdd / 2, 0.0, 18e-9);
        CHECK_NEAR(duty.worst_error, 0.04, 1e-6);
    }
}

TEST(setup_margin_is_the_least_gap_before_an_edge) {
    // Clock edges at 1 to 9 ns; the node moves 300 ps before each edge from
    // 2 ns on, except before one edge, early or late, where it moves 120 ps before
    auto clk = pulses(clock(1e-9, 1e-9, 0.5e-9, 9), 10e-9);
    for (int late : {3, 8}) {
        auto before = [late](int m) { return m * 1e-9 - (m == late ? 0.12e-9 : 0.3e-9); };
        std::vector<std::pair<double, double>> node_highs;
        for (int m = 2; m < 10; m += 2) node_highs.push_back({before(m), before(m + 1)});
        auto node = pulses(node_highs, 10e-9);
        auto margin = setup_margin(clk.t, clk.v, node.v, vdd / 2, 0.0, 10e-9);
        CHECK(margin.found);
        CHECK_NEAR(margin.least, 0.12e-9, 1e-13);
        CHECK_NEAR(margin.edge, late * 1e-9, 1e-12);
    }
}

TEST(setup_margin_of_a_still_node_is_not_found) {
    auto clk = pulses(clock(1e-9, 1e-9, 0.5e-9, 9), 10e-9);
    std::vector<double> still(clk.t.size(), 0.0);
    CHECK(!setup_margin(clk.t, clk.v, still, vdd / 2, 0.0, 10e-9).found);
    std::vector<double> dead(clk.t.size(), 0.0);
    CHECK_THROWS(setup_margin(clk.t, dead, clk.v, vdd / 2, 0.0, 10e-9));
}

TEST(gate_timing_of_a_clean_close_and_open) {
    // Output pulses end at 6.2 ns; GATED high from 6.5 to 12 ns; output back at 12.4 ns
    std::vector<std::pair<double, double>> highs{{1e-9, 2.2e-9}, {5e-9, 6.2e-9}, {12.4e-9, 13.6e-9}};
    auto out = pulses(highs, 16e-9);
    auto gated = pulses({{6.5e-9, 12e-9}}, 16e-9);
    auto timing = gate_timing(out.t, out.v, gated.v, vdd / 2, 0.0, 16e-9);
    CHECK_NEAR(timing.after_close, 0.3e-9, 1e-13);
    CHECK_NEAR(timing.before_open, 0.4e-9, 1e-13);
    CHECK(timing.closes == 1);
}

TEST(gate_timing_fails_on_a_pulse_while_gated) {
    // GATED rising while the output is high, and an output pulse inside the gate
    auto out = pulses({{1e-9, 2.2e-9}, {5e-9, 6.2e-9}, {12.4e-9, 13.6e-9}}, 16e-9);
    auto early = pulses({{6.0e-9, 12e-9}}, 16e-9);
    CHECK_THROWS(gate_timing(out.t, out.v, early.v, vdd / 2, 0.0, 16e-9));
    auto stray = pulses({{1e-9, 2.2e-9}, {5e-9, 6.2e-9}, {9e-9, 9.3e-9}, {12.4e-9, 13.6e-9}}, 16e-9);
    auto gated = pulses({{6.5e-9, 12e-9}}, 16e-9);
    CHECK_THROWS(gate_timing(stray.t, stray.v, gated.v, vdd / 2, 0.0, 16e-9));
    std::vector<double> never(out.t.size(), 0.0);
    CHECK_THROWS(gate_timing(out.t, out.v, never, vdd / 2, 0.0, 16e-9));
}

TEST(divides_counts_input_edges_per_output_period) {
    // A 1 GHz input and a divide-by-4 output, then the same with one period of 5
    auto in = pulses(clock(0.5e-9, 1e-9, 0.5e-9, 40), 41e-9);
    auto by4 = pulses(clock(0.6e-9, 4e-9, 2e-9, 10), 41e-9);
    CHECK(divides(in.t, in.v, by4.v, vdd / 2, 4, 0.0, 41e-9));
    CHECK(!divides(in.t, in.v, by4.v, vdd / 2, 2, 0.0, 41e-9));
    CHECK(!divides(in.t, in.v, by4.v, vdd / 2, 8, 0.0, 41e-9));
    auto slip = clock(0.6e-9, 4e-9, 2e-9, 10);
    for (size_t k = 5; k < slip.size(); ++k) slip[k] = {slip[k].first + 1e-9, slip[k].second + 1e-9};
    slip.pop_back();
    auto slipped = pulses(slip, 41e-9);
    CHECK(!divides(in.t, in.v, slipped.v, vdd / 2, 4, 0.0, 41e-9));
    // Too short a window to judge
    CHECK(!divides(in.t, in.v, by4.v, vdd / 2, 4, 0.0, 6e-9));
}

TEST(switched_capacitance_of_a_known_charge) {
    // 10 fF charged to 1.8 V on each rise and discharged on each fall at 1 GHz:
    // 18 fC in 200 ps pulses of 90 uA, either sign
    std::vector<double> t, i;
    for (int k = 0; k < 10; ++k) {
        double base = k * 1e-9;
        for (double x : {0.0, 0.1e-9, 0.2e-9, 0.5e-9, 0.6e-9, 0.7e-9}) t.push_back(base + x);
        for (double y : {90e-6, 90e-6, 0.0, -90e-6, -90e-6, 0.0}) i.push_back(y);
    }
    // Steps are vertical edges here, so repeat each value's time for a square pulse
    std::vector<double> ts, is;
    for (size_t k = 0; k < t.size(); ++k) {
        ts.push_back(t[k]);
        is.push_back(i[k]);
        if (k + 1 < t.size()) {
            ts.push_back(t[k + 1]);
            is.push_back(i[k]);
        }
    }
    CHECK_NEAR(switched_capacitance(ts, is, 1.8, 1e9, 0.0, 9e-9) * 1e15, 10.0, 1e-6);
}

TEST(range_and_cin_commands) {
    test::Folder folder;
    auto in = pulses(clock(0.5e-9, 1e-9, 0.5e-9, 40), 41e-9);
    auto good = pulses(clock(0.6e-9, 4e-9, 2e-9, 10), 41e-9);
    auto bad = pulses(clock(0.6e-9, 2e-9, 1e-9, 20), 41e-9);
    auto table = [&](const Wave& output) {
        std::ostringstream text;
        text << "time v(ck) v(ckr)\n";
        for (size_t k = 0; k < in.t.size(); ++k) text << in.t[k] << " " << in.v[k] << " " << output.v[k] << "\n";
        return text.str();
    };
    auto ok = folder.write("range_ok.txt", table(good)), fail = folder.write("range_fail.txt", table(bad));
    std::ostringstream out;
    // Labelled frequencies: 1 and 2 GHz divide, 3 GHz fails, 0.5 GHz fails
    commands().at("clock_range").run({"4", "1.8", "1e9", "v(ck)", "v(ckr)", "1e9:" + ok, "2e9:" + ok,
                                      "3e9:" + fail, "0.5e9:" + fail}, out);
    auto text = out.str();
    CHECK(text.find("range_low_mhz = 1000\n") != std::string::npos);
    CHECK(text.find("range_low_fail_mhz = 500\n") != std::string::npos);
    CHECK(text.find("range_high_ghz = 2\n") != std::string::npos);
    CHECK(text.find("range_high_fail_ghz = 3\n") != std::string::npos);
    std::ostringstream none;
    CHECK_THROWS(commands().at("clock_range").run({"4", "1.8", "3e9", "v(ck)", "v(ckr)", "1e9:" + ok, "3e9:" + fail}, none));
    CHECK_THROWS(commands().at("clock_range").run({"4", "1.8", "5e9", "v(ck)", "v(ckr)", "1e9:" + ok}, none));
    CHECK_THROWS(commands().at("clock_range").run({"4", "1.8", "1e9", "v(ck)", "v(ckr)", "1e9" + ok}, none));
    CHECK_THROWS(commands().at("clock_cin").run({ok, "v(ck)", "1.8", "0", "0", "1e-9"}, none));
    CHECK(none.str().empty());
}

TEST(average_of_a_stepped_current) {
    std::vector<double> t{0, 1e-9, 1e-9, 3e-9}, i{-1e-3, -1e-3, -3e-3, -3e-3};
    CHECK_NEAR(average(t, i, 0.0, 3e-9), -7e-3 / 3, 1e-9);
    CHECK_NEAR(average(t, i, 2e-9, 3e-9), -3e-3, 1e-12);
    CHECK_THROWS(average(t, i, 2e-9, 2e-9));
    CHECK_THROWS(average(t, i, 0.0, 4e-9));
}

TEST(clock_commands_print_known_figures) {
    test::Folder folder;
    auto wave = pulses(clock(1e-9, 2.5e-9, 1.2e-9, 8), 22e-9);
    auto path = folder.write("good.txt", table_text(wave, "v(out)"));
    std::ostringstream out;
    commands().at("clock_widths").run({path, "v(out)", "1.8", "0", "22e-9", "1.2"}, out);
    commands().at("clock_duty").run({path, "v(out)", "1.8", "0", "22e-9"}, out);
    auto text = out.str();
    CHECK(text.find("high_min_ns = 1.2\n") != std::string::npos);
    CHECK(text.find("low_min_ns = 1.3\n") != std::string::npos);
    CHECK(text.find("duty_err_pct = 2\n") != std::string::npos);
    CHECK(text.find("period_ns = 2.5\n") != std::string::npos);

    std::ostringstream power;
    auto supply = folder.write("supply.txt", "time i(vdd)\n0 -1e-3\n2e-9 -1e-3\n");
    commands().at("clock_power").run({supply, "1.8", "0", "2e-9", "power_mw", "i(vdd)"}, power);
    CHECK(power.str() == "power_mw = 1.8\n");
}

TEST(clock_commands_refuse_missing_or_garbled_input) {
    test::Folder folder;
    auto wave = pulses(clock(1e-9, 2.5e-9, 1.25e-9, 8), 22e-9);
    auto path = folder.write("refuse.txt", table_text(wave, "v(out)"));
    auto garbled = folder.write("garbled.txt", "time v(out)\n0 0\n1e-9 x\n");
    auto flat = folder.write("flat.txt", "time v(out) v(clk)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n");
    std::ostringstream out;
    auto& widths = commands().at("clock_widths");
    auto& setup = commands().at("clock_setup");
    auto& power = commands().at("clock_power");
    CHECK_THROWS(widths.run({"/nonexistent/clock.txt", "v(out)", "1.8", "0", "22e-9"}, out));
    CHECK_THROWS(widths.run({garbled, "v(out)", "1.8", "0", "1e-9"}, out));
    CHECK_THROWS(widths.run({path, "v(gate)", "1.8", "0", "22e-9"}, out));
    CHECK_THROWS(widths.run({path, "v(out)", "1.8", "0"}, out));
    CHECK_THROWS(widths.run({path, "v(out)", "volts", "0", "22e-9"}, out));
    CHECK_THROWS(widths.run({path, "v(out)", "1.8", "0", "30e-9"}, out));
    CHECK_THROWS(widths.run({flat, "v(out)", "1.8", "0", "2e-9"}, out));
    // A ratio that the run never showed
    CHECK_THROWS(widths.run({path, "v(out)", "1.8", "0", "22e-9", "5.0"}, out));
    CHECK_THROWS(commands().at("clock_duty").run({flat, "v(out)", "1.8", "0", "2e-9"}, out));
    CHECK_THROWS(setup.run({flat, "1.8", "0", "2e-9", "v(clk)v(out)"}, out));
    CHECK_THROWS(setup.run({flat, "1.8", "0", "2e-9", "v(clk):v(out)"}, out));
    CHECK_THROWS(power.run({flat, "1.8", "0", "2e-9", "power_mw", "v(out)"}, out));
    CHECK(out.str().empty());
}

namespace {

// An input clock in v(ck) and a divided output in v(ckr), as the div bench writes them
std::string divider_run(const Wave& in, const Wave& out) {
    std::ostringstream text;
    text << "time v(ck) v(ckr)\n";
    for (size_t k = 0; k < in.t.size(); ++k) text << in.t[k] << " " << in.v[k] << " " << out.v[k] << "\n";
    return text.str();
}

std::string figure_line(const std::string& name, double value) {
    return name + " = " + test::text(value) + "\n";
}

}  // namespace

TEST(miscount_command_counts_failed_points_in_either_order) {
    test::Folder folder;
    auto in = pulses(clock(0.5e-9, 1e-9, 0.5e-9, 40), 41e-9);
    auto by4 = folder.write("by4.txt", divider_run(in, pulses(clock(0.6e-9, 4e-9, 2e-9, 10), 41e-9)));
    auto by2 = folder.write("by2.txt", divider_run(in, pulses(clock(0.6e-9, 2e-9, 1e-9, 20), 41e-9)));
    // The output stops after 12 ns: a stopped divider is a miscount too
    auto stopped = folder.write("stopped.txt", divider_run(in, pulses(clock(0.6e-9, 4e-9, 2e-9, 3), 41e-9)));
    for (bool reversed : {false, true}) {
        std::vector<std::string> points{"2.9e9:" + by4, "3.3e9:" + by2, "3.8e9:" + stopped, "3.1e9:" + by4};
        if (reversed) std::reverse(points.begin(), points.end());
        std::vector<std::string> args{"4", "1.8", "v(ck)", "v(ckr)"};
        args.insert(args.end(), points.begin(), points.end());
        std::ostringstream out;
        commands().at("clock_miscount").run(args, out);
        CHECK(out.str() == figure_line("miscount", 2) + figure_line("sweep_low_ghz", 2.9) +
                               figure_line("sweep_high_ghz", 3.8));
    }
    std::ostringstream clean;
    commands().at("clock_miscount").run({"4", "1.8", "v(ck)", "v(ckr)", "3e9:" + by4}, clean);
    CHECK(clean.str().find("miscount = 0\n") == 0);
    // Judged against a ratio of 2, the divide-by-4 run is the miscount
    std::ostringstream half;
    commands().at("clock_miscount").run({"2", "1.8", "v(ck)", "v(ckr)", "3e9:" + by4, "3.1e9:" + by2}, half);
    CHECK(half.str().find("miscount = 1\n") == 0);
}

TEST(miscount_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto in = pulses(clock(0.5e-9, 1e-9, 0.5e-9, 40), 41e-9);
    auto good = folder.write("good.txt", divider_run(in, pulses(clock(0.6e-9, 4e-9, 2e-9, 10), 41e-9)));
    auto garbled = folder.write("garbled.txt", "time v(ck) v(ckr)\n0 0 0\n1e-9 1.8 zero\n");
    std::ostringstream out;
    auto& miscount = commands().at("clock_miscount");
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)"}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)", "3e9" + good}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)", "fast:" + good}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)", "-3e9:" + good}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)", "3e9:" + garbled}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(ckr)", "3e9:" + folder.path("missing.txt")}, out));
    CHECK_THROWS(miscount.run({"4", "1.8", "v(ck)", "v(out)", "3e9:" + good}, out));
    CHECK_THROWS(miscount.run({"4.5", "1.8", "v(ck)", "v(ckr)", "3e9:" + good}, out));
    CHECK_THROWS(miscount.run({"4", "0", "v(ck)", "v(ckr)", "3e9:" + good}, out));
    CHECK(out.str().empty());
}

namespace {

// Output and GATED in one run, as the outdiv bench writes them
std::string gate_run(const Wave& out, const Wave& gated) {
    std::ostringstream text;
    text << "time v(out) v(gated)\n";
    for (size_t k = 0; k < out.t.size(); ++k) text << out.t[k] << " " << out.v[k] << " " << gated.v[k] << "\n";
    return text.str();
}

}  // namespace

TEST(gated_command_known_answer_in_either_order) {
    test::Folder folder;
    // Two closes in one run. The first closes 0.3 ns after the last pulse and
    // opens 0.4 ns before the next, the second 0.6 ns and 0.2 ns; the other run
    // has them the other way round. The least gap of each side is printed.
    auto gated = pulses({{6.5e-9, 12e-9}, {16.5e-9, 20e-9}}, 23e-9);
    std::vector<std::pair<double, double>> highs{{1e-9, 2.2e-9},   {5e-9, 6.2e-9},   {12.4e-9, 13.6e-9},
                                                 {15e-9, 15.9e-9}, {20.2e-9, 21.4e-9}};
    auto forward = folder.write("forward.txt", gate_run(pulses(highs, 23e-9), gated));
    highs = {{1e-9, 2.2e-9}, {5e-9, 5.9e-9}, {12.2e-9, 13.6e-9}, {15e-9, 16.2e-9}, {20.4e-9, 21.4e-9}};
    auto backward = folder.write("backward.txt", gate_run(pulses(highs, 23e-9), gated));
    for (const auto& run : {forward, backward}) {
        std::ostringstream out;
        commands().at("clock_gated").run({run, "v(out)", "v(gated)", "1.8", "0", "23e-9"}, out);
        auto text = out.str();
        CHECK(text.find("gated_after_ns = 0.3\n") == 0);
        CHECK(text.find("\ngated_before_ns = 0.2\n") != std::string::npos);
        CHECK(text.find("\ngate_closes = 2\n") != std::string::npos);
    }
}

TEST(gated_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    std::vector<std::pair<double, double>> highs{{1e-9, 2.2e-9}, {5e-9, 6.2e-9}, {9e-9, 9.3e-9}, {12.4e-9, 13.6e-9}};
    // A pulse while GATED is high, a GATED that never rises, a garbled number
    auto stray = folder.write("stray.txt", gate_run(pulses(highs, 16e-9), pulses({{6.5e-9, 12e-9}}, 16e-9)));
    auto never = folder.write("never.txt", gate_run(pulses(highs, 16e-9), pulses({}, 16e-9)));
    auto garbled = folder.write("garbled.txt", "time v(out) v(gated)\n0 0 0\n1e-9 1.8 l.8\n");
    auto good = folder.write("good.txt", gate_run(pulses({{1e-9, 2.2e-9}, {12.4e-9, 13.6e-9}}, 16e-9),
                                                  pulses({{6.5e-9, 12e-9}}, 16e-9)));
    std::ostringstream out;
    auto& gated = commands().at("clock_gated");
    CHECK_THROWS(gated.run({stray, "v(out)", "v(gated)", "1.8", "0", "16e-9"}, out));
    CHECK_THROWS(gated.run({never, "v(out)", "v(gated)", "1.8", "0", "16e-9"}, out));
    CHECK_THROWS(gated.run({garbled, "v(out)", "v(gated)", "1.8", "0", "1e-9"}, out));
    CHECK_THROWS(gated.run({folder.path("missing.txt"), "v(out)", "v(gated)", "1.8", "0", "16e-9"}, out));
    CHECK_THROWS(gated.run({good, "v(out)", "v(gate)", "1.8", "0", "16e-9"}, out));
    CHECK_THROWS(gated.run({good, "v(out)", "v(gated)", "0", "0", "16e-9"}, out));
    CHECK_THROWS(gated.run({good, "v(out)", "v(gated)", "1.8", "0"}, out));
    CHECK(out.str().empty());
}
