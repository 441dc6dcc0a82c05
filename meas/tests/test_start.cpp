// ----------------------------------------------------------------------------
// test_start.cpp : start-up time on synthetic edge lists
// ----------------------------------------------------------------------------
#include "../src/meas_start.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

// Edges that start at `first` with a slow period, then settle to 10 ns
std::vector<double> edges(double first, size_t slow, size_t steady) {
    std::vector<double> list;
    double t = first;
    for (size_t i = 0; i < slow; ++i, t += 14e-9) list.push_back(t);
    for (size_t i = 0; i < steady; ++i, t += 10e-9) list.push_back(t);
    return list;
}

}  // namespace

TEST(start_time_of_a_settling_clock) {
    auto report = start_up(edges(100e-9, 3, 20), 20e-9);
    CHECK(report.started);
    // Edges at 100, 114, 128, then 142 ns starts the 10 ns run
    CHECK_NEAR(report.start_time, 122e-9, 1e-15);
    CHECK_NEAR(report.period, 10e-9, 1e-15);
}

TEST(edges_before_enable_are_ignored) {
    auto list = edges(100e-9, 0, 20);
    list.insert(list.begin(), 5e-9);
    auto report = start_up(list, 20e-9);
    CHECK(report.started);
    CHECK_NEAR(report.start_time, 80e-9, 1e-15);
}

TEST(no_clock_is_not_started) {
    CHECK(!start_up({}, 20e-9).started);
    CHECK(!start_up(edges(100e-9, 0, 5), 20e-9).started);
}

TEST(late_disturbance_delays_the_start) {
    auto list = edges(100e-9, 0, 30);
    for (size_t i = 10; i < list.size(); ++i) list[i] += 3e-9;
    auto report = start_up(list, 20e-9);
    CHECK(report.started);
    CHECK_NEAR(report.start_time, list[10] - 20e-9, 1e-15);
}
