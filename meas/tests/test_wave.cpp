// ----------------------------------------------------------------------------
// test_wave.cpp : tables, crossings and pulse widths
// ----------------------------------------------------------------------------
#include <cmath>

#include <sstream>

#include "../src/command.hpp"
#include "../src/wave.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

// Square wave of the given period and duty with linear edges, sampled finely
void square(double period, double duty, double edge, double length, std::vector<double>& t,
            std::vector<double>& v) {
    for (double x = 0.0; x <= length; x += edge / 10.0) {
        double phase = std::fmod(x, period);
        double high = duty * period;
        double y;
        if (phase < edge) y = phase / edge;
        else if (phase < high) y = 1.0;
        else if (phase < high + edge) y = 1.0 - (phase - high) / edge;
        else y = 0.0;
        t.push_back(x);
        v.push_back(y);
    }
}

}  // namespace

TEST(table_reads_named_columns) {
    auto table = parse_table("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n", "case");
    CHECK(table.rows() == 3);
    CHECK_NEAR(table.column("v(b)")[2], 6.0, 0.0);
    CHECK_NEAR(table.time()[1], 1e-9, 0.0);
}

TEST(table_refuses_garbled_input) {
    CHECK_THROWS(parse_table("", "empty"));
    CHECK_THROWS(parse_table("0 1 2\n1 2 3\n", "no header"));
    CHECK_THROWS(parse_table("time v(a)\n0 1\n1 2 3\n", "short row"));
    CHECK_THROWS(parse_table("time v(a)\n0 1\n1 nan\n", "nan"));
    CHECK_THROWS(parse_table("time v(a)\n0 1\n1 2x\n", "junk"));
    CHECK_THROWS(parse_table("time v(a)\n1 1\n0 2\n", "backwards"));
    CHECK_THROWS(parse_table("time v(a)\n0 1\n", "one row"));
    CHECK_THROWS(read_table("/nonexistent/wave.txt"));
    auto table = parse_table("time v(a)\n0 1\n1 2\n", "case");
    CHECK_THROWS(table.column("v(b)"));
}

TEST(crossings_interpolate_and_tell_edges_apart) {
    std::vector<double> t{0, 1, 2, 3, 4}, v{0, 1, 0, 1, 0};
    auto rises = crossings(t, v, 0.25, Edge::rise);
    auto falls = crossings(t, v, 0.25, Edge::fall);
    CHECK(rises.size() == 2);
    CHECK(falls.size() == 2);
    CHECK_NEAR(rises[0], 0.25, 1e-12);
    CHECK_NEAR(falls[0], 1.75, 1e-12);
    CHECK_NEAR(rises[1], 2.25, 1e-12);
}

TEST(hysteresis_ignores_ringing) {
    std::vector<double> t{0, 1, 2, 3, 4, 5}, v{0, 0.6, 0.45, 0.6, 1.0, 0.0};
    CHECK(crossings(t, v, 0.5, Edge::rise, 0.0).size() == 2);
    CHECK(crossings(t, v, 0.5, Edge::rise, 0.2).size() == 1);
}

TEST(pulse_widths_of_a_known_duty) {
    std::vector<double> t, v;
    square(10.0, 0.3, 0.1, 100.0, t, v);
    auto pulses = pulse_widths(t, v, 0.5);
    CHECK(!pulses.high.empty());
    CHECK(!pulses.low.empty());
    CHECK_NEAR(mean(pulses.high), 3.0, 1e-6);
    CHECK_NEAR(mean(pulses.low), 7.0, 1e-6);
    CHECK_NEAR(mean(differences(crossings(t, v, 0.5, Edge::rise))), 10.0, 1e-6);
}

TEST(count_between_is_half_open) {
    std::vector<double> edges{1, 2, 3, 4};
    CHECK(count_between(edges, 2, 4) == 2);
    CHECK(count_between(edges, 0, 10) == 4);
    CHECK(count_between(edges, 4.5, 10) == 0);
}

TEST(sample_interpolates_inside_only) {
    std::vector<double> t{0, 2}, v{0, 4};
    CHECK_NEAR(sample(t, v, 0.5), 1.0, 1e-12);
    CHECK_THROWS(sample(t, v, 3.0));
}

TEST(statistics_pick_the_right_extreme) {
    std::vector<double> rising{1, 5}, falling{5, 1};
    CHECK_NEAR(minimum(rising), 1.0, 0.0);
    CHECK_NEAR(minimum(falling), 1.0, 0.0);
    CHECK_NEAR(maximum(rising), 5.0, 0.0);
    CHECK_NEAR(maximum(falling), 5.0, 0.0);
    CHECK_NEAR(stdev(rising), 2.0, 1e-12);
    CHECK_THROWS(mean(std::vector<double>{}));
}

TEST(figures_print_without_the_bench_name) {
    std::ostringstream out;
    print_figure(out, "loop.locked", 1);
    print_figure(out, "power_mw", 12.5);
    CHECK(out.str() == "locked = 1\npower_mw = 12.5\n");
    CHECK_THROWS(print_figure(out, "loop.settle_us", std::nan("")));
}

TEST(counts_must_be_whole) {
    CHECK(to_count("3") == 3);
    CHECK_THROWS(to_count("2.5"));
    CHECK_THROWS(to_count("-1"));
    CHECK_THROWS(to_count("x"));
}
