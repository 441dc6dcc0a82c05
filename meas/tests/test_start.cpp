// ----------------------------------------------------------------------------
// test_start.cpp : start-up time on synthetic edge lists and waves
// ----------------------------------------------------------------------------
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_start.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double enable = 20e-9;
const double steady_period = 10e-9;

// Edges that start at `first` with a slow period, then settle to 10 ns
std::vector<double> edges(double first, size_t slow, size_t steady) {
    std::vector<double> list;
    double t = first;
    for (size_t i = 0; i < slow; ++i, t += 14e-9) list.push_back(t);
    for (size_t i = 0; i < steady; ++i, t += steady_period) list.push_back(t);
    return list;
}

// Trace end just after the last edge, as in a run that keeps clocking
double end_of(const std::vector<double>& list) { return list.back() + 5e-9; }

// CKR as the cold-start deck writes it: 10 ns square wave with 100 ps edges
// between on and off, low elsewhere, sampled every 10 ps up to stop
std::string ckr_wave(double on, double off, double stop) {
    std::ostringstream text;
    text << "time v(ckr) v(oscp)\n";
    for (double x = 0.0; x <= stop + 1e-15; x += 10e-12) {
        double y = 0.0;
        if (x >= on && x < off) {
            double phase = std::fmod(x - on, steady_period);
            y = phase < 100e-12                    ? phase / 100e-12
                : phase < 5e-9                     ? 1.0
                : phase < 5e-9 + 100e-12           ? 1.0 - (phase - 5e-9) / 100e-12
                                                   : 0.0;
        }
        text << x << " " << 1.8 * y << " 0\n";
    }
    return text.str();
}

}  // namespace

TEST(start_time_of_a_settling_clock) {
    auto list = edges(100e-9, 3, 20);
    auto report = start_up(list, enable, end_of(list), steady_period);
    CHECK(report.started);
    // Edges at 100, 114, 128, then 142 ns starts the 10 ns run
    CHECK_NEAR(report.start_time, 122e-9, 1e-15);
    CHECK_NEAR(report.period, 10e-9, 1e-15);
}

TEST(edges_before_enable_are_ignored) {
    auto list = edges(100e-9, 0, 20);
    list.insert(list.begin(), 5e-9);
    auto report = start_up(list, enable, end_of(list), steady_period);
    CHECK(report.started);
    CHECK_NEAR(report.start_time, 80e-9, 1e-15);
}

TEST(no_clock_is_not_started) {
    CHECK(!start_up({}, enable, 400e-9, steady_period).started);
    auto few = edges(100e-9, 0, 5);
    CHECK(!start_up(few, enable, end_of(few), steady_period).started);
}

TEST(late_disturbance_delays_the_start) {
    auto list = edges(100e-9, 0, 30);
    for (size_t i = 10; i < list.size(); ++i) list[i] += 3e-9;
    auto report = start_up(list, enable, end_of(list), steady_period);
    CHECK(report.started);
    CHECK_NEAR(report.start_time, list[10] - 20e-9, 1e-15);
}

TEST(a_clock_that_stops_is_not_started) {
    // Running from 60 to 160 ns, then low until the trace ends at 400 ns
    auto list = edges(60e-9, 0, 11);
    auto report = start_up(list, enable, 400e-9, steady_period);
    CHECK(!report.started);
    CHECK(!report.reason.empty());
    // The same clock is started when the trace ends within two periods of its last edge
    CHECK(start_up(list, enable, list.back() + 19e-9, steady_period).started);
    CHECK(!start_up(list, enable, list.back() + 21e-9, steady_period).started);
}

TEST(a_clock_far_from_its_expected_period_is_not_started) {
    // Twice and half the expected frequency, as a divider by 16 or 64 would give
    auto list = edges(100e-9, 0, 30);
    CHECK(!start_up(list, enable, end_of(list), 2 * steady_period).started);
    CHECK(!start_up(list, enable, end_of(list), 0.5 * steady_period).started);
    CHECK(start_up(list, enable, end_of(list), 1.1 * steady_period).started);
    CHECK(start_up(list, enable, end_of(list), 0.9 * steady_period).started);
    CHECK_THROWS(start_up(list, enable, end_of(list), 0.0));
    CHECK_THROWS(start_up(list, enable, enable, steady_period));
}

TEST(start_command_known_answer_and_the_review_probe) {
    test::Folder folder;
    auto running = folder.write("running.txt", ckr_wave(60e-9, 400e-9, 400e-9));
    std::ostringstream out;
    commands().at("start").run({running, "1.8", "20e-9", "10e-9"}, out);
    // The first rise at 60 ns crosses 0.9 V 50 ps later
    CHECK(out.str() == "started = 1\nstart_us = 0.04005\nckr_mhz = 100\n");

    auto stopping = folder.write("stopping.txt", ckr_wave(60e-9, 160e-9, 400e-9));
    std::ostringstream stopped;
    commands().at("start").run({stopping, "1.8", "20e-9", "10e-9"}, stopped);
    CHECK(stopped.str() == "started = 0\n");
}

TEST(start_command_on_a_late_clock_cut_at_an_edge_count) {
    // The slow, cold crossing's case: CKR from 250 ns, the run ended just after
    // the twelfth rising edge (360 ns), and at a fixed 300 ns, five edges in
    test::Folder folder;
    auto twelve = folder.write("twelve.txt", ckr_wave(250e-9, 1e-6, 360.2e-9));
    std::ostringstream out;
    commands().at("start").run({twelve, "1.8", "20e-9", "10e-9"}, out);
    CHECK(out.str() == "started = 1\nstart_us = 0.23005\nckr_mhz = 100\n");

    auto six = folder.write("six.txt", ckr_wave(250e-9, 1e-6, 300e-9));
    std::ostringstream cut;
    commands().at("start").run({six, "1.8", "20e-9", "10e-9"}, cut);
    CHECK(cut.str() == "started = 0\n");
}

TEST(start_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto garbled = folder.write("garbled.txt", "time v(ckr)\n0 0\n1e-9 high\n");
    auto no_ckr = folder.write("no_ckr.txt", "time v(oscp)\n0 0\n1e-9 1.8\n");
    auto good = folder.write("good.txt", ckr_wave(60e-9, 400e-9, 400e-9));
    std::ostringstream out;
    auto& start = commands().at("start");
    CHECK_THROWS(start.run({folder.path("missing.txt"), "1.8", "20e-9", "10e-9"}, out));
    CHECK_THROWS(start.run({garbled, "1.8", "20e-9", "10e-9"}, out));
    CHECK_THROWS(start.run({no_ckr, "1.8", "20e-9", "10e-9"}, out));
    CHECK_THROWS(start.run({good, "1.8", "20e-9"}, out));
    CHECK_THROWS(start.run({good, "1.8", "20e-9", "ten"}, out));
    CHECK_THROWS(start.run({good, "0", "20e-9", "10e-9"}, out));
    CHECK(out.str().empty());
}
