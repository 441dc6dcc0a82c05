// ----------------------------------------------------------------------------
// test_osc.cpp : oscillator frequency, bands and gain
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_osc.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

// Clipped sine between 0 and 1.8 V, sampled every 5 ps; the period may stretch
// linearly with time (chirp, relative change per ns)
void clock(double frequency, double length, double chirp, std::vector<double>& t, std::vector<double>& v) {
    double phase = 0.0, dt = 5e-12;
    for (double x = 0.0; x <= length; x += dt) {
        t.push_back(x);
        v.push_back(0.9 + 0.9 * std::tanh(3.0 * std::sin(phase)));
        phase += 2.0 * M_PI * frequency / (1.0 + chirp * x * 1e9) * dt;
    }
}

// Band table text from rows of band, vctrl, frequency in GHz
std::string rows(const std::vector<std::vector<double>>& points) {
    std::ostringstream text;
    text << "band vctrl freq_hz\n";
    for (const auto& p : points) text << p[0] << " " << p[1] << " " << p[2] * 1e9 << "\n";
    return text.str();
}

// Four bands, the worst overlap between bands 0 and 1, band 2 best for 3.2 GHz
const std::vector<std::vector<double>> four_bands = {
    {0, 0.3, 3.30}, {0, 1.5, 3.45}, {1, 0.3, 3.20}, {1, 1.5, 3.34},
    {2, 0.3, 3.12}, {2, 1.5, 3.26}, {3, 0.3, 3.05}, {3, 1.5, 3.19},
};

std::vector<BandSpan> spans_of(const std::vector<std::vector<double>>& points) {
    return band_spans(band_table(parse_table(rows(points), "case")), 0.3, 1.5);
}

}  // namespace

TEST(frequency_of_a_known_clock) {
    std::vector<double> t, v;
    clock(3.2e9, 15e-9, 0.0, t, v);
    auto result = oscillation(t, v, 0.9, 6e-9, 20, 2e-3);
    CHECK_NEAR(result.frequency, 3.2e9, 1e5);
    CHECK(result.cycles == 26 || result.cycles == 28);
    CHECK_NEAR(result.drift, 0.0, 1e-5);

    std::vector<double> t2, v2;
    clock(1.6e9, 15e-9, 0.0, t2, v2);
    CHECK_NEAR(oscillation(t2, v2, 0.9, 1e-9, 20, 2e-3).frequency, 1.6e9, 1e5);
}

// Clock whose periods alternate between short and long, as a divide-by-2 load
// makes them. Each edge is a 20 ps linear ramp, so the crossing at 0.9 V lies
// 10 ps after the edge's start wherever the 1 ps samples fall.
void alternating(double short_period, double long_period, double length, std::vector<double>& t,
                 std::vector<double>& v) {
    std::vector<double> rises;
    double edge = 0.1e-9;
    for (int k = 0; edge < length; ++k) {
        rises.push_back(edge);
        edge += k % 2 ? long_period : short_period;
    }
    const double ramp = 20e-12, high = 0.4 * short_period;
    size_t next = 0;
    double last = -1.0;
    for (int i = 0; i * 1e-12 <= length; ++i) {
        double x = i * 1e-12;
        while (next < rises.size() && rises[next] <= x) last = rises[next++];
        double level = 0.0;
        if (last >= 0.0) {
            double since = x - last;
            if (since < ramp) level = since / ramp;
            else if (since < high) level = 1.0;
            else if (since < high + ramp) level = 1.0 - (since - high) / ramp;
        }
        t.push_back(x);
        v.push_back(1.8 * level);
    }
}

TEST(frequency_over_whole_pairs_of_alternating_periods) {
    // 300 and 325 ps: 3.2 GHz on average, 3.333 or 3.077 GHz for one period.
    // From 0.35 ns the first period is short; an odd count would read high.
    std::vector<double> t, v;
    alternating(300e-12, 325e-12, 4.5e-9, t, v);
    auto result = oscillation(t, v, 0.9, 0.35e-9, 10, 1e-3);
    CHECK(static_cast<int>(result.cycles) % 2 == 0);
    CHECK_NEAR(result.frequency, 3.2e9, 3.2e9 * 1e-6);
    CHECK_NEAR(result.drift, 0.0, 1e-6);

    // The same clock starting on a long period
    auto later = oscillation(t, v, 0.9, 0.45e-9, 10, 1e-3);
    CHECK_NEAR(later.frequency, 3.2e9, 3.2e9 * 1e-6);

    // Too few periods once the odd one is dropped: 11 edges give 10 periods
    // but 10 edges give 8
    CHECK_THROWS(oscillation(t, v, 0.9, 0.35e-9, 14, 1e-3));

    // Two periods leave no pair to judge the drift by, whatever count is asked
    CHECK_THROWS(oscillation(t, v, 0.9, 3.6e-9, 0, 1e-3));
}

TEST(frequency_refuses_short_or_drifting_runs) {
    std::vector<double> t, v;
    clock(3.2e9, 10e-9, 0.0, t, v);
    CHECK_THROWS(oscillation(t, v, 0.9, 6e-9, 20, 2e-3));

    std::vector<double> t2, v2;
    clock(3.2e9, 15e-9, 2e-3, t2, v2);
    CHECK_THROWS(oscillation(t2, v2, 0.9, 6e-9, 20, 2e-3));

    std::vector<double> t3(1000), v3(1000, 0.2);
    for (size_t i = 0; i < t3.size(); ++i) t3[i] = i * 1e-11;
    CHECK_THROWS(oscillation(t3, v3, 0.9, 0.0, 20, 2e-3));
}

TEST(tank_amplitude_and_supply_mean) {
    std::vector<double> lp, ln, t, ramp;
    for (int i = 0; i < 1000; ++i) {
        double s = std::sin(2.0 * M_PI * i / 100.0);
        lp.push_back(1.0 + 0.6 * s);
        ln.push_back(1.0 - 0.6 * s);
        t.push_back(i * 1e-3);
        ramp.push_back(i * 1e-3);
    }
    CHECK_NEAR(differential_peak(lp, ln), 1.2, 1e-3);
    CHECK_NEAR(mean_between(t, ramp, 0.1, 0.3), 0.2, 1e-9);
    CHECK_THROWS(mean_between(t, ramp, 0.3, 0.1));
    CHECK_THROWS(mean_between(t, ramp, 0.5, 2.0));
    std::vector<double> short_ln(10, 1.0);
    CHECK_THROWS(differential_peak(lp, short_ln));
}

TEST(band_margin_picks_the_best_band) {
    auto spans = spans_of(four_bands);
    CHECK(spans.size() == 4);
    auto margin = band_margin(spans, 3.2e9, 0.01);
    CHECK(margin.band == 2);
    CHECK_NEAR(margin.percent, 0.875, 1e-9);

    // Without band 2, band 1 is best: 3.168 - 3.20 GHz, short by 1%
    auto without = spans_of({{0, 0.3, 3.30}, {0, 1.5, 3.45}, {1, 0.3, 3.20}, {1, 1.5, 3.34}});
    auto short_margin = band_margin(without, 3.2e9, 0.01);
    CHECK(short_margin.band == 1);
    CHECK_NEAR(short_margin.percent, -1.0, 1e-9);
}

TEST(band_overlap_finds_the_worst_pair_in_either_order) {
    auto worst_first = band_overlap(spans_of(four_bands), 3.2e9);
    CHECK(worst_first.band == 0);
    CHECK_NEAR(worst_first.percent, 1.25, 1e-9);

    // Same spans with the narrow overlap moved to the last pair
    auto worst_last = band_overlap(spans_of({{0, 0.3, 3.30}, {0, 1.5, 3.45}, {1, 0.3, 3.20}, {1, 1.5, 3.37},
                                             {2, 0.3, 3.12}, {2, 1.5, 3.26}, {3, 0.3, 3.05}, {3, 1.5, 3.14}}),
                                   3.2e9);
    CHECK(worst_last.band == 2);
    CHECK_NEAR(worst_last.percent, 0.625, 1e-9);

    // A gap is negative
    auto gap = band_overlap(spans_of({{0, 0.3, 3.20}, {0, 1.5, 3.34}, {1, 0.3, 3.05}, {1, 1.5, 3.16}}), 3.2e9);
    CHECK_NEAR(gap.percent, -1.25, 1e-9);
}

TEST(falling_gain_keeps_spans_and_sign) {
    auto table = band_table(parse_table(rows({{0, 0.3, 3.26}, {0, 1.5, 3.12}, {1, 0.3, 3.19}, {1, 1.5, 3.05}}),
                                        "case"));
    auto spans = band_spans(table, 0.3, 1.5);
    CHECK_NEAR(spans[0].low, 3.12e9, 1.0);
    CHECK_NEAR(spans[0].high, 3.26e9, 1.0);
    CHECK_NEAR(band_margin(spans, 3.2e9, 0.01).percent, 0.875, 1e-9);
    CHECK_NEAR(mean_gain(table, 0, 0.3, 1.5), -140e6 / 1.2, 1.0);
}

TEST(gain_mean_and_peak) {
    auto table = band_table(parse_table(rows({{4, 0.3, 3.10}, {4, 0.6, 3.13}, {4, 0.9, 3.19}, {4, 1.2, 3.24},
                                              {4, 1.5, 3.26}, {5, 0.3, 3.02}, {5, 0.9, 3.05}, {5, 1.5, 3.20}}),
                                        "case"));
    CHECK_NEAR(mean_gain(table, 4, 0.3, 1.5), 160e6 / 1.2, 1.0);
    // Steepest step of band 4 is 0.6 to 0.9 V, of band 5 0.9 to 1.5 V
    CHECK_NEAR(peak_gain(table, {4}), 200e6, 1.0);
    CHECK_NEAR(peak_gain(table, {5}), 250e6, 1.0);
    CHECK_NEAR(peak_gain(table, {4, 5}), 250e6, 1.0);
    CHECK_NEAR(peak_gain(table, {5, 4}), 250e6, 1.0);
    CHECK_THROWS(peak_gain(table, {6}));

    auto holding = bands_holding(band_spans(table, 0.3, 1.5), 3.15e9);
    CHECK(holding.size() == 2);
    CHECK(bands_holding(band_spans(table, 0.3, 1.5), 3.25e9).size() == 1);
}

TEST(band_table_refuses_garbled_input) {
    CHECK_THROWS(band_table(parse_table("band vctrl\n0 0.3\n1 1.5\n", "no frequency")));
    CHECK_THROWS(band_table(parse_table(rows({{0.5, 0.3, 3.2}, {1, 0.3, 3.1}}), "fractional band")));
    CHECK_THROWS(band_table(parse_table(rows({{0, 0.3, 3.2}, {0, 0.3, 3.3}}), "repeated point")));
    CHECK_THROWS(band_table(parse_table(rows({{0, 0.3, 3.2}, {1, 0.3, -3.1}}), "negative frequency")));
    CHECK_THROWS(spans_of({{0, 0.3, 3.2}, {0, 1.4, 3.3}}));
    CHECK_THROWS(band_overlap(spans_of({{0, 0.3, 3.3}, {0, 1.5, 3.4}, {2, 0.3, 3.2}, {2, 1.5, 3.3}}), 3.2e9));
    CHECK_THROWS(band_overlap(spans_of({{0, 0.3, 3.3}, {0, 1.5, 3.4}}), 3.2e9));
    CHECK_THROWS(read_table("/nonexistent/osc_bands.txt"));
    CHECK_THROWS(parse_table("band vctrl freq_hz\n0 0.3 3.2e9\n1 0.3 x\n", "junk"));
}

TEST(loop_presets_pick_band_and_control) {
    auto table = band_table(parse_table("band vctrl freq_hz\n"
                                        "3 0.6 3.10e9\n3 0.9 3.14e9\n3 1.2 3.18e9\n"
                                        "4 0.6 3.16e9\n4 0.9 3.20e9\n4 1.2 3.24e9\n"
                                        "5 0.9 3.26e9\n",
                                        "presets"));
    CHECK(nearest_band(table, 0.9, 3.21e9) == 4);
    CHECK(nearest_band(table, 0.9, 3.13e9) == 3);
    CHECK_NEAR(control_for(table, 4, 3.22e9), 1.05, 1e-9);
    CHECK_NEAR(control_for(table, 4, 3.17e9), 0.675, 1e-9);
    CHECK_THROWS(control_for(table, 4, 3.30e9));
    CHECK_THROWS(control_for(table, 5, 3.26e9));
    CHECK_THROWS(nearest_band(table, 0.3, 3.2e9));
}

TEST(local_gain_of_the_segment_holding_vctrl) {
    // 200 MHz/V below 0.9 V and 100 MHz/V above, rows in either order
    for (const char* text : {"band vctrl freq_hz\n6 0.6 3.10e9\n6 0.9 3.16e9\n6 1.2 3.19e9\n7 0.9 3.0e9\n",
                             "band vctrl freq_hz\n6 1.2 3.19e9\n6 0.9 3.16e9\n6 0.6 3.10e9\n7 0.9 3.0e9\n"}) {
        auto table = band_table(parse_table(text, "gain"));
        CHECK_NEAR(local_gain(table, 6, 0.7), 200e6, 1e-3);
        CHECK_NEAR(local_gain(table, 6, 0.9), 200e6, 1e-3);
        CHECK_NEAR(local_gain(table, 6, 1.0), 100e6, 1e-3);
        CHECK_NEAR(local_gain(table, 6, 0.4), 200e6, 1e-3);
        CHECK_NEAR(local_gain(table, 6, 1.4), 100e6, 1e-3);
        CHECK_THROWS(local_gain(table, 7, 0.9));
        CHECK_THROWS(local_gain(table, 8, 0.9));
    }

    test::Folder folder;
    std::ostringstream out;
    auto path = folder.write("gain.txt", "band vctrl freq_hz\n6 0.6 3.10e9\n6 0.9 3.16e9\n6 1.2 3.19e9\n");
    commands().at("osc_gain").run({path, "6", "1.1"}, out);
    CHECK(out.str() == "gain_mhz_per_v = 100\n");
    auto garbled = folder.write("garbled.txt", "band vctrl freq_hz\n6 0.6 3.10e9\n6 0.9 slow\n");
    CHECK_THROWS(commands().at("osc_gain").run({garbled, "6", "0.7"}, out));
    CHECK_THROWS(commands().at("osc_gain").run({folder.path("missing.txt"), "6", "0.7"}, out));
    CHECK_THROWS(commands().at("osc_gain").run({path, "6.5", "0.7"}, out));
    CHECK_THROWS(commands().at("osc_gain").run({path, "6"}, out));
    CHECK_THROWS(commands().at("osc_gain").run({path, "6", "high"}, out));
}

TEST(tuning_fit_recovers_a_quadratic) {
    // f = 3.2e9 + 120e6 (v - 0.9) - 40e6 (v - 0.9)^2
    auto law = [](double v) { return 3.2e9 + 120e6 * (v - 0.9) - 40e6 * (v - 0.9) * (v - 0.9); };
    std::string text = "band vctrl freq_hz\n";
    for (double v : {0.3, 0.6, 0.9, 1.2, 1.5}) text += "7 " + std::to_string(v) + " " + std::to_string(law(v)) + "\n";
    auto table = band_table(parse_table(text, "fit"));
    auto fit = tuning_fit(table, 7, 0.9, 0.3);
    CHECK_NEAR(fit.f0, 3.2e9, 1.0);
    CHECK_NEAR(fit.k1, 120e6, 10.0);
    CHECK_NEAR(fit.k2, -40e6, 10.0);
    CHECK_THROWS(tuning_fit(table, 8, 0.9, 0.3));
    CHECK_THROWS(tuning_fit(table, 7, 0.9, 0.25));
}

namespace {

using test::figures;

// Band 2 holds 3.2 GHz with 1.5% margin and gets inner points. The worst
// overlap is 0.625% between bands 2 and 3, or between bands 0 and 1 when
// mirrored.
std::vector<std::vector<double>> sweep(bool mirrored) {
    std::vector<std::vector<double>> points = {
        {0, 0.3, 3.36}, {0, 1.5, 3.50}, {1, 0.3, 3.25}, {1, 1.5, 3.40},
        {2, 0.3, 3.12}, {2, 0.6, 3.14}, {2, 0.9, 3.19}, {2, 1.2, 3.25}, {2, 1.5, 3.28},
        {3, 0.3, 3.00}, {3, 1.5, 3.14},
    };
    if (mirrored) {
        points[0][2] = 3.38;   // bands 0 and 1 now overlap by 0.02 GHz
        points[10][2] = 3.15;  // bands 2 and 3 by 0.03 GHz
    }
    return points;
}

// A run as the osc bench writes it, with the bank switch terminals of two bits
std::string stress_run(double plate_swing_0, double plate_swing_1, double tank_swing = 0.7) {
    std::ostringstream text;
    text << "time v(lp) v(ln) v(xosc.a0) v(xosc.n0) v(b0) v(xosc.a1) v(xosc.n1) v(b1)\n";
    for (int i = 0; i <= 400; ++i) {
        double x = i * 2.5e-12;
        double s = std::sin(2.0 * M_PI * 1e9 * x);
        // Bit 0 off: plates about 0.9 V, gate at 0 V. Bit 1 on: plates near 0 V, gate at 1.8 V.
        // Tank at 1.2 V +- 0.7 V by default, so 1.9 V from VSS to its peak
        text << x << " " << 1.2 + tank_swing * s << " " << 1.2 - tank_swing * s << " " << 0.9 + plate_swing_0 * s << " " << 0.9 - plate_swing_0 * s << " 0 "
             << plate_swing_1 * s << " " << plate_swing_1 * s << " 1.8\n";
    }
    return text.str();
}

}  // namespace

TEST(osc_bands_command_known_answer_in_either_order) {
    test::Folder folder;
    for (bool mirrored : {false, true}) {
        auto points = sweep(mirrored);
        auto forward = folder.write("forward.txt", rows(points));
        // The band column is read as the table's axis, so only the control
        // voltages within a band can come in the other order
        std::stable_sort(points.begin(), points.end(),
                         [](const auto& a, const auto& b) { return a[0] < b[0] || (a[0] == b[0] && a[1] > b[1]); });
        auto backward = folder.write("backward.txt", rows(points));
        for (const auto& table : {forward, backward}) {
            std::ostringstream out;
            commands().at("osc_bands").run({table, "3.2e9", "4"}, out);
            auto found = figures(out.str());
            CHECK(found.size() == 9);
            CHECK_NEAR(found["band_margin_pct"], 1.5, 1e-9);
            CHECK_NEAR(found["lock_band"], 2, 0);
            CHECK_NEAR(found["band_overlap_pct"], 0.625, 1e-9);
            CHECK_NEAR(found["worst_overlap_band"], mirrored ? 0 : 2, 0);
            CHECK_NEAR(found["kvco_mhz_per_v"], 160.0 / 1.2, 1e-3);
            CHECK_NEAR(found["kvco_peak_mhz_per_v"], 200.0, 1e-6);
            CHECK_NEAR(found["bands_holding"], 1, 0);
            CHECK_NEAR(found["fmin_ghz"], 3.0, 1e-12);
            CHECK_NEAR(found["fmax_ghz"], 3.5, 1e-12);
        }
    }
}

TEST(osc_bands_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", rows(sweep(false)));
    auto points = sweep(false);
    points.pop_back();
    auto no_end = folder.write("no_end.txt", rows(points));
    points = sweep(false);
    points[3][0] = 1.5;
    auto fractional = folder.write("fractional.txt", rows(points));
    points = sweep(false);
    points[4][2] = -3.12;
    auto negative = folder.write("negative.txt", rows(points));
    auto garbled = folder.write("garbled.txt", "band vctrl freq_hz\n0 0.3 3.3e9\n0 1.5 fast\n");
    std::ostringstream out;
    auto& bands = commands().at("osc_bands");
    CHECK_THROWS(bands.run({good, "3.2e9", "5"}, out));         // band 4 missing
    CHECK_THROWS(bands.run({no_end, "3.2e9", "4"}, out));       // band 3 lacks 1.5 V
    CHECK_THROWS(bands.run({fractional, "3.2e9", "4"}, out));
    CHECK_THROWS(bands.run({negative, "3.2e9", "4"}, out));
    CHECK_THROWS(bands.run({garbled, "3.2e9", "2"}, out));
    CHECK_THROWS(bands.run({folder.path("missing.txt"), "3.2e9", "4"}, out));
    CHECK_THROWS(bands.run({good, "3.2e9"}, out));
    CHECK(out.str().empty());
}

TEST(switch_stress_known_answer_in_either_order) {
    test::Folder folder;
    // First run: the off bit's plates swing 0.9 +- 0.8 V (1.7 V to the gate), the on
    // bit's +-0.05 V under its 1.8 V gate (1.85 V). Second run: 0.9 +- 0.7 V and
    // +-0.2 V (2.0 V). The highest plate is in the first run, the worst stress in
    // the second.
    auto off_worst = folder.write("off.txt", stress_run(0.8, 0.05));
    auto on_worst = folder.write("on.txt", stress_run(0.7, 0.2));
    std::ostringstream out;
    commands().at("osc_stress").run({"1.8", "2", off_worst}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["switch_stress_v"], 1.85, 1e-6);
    CHECK_NEAR(found["plate_max_v"], 1.7, 1e-6);
    CHECK_NEAR(found["tank_stress_v"], 1.9, 1e-6);
    for (const auto& order : {std::vector<std::string>{"1.8", "2", off_worst, on_worst},
                              std::vector<std::string>{"1.8", "2", on_worst, off_worst}}) {
        std::ostringstream both;
        commands().at("osc_stress").run(order, both);
        found = figures(both.str());
        CHECK_NEAR(found["switch_stress_v"], 2.0, 1e-6);
        CHECK_NEAR(found["plate_max_v"], 1.7, 1e-6);
    }
}

TEST(tank_stress_reads_an_over_stressed_tank_in_either_order) {
    test::Folder folder;
    // The probe of row tank_stress: a tank at 1.2 +- 0.78 V peaks 1.98 V above
    // VSS, past the row's 1.95 V, and must read so beside a run within it
    auto within = folder.write("within.txt", stress_run(0.7, 0.1));
    auto over = folder.write("over.txt", stress_run(0.7, 0.1, 0.78));
    for (const auto& order : {std::vector<std::string>{"1.8", "2", within, over},
                              std::vector<std::string>{"1.8", "2", over, within}}) {
        std::ostringstream out;
        commands().at("osc_stress").run(order, out);
        auto found = figures(out.str());
        CHECK_NEAR(found["tank_stress_v"], 1.98, 1e-6);
        CHECK(found["tank_stress_v"] > 1.95);
    }

    // A tank swinging 1.4 V either side of 0.9 V is 2.8 V from LP to LN
    auto wide = folder.write("wide.txt", "time v(lp) v(ln) v(xosc.a0) v(xosc.n0) v(b0)\n"
                                         "0 0.9 0.9 0.9 0.9 0\n1e-12 2.3 -0.5 0.9 0.9 0\n");
    std::ostringstream out;
    commands().at("osc_stress").run({"1.8", "1", wide}, out);
    CHECK_NEAR(figures(out.str())["tank_stress_v"], 2.8, 1e-9);
}

TEST(switch_stress_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", stress_run(0.7, 0.1));
    auto one_bit = folder.write("one_bit.txt", "time v(lp) v(ln) v(xosc.a0) v(xosc.n0) v(b0)\n"
                                               "0 1.2 1.2 0.9 0.9 0\n1e-12 1.3 1.1 1 0.8 0\n");
    auto garbled = folder.write("garbled.txt", "time v(lp) v(ln) v(xosc.a0) v(xosc.n0) v(b0)\n"
                                               "0 1.2 1.2 0.9 0.9 0\n1e-12 1.3 1.1 1 0,8 0\n");
    auto no_tank = folder.write("no_tank.txt", "time v(xosc.a0) v(xosc.n0) v(b0)\n0 0.9 0.9 0\n1e-12 1 0.8 0\n");
    std::ostringstream out;
    auto& stress = commands().at("osc_stress");
    CHECK_THROWS(stress.run({"1.8", "2", one_bit}, out));
    CHECK_THROWS(stress.run({"1.8", "1", garbled}, out));
    CHECK_THROWS(stress.run({"1.8", "1", no_tank}, out));
    CHECK_THROWS(stress.run({"1.8", "0", good}, out));
    CHECK_THROWS(stress.run({"1.8", "1.5", good}, out));
    CHECK_THROWS(stress.run({"0", "2", good}, out));
    CHECK_THROWS(stress.run({"1.8", "2"}, out));
    CHECK_THROWS(stress.run({"1.8", "2", folder.path("missing.txt")}, out));
    CHECK(out.str().empty());
}

namespace {

// One osc bench run: OSCP at frequency, LP and LN swinging amplitude about
// 1.2 V in antiphase, and the two supply currents
std::string osc_run(double frequency, double amplitude, double core_amps, double buffer_amps) {
    std::vector<double> t, oscp;
    clock(frequency, 17e-9, 0.0, t, oscp);
    std::ostringstream text;
    text << "time v(oscp) v(lp) v(ln) i(vosc) i(vbuf)\n";
    for (size_t i = 0; i < t.size(); ++i) {
        double swing = amplitude * std::sin(2.0 * M_PI * frequency * t[i]);
        text << t[i] << " " << oscp[i] << " " << 1.2 + swing << " " << 1.2 - swing << " " << -core_amps << " "
             << -buffer_amps << "\n";
    }
    return text.str();
}

}  // namespace

TEST(osc_wave_command_known_answer) {
    test::Folder folder;
    // 3.2 GHz with 0.8 V a side, 2.5 mA and 1 mA from 1.8 V
    auto run = folder.write("run.txt", osc_run(3.2e9, 0.8, 2.5e-3, 1e-3));
    std::ostringstream out;
    commands().at("osc_wave").run({run, "1.8", "8e-9"}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["freq_hz"], 3.2e9, 3.2e9 * 1e-4);
    CHECK_NEAR(found["amplitude_v"], 1.6, 1e-3);
    CHECK_NEAR(found["core_mw"], 4.5, 1e-6);
    CHECK_NEAR(found["lcbuf_mw"], 1.8, 1e-6);
    CHECK_NEAR(found["power_mw"], 6.3, 1e-6);
    CHECK(std::fabs(found["drift_pct"]) < 0.01);
    // Half the frequency and a quarter of the swing are read as such
    auto slow = folder.write("slow.txt", osc_run(1.6e9, 0.2, 2.5e-3, 1e-3));
    std::ostringstream other;
    commands().at("osc_wave").run({slow, "1.8", "4e-9"}, other);
    found = figures(other.str());
    CHECK_NEAR(found["freq_hz"], 1.6e9, 1.6e9 * 1e-4);
    CHECK_NEAR(found["amplitude_v"], 0.4, 1e-3);

    // A short window with its own least count of periods: from 13 ns, 12 of
    // the 3.2 GHz periods fit before 17 ns
    std::ostringstream short_window;
    commands().at("osc_wave").run({run, "1.8", "13e-9", "12"}, short_window);
    found = figures(short_window.str());
    CHECK_NEAR(found["freq_hz"], 3.2e9, 3.2e9 * 1e-4);
    CHECK_NEAR(found["cycles"], 12, 1e-9);
}

TEST(osc_wave_command_drift_limit_in_either_direction) {
    test::Folder folder;
    // Periods stretching by 0.01% a ns, then shrinking: from 8 ns the halves
    // of the window lie 4.5 ns apart, a drift near 0.045% either way
    for (double chirp : {1e-4, -1e-4}) {
        std::vector<double> t, v;
        clock(3.2e9, 17e-9, chirp, t, v);
        std::ostringstream text;
        text << "time v(oscp) v(lp) v(ln)\n";
        for (size_t i = 0; i < t.size(); ++i) text << t[i] << " " << v[i] << " 1.2 1.2\n";
        auto run = folder.write(chirp > 0 ? "up.txt" : "down.txt", text.str());
        std::ostringstream out;
        commands().at("osc_wave").run({run, "1.8", "8e-9", "20", "0.1"}, out);
        double drift = figures(out.str())["drift_pct"];
        CHECK(std::fabs(drift) > 0.03 && std::fabs(drift) < 0.06);
        CHECK(drift * chirp > 0.0);
        std::ostringstream refused;
        CHECK_THROWS(commands().at("osc_wave").run({run, "1.8", "8e-9", "20", "0.03"}, refused));
    }
}

TEST(osc_wave_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", osc_run(3.2e9, 0.8, 2.5e-3, 1e-3));
    // A clock still drifting, one too slow to give 20 cycles, a garbled number
    std::vector<double> t, v;
    clock(3.2e9, 17e-9, 0.02, t, v);
    std::ostringstream chirp;
    chirp << "time v(oscp) v(lp) v(ln)\n";
    for (size_t i = 0; i < t.size(); ++i) chirp << t[i] << " " << v[i] << " 1.2 1.2\n";
    auto drifting = folder.write("drifting.txt", chirp.str());
    auto slow = folder.write("slow.txt", osc_run(1e9, 0.8, 2.5e-3, 1e-3));
    auto garbled = folder.write("garbled.txt", "time v(oscp) v(lp) v(ln)\n0 0 1.2 1.2\n1e-12 O.1 1.2 1.2\n");
    auto no_tank = folder.write("no_tank.txt", "time v(oscp)\n0 0\n1e-12 0.1\n");
    std::ostringstream out;
    auto& wave = commands().at("osc_wave");
    CHECK_THROWS(wave.run({drifting, "1.8", "8e-9"}, out));
    CHECK_THROWS(wave.run({slow, "1.8", "8e-9"}, out));
    CHECK_THROWS(wave.run({garbled, "1.8", "0"}, out));
    CHECK_THROWS(wave.run({no_tank, "1.8", "0"}, out));
    CHECK_THROWS(wave.run({folder.path("missing.txt"), "1.8", "8e-9"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "20e-9"}, out));
    CHECK_THROWS(wave.run({good, "1.8"}, out));
    // 12 periods from 13 ns are fewer than the 20 asked for; a count must be whole
    CHECK_THROWS(wave.run({good, "1.8", "13e-9", "20"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "13e-9"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "1O"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "-4"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "1"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "3"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "10", "x"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "10", "0"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "10", "-1"}, out));
    CHECK_THROWS(wave.run({good, "1.8", "8e-9", "10", "0.1", "x"}, out));
    CHECK(out.str().empty());
}

TEST(loop_preset_commands_known_answer_in_either_order) {
    test::Folder folder;
    auto points = sweep(false);
    auto forward = folder.write("forward.txt", rows(points));
    std::stable_sort(points.begin(), points.end(),
                     [](const auto& a, const auto& b) { return a[0] < b[0] || (a[0] == b[0] && a[1] > b[1]); });
    auto backward = folder.write("backward.txt", rows(points));
    for (const auto& table : {forward, backward}) {
        auto run = [&](const std::string& name, const std::vector<std::string>& args) {
            std::ostringstream out;
            std::vector<std::string> all{table};
            all.insert(all.end(), args.begin(), args.end());
            commands().at(name).run(all, out);
            return out.str();
        };
        // Band 2 alone spans 3.2 GHz; 3.27 GHz lies in bands 1 and 2
        CHECK(run("osc_pick", {"3.2e9"}) == "2\n");
        CHECK(run("osc_pick", {"3.27e9"}) == "1\n2\n");
        CHECK(run("osc_nearest", {"0.9", "3.2e9"}) == "2\n");
        CHECK(run("osc_nearest", {"0.3", "3.26e9"}) == "1\n");
        CHECK(run("osc_nearest", {"1.5", "3.2e9"}) == "3\n");
        // Halfway between 3.19 GHz at 0.9 V and 3.25 GHz at 1.2 V
        CHECK(run("osc_control", {"2", "3.22e9"}) == "1.0500\n");
        CHECK(run("osc_control", {"2", "3.13e9"}) == "0.4500\n");
        // Through 3.14, 3.19 and 3.25 GHz at 0.6, 0.9 and 1.2 V
        std::istringstream fit(run("osc_fit", {"2"}));
        std::string param, name, equals;
        double f0 = 0, kvco = 0, k2 = 0;
        fit >> param >> name >> equals >> f0 >> name >> equals >> kvco >> name >> equals >> k2;
        CHECK(param == ".param");
        CHECK_NEAR(f0, 3.19e9, 1.0);
        CHECK_NEAR(kvco, 0.11e9 / 0.6, 10.0);
        CHECK_NEAR(k2, 0.01e9 / 0.18, 10.0);
    }
}

TEST(loop_preset_commands_refuse_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", rows(sweep(false)));
    auto garbled = folder.write("garbled.txt", "band vctrl freq_hz\n0 0.3 3.3e9\n0 1.5 fast\n");
    auto missing = folder.path("missing.txt");
    std::ostringstream out;
    CHECK_THROWS(commands().at("osc_pick").run({garbled, "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_pick").run({missing, "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_pick").run({good}, out));
    CHECK_THROWS(commands().at("osc_nearest").run({good, "0.75", "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_nearest").run({garbled, "0.3", "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_control").run({good, "2", "3.4e9"}, out));
    CHECK_THROWS(commands().at("osc_control").run({good, "2.5", "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_control").run({missing, "2", "3.2e9"}, out));
    CHECK_THROWS(commands().at("osc_fit").run({good, "1"}, out));                // no inner points
    CHECK_THROWS(commands().at("osc_fit").run({good, "9"}, out));
    CHECK_THROWS(commands().at("osc_fit").run({garbled, "0"}, out));
    CHECK(out.str().empty());
}
