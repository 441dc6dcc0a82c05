// ----------------------------------------------------------------------------
// test_osc.cpp : oscillator frequency, bands and gain
// ----------------------------------------------------------------------------
#include <cmath>
#include <sstream>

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
    CHECK(result.cycles >= 27 && result.cycles <= 28);
    CHECK_NEAR(result.drift, 0.0, 1e-5);

    std::vector<double> t2, v2;
    clock(1.6e9, 15e-9, 0.0, t2, v2);
    CHECK_NEAR(oscillation(t2, v2, 0.9, 1e-9, 20, 2e-3).frequency, 1.6e9, 1e5);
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
