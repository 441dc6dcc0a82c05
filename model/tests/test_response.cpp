// ----------------------------------------------------------------------------
// test_response.cpp : step response, bandwidth, dither and prediction
// ----------------------------------------------------------------------------
#include <cmath>
#include <complex>
#include <utility>

#include "check.hpp"
#include "response.hpp"
#include "scratch.hpp"

using namespace hammock::model;
using hammock::test::linear_osc;
using hammock::test::nominal_text;
using hammock::test::parse_text;
using hammock::test::with_line;

namespace {

Params nominal() { return parse_text(nominal_text()); }

// The plan's loop: 110 MHz/V, 80 fC a decision, 40 pF, sigma 8 ps
Params plan_loop() {
    std::string text = with_line(nominal_text(), "osc", "");
    for (const char* key : {"q_up_fc", "q_dn_fc"}) text = with_line(text, key, std::string(key) + " 80");
    for (const char* key : {"q_up_hi_fc", "q_dn_hi_fc"}) text = with_line(text, key, std::string(key) + " 160");
    text = with_line(text, "c_total_pf", "c_total_pf 40");
    text = with_line(text, "ab_ps", "ab_ps 0");
    return parse_text(text + linear_osc(3.2e9, 110e6 / 3.2e9, 0.0065));
}

// 1 - (1 - g)^n from before to after
StepResponse synthetic(double gain, double before, double after, int length) {
    StepResponse response;
    response.before = before;
    response.after = after;
    for (int n = 0; n < length; ++n)
        response.mean_freq.push_back(before + (after - before) * (1.0 - std::pow(1.0 - gain, n)));
    return response;
}

}  // namespace

// ----------------------------------------------------------------------------
// Gain and bandwidth conversions
// ----------------------------------------------------------------------------
TEST(linear_gain_of_the_plan) {
    CHECK_NEAR(linear_gain(plan_loop(), 16, 0.9, 10e-9, false), 0.0686, 0.0005);
    CHECK_NEAR(linear_gain(plan_loop(), 16, 0.9, 10e-9, true), 0.1371, 0.001);
}

// The plan's 0.069 a cycle is 1.1 MHz, and the review's 0.44 is 9.5 MHz
TEST(discrete_bandwidth_known_answers) {
    CHECK_NEAR(discrete_bandwidth(0.0686, 10e-9) * 1e-6, 1.13, 0.02);
    CHECK_NEAR(discrete_bandwidth(0.44, 10e-9) * 1e-6, 9.5, 0.05);
    CHECK_NEAR(discrete_bandwidth(0.001, 10e-9) * 1e-6, 0.001 / (2 * M_PI * 10e-9) * 1e-6, 1e-4);
    CHECK_NEAR(discrete_bandwidth(1.5, 10e-9) * 1e-6, 50.0, 1e-9);
    CHECK_THROWS(discrete_bandwidth(0.0, 10e-9));
    CHECK_THROWS(discrete_bandwidth(-0.1, 10e-9));
}

// A first-order response of tau = 4 T, up and down, and g = 0.25
TEST(fitted_gain_of_a_first_order_response) {
    double gain = 1.0 - std::exp(-0.25);
    CHECK_NEAR(fitted_gain(synthetic(gain, 3.2e9, 3.2016e9, 64)), gain, 1e-12);
    CHECK_NEAR(fitted_gain(synthetic(gain, 3.2016e9, 3.2e9, 64)), gain, 1e-12);
    CHECK_NEAR(fitted_gain(synthetic(0.25, 3.2e9, 3.19e9, 64)), 0.25, 1e-12);
    CHECK_NEAR(discrete_bandwidth(gain, 10e-9) * 1e-6, 1e-6 / (2 * M_PI * 40e-9), 0.06);
}

// Remaining error (1 - a)(1 - b) every two periods, a and b in turn from
// either ramp, is a first-order response at even periods with
// 1 - g = sqrt((1 - a)(1 - b))
TEST(fitted_gain_of_a_known_staircase) {
    for (auto [first, second] : {std::pair{0.40, 0.10}, std::pair{0.10, 0.40}}) {
        StepResponse stairs;
        stairs.before = 3.2e9;
        stairs.after = 3.2016e9;
        double remaining = 1.0;
        for (int n = 0; n < 64; ++n) {
            stairs.mean_freq.push_back(stairs.before + (stairs.after - stairs.before) * (1.0 - remaining));
            remaining *= 1.0 - (n % 2 ? second : first);
        }
        double equal = 1.0 - std::sqrt(0.6 * 0.9);
        CHECK_NEAR(fitted_gain(stairs), equal, 0.15 * equal);
    }
}

// A pole at 1 - g = -0.6 rings about the final value from the first period,
// one at -1 rings for ever, and a response past its 1 - 1/e point before the
// first decision is one too
TEST(fitted_gain_of_a_ringing_loop_is_one) {
    CHECK_NEAR(fitted_gain(synthetic(1.6, 3.2e9, 3.2016e9, 200)), 1.0, 1e-12);
    CHECK_NEAR(fitted_gain(synthetic(1.6, 3.2016e9, 3.2e9, 200)), 1.0, 1e-12);
    CHECK_NEAR(fitted_gain(synthetic(2.0, 3.2e9, 3.2016e9, 64)), 1.0, 1e-12);
    StepResponse early = synthetic(0.1, 3.2e9, 3.2016e9, 200);
    early.mean_freq[0] = 3.2012e9;
    CHECK_NEAR(fitted_gain(early), 1.0, 1e-12);
    CHECK_NEAR(discrete_bandwidth(fitted_gain(early), 10e-9) * 1e-6, 50.0, 1e-9);

    // a gain just under one still fits from its first period
    CHECK_NEAR(fitted_gain(synthetic(0.9, 3.2e9, 3.2016e9, 200)), 0.9, 1e-9);
}

// The loop of failure note 7.3, C1 a decade small and a linearised gain above
// one. Its wander is as wide as the window, so the fit reads 0.68, and the
// figure must still come out far above the row's 10 MHz. With the whole
// capacitor a decade small the wander swamps the step, the response crosses
// in its first period, and the figure is the Nyquist frequency.
TEST(ringing_plant_breaks_the_row) {
    Params small = plan_loop();
    small.c_total_pf /= 5.4;
    small.window_ps = 5.0;
    double period = kDivide / osc_frequency(small, 0, 0.6);
    CHECK(linear_gain(small, 0, 0.6, period, true) > 1.0);
    Bandwidth result = bandwidth(small);
    CHECK(result.gain > 0.5);
    CHECK(result.mhz > 20.0);

    small.c_total_pf = plan_loop().c_total_pf / 10.0;
    result = bandwidth(small);
    CHECK(result.gain > 0.9);
    CHECK_NEAR(result.mhz, 0.5e-6 / period, 0.01);
}

TEST(fitted_gain_rejects_bad_responses) {
    CHECK_THROWS(fitted_gain(synthetic(0.1, 3.2e9, 3.2e9, 200)));
    StepResponse flat = synthetic(0.1, 3.2e9, 3.21e9, 200);
    for (double& freq : flat.mean_freq) freq = 3.2e9;
    CHECK_THROWS(fitted_gain(flat));
    StepResponse empty;
    CHECK_THROWS(fitted_gain(empty));
    CHECK_THROWS(fitted_gain(synthetic(0.5, 3.2e9, 3.21e9, 3)));
    StepResponse garbled = synthetic(0.1, 3.2e9, 3.21e9, 200);
    garbled.mean_freq[3] = std::nan("");
    CHECK_THROWS(fitted_gain(garbled));
}

// A swing of the whole step about the final value, 20 periods long, never
// dies away, and a drift passes its final value and keeps going
TEST(fitted_gain_rejects_a_response_that_never_settles) {
    for (double after : {3.2016e9, 3.1984e9}) {
        StepResponse swing = synthetic(0.1, 3.2e9, after, 64);
        for (int n = 0; n < 64; ++n) swing.mean_freq[n] = 3.2e9 + (after - 3.2e9) * (1.0 - std::cos(M_PI * n / 10));
        CHECK_THROWS(fitted_gain(swing));
    }
    StepResponse drift = synthetic(0.1, 3.2e9, 3.2016e9, 64);
    for (int n = 0; n < 64; ++n) drift.mean_freq[n] = 3.2e9 + 1.6e6 * 0.05 * n;
    CHECK_THROWS(fitted_gain(drift));
    StepResponse late = synthetic(0.01, 3.2e9, 3.2016e9, 64);
    CHECK_THROWS(fitted_gain(late));
}

// Step setup in band 16 at 0.9 V
StepSetup band_16(const Params& params, int runs) {
    StepSetup setup;
    setup.band = 16;
    setup.vctrl = 0.9;
    setup.period = kDivide / osc_frequency(params, 16, 0.9);
    setup.runs = runs;
    return setup;
}

// ----------------------------------------------------------------------------
// Simulated step response against the linear gain
// ----------------------------------------------------------------------------
TEST(step_response_matches_linear_gain) {
    Params params = plan_loop();
    StepSetup setup = band_16(params, 2000);
    for (bool hi : {false, true})
        for (double sign : {1.0, -1.0}) {
            setup.hi = hi;
            setup.step = sign * 4e-12;
            double linear = linear_gain(params, 16, 0.9, setup.period, hi);
            double spread = spread_gain(params, 16, 0.9, setup.period, hi);
            double gain = fitted_gain(step_response(params, setup));
            CHECK(spread < linear);
            CHECK_NEAR(gain / spread, 1.0, 0.06);
        }
}

// The plan's loop at sigma 5 ps with ramps A and B 0, 4 and 8 ps apart, each
// judged ab / 2 from the mean flip
TEST(step_response_with_a_known_ab_offset) {
    Params params = plan_loop();
    params.window_ps = 5.0;
    StepSetup setup = band_16(params, 2000);
    setup.step = 2.5e-12;
    double previous = 1.0;
    for (double ab : {0.0, 4.0, 8.0}) {
        params.ab_ps = ab;
        double spread = spread_gain(params, 16, 0.9, setup.period, true);
        double gain = fitted_gain(step_response(params, setup));
        CHECK_NEAR(gain / spread, 1.0, 0.08);
        CHECK(gain < previous);
        previous = gain;
    }
}

// Records of the model bench at ff_cold (signoff sim, schematic), with which
// the fit of failure note 8.6 read 5.82 MHz at ab 7.95 ps and 8.39 MHz at 8.0
constexpr const char* kFfColdRecords =
    "corner ff_cold\n"
    "vdd_v 1.89\n"
    "ramp_law 6.48643 1.004019956\n"
    "ramp_code 110 10.07565\n"
    "ab_ps 6.9\n"
    "window_ps 5.3497\n"
    "q_up_fc 94.8466\n"
    "q_dn_fc 91.1096\n"
    "q_up_hi_fc 189.262\n"
    "q_dn_hi_fc 181.94\n"
    "c_total_pf 39.2151\n"
    "ripple_mv 1.04906\n"
    "pre_v 0.928502\n"
    "vctrl_min_v 0.0411479\n"
    "vctrl_max_v 1.83252\n"
    "start_us 0.123848\n"
    "osc 16 0.9 3.29437e+09\n"
    "osc 24 0.9 3.17326e+09\n"
    "osc 20 0.9 3.23217e+09\n"
    "osc 22 0.9 3.20234e+09\n"
    "osc 23 0.9 3.18774e+09\n"
    "osc 21 0.3 3.17397e+09\n"
    "osc 21 0.5 3.18052e+09\n"
    "osc 21 0.7 3.19443e+09\n"
    "osc 21 0.9 3.21718e+09\n"
    "osc 21 1.1 3.24499e+09\n"
    "osc 21 1.3 3.27563e+09\n"
    "osc 21 1.5 3.30739e+09\n"
    "osc 22 0.3 3.15983e+09\n"
    "osc 22 0.5 3.16628e+09\n"
    "osc 22 0.7 3.1798e+09\n"
    "osc 22 1.1 3.22988e+09\n"
    "osc 22 1.3 3.26009e+09\n"
    "osc 22 1.5 3.29147e+09\n"
    "osc 23 0.3 3.1458e+09\n"
    "osc 23 0.5 3.15213e+09\n"
    "osc 23 0.7 3.16544e+09\n"
    "osc 23 1.1 3.21497e+09\n"
    "osc 23 1.3 3.24484e+09\n"
    "osc 23 1.5 3.27577e+09\n";

TEST(bandwidth_is_smooth_in_ab_at_ff_cold) {
    Params params = parse_text(kFfColdRecords);
    double previous = 0.0;
    for (double ab : {7.9, 7.95, 8.0, 8.05}) {
        params.ab_ps = ab;
        double mhz = bandwidth(params).mhz;
        if (previous > 0.0) CHECK_NEAR(mhz / previous, 1.0, 0.03);
        previous = mhz;
    }
}

// Both phases and the twin leave no step at index 0, whatever ab
TEST(step_response_starts_from_zero) {
    Params params = plan_loop();
    params.ab_ps = 8.0;
    params.window_ps = 5.0;
    StepSetup setup = band_16(params, 200);
    setup.step = 2.5e-12;
    StepResponse response = step_response(params, setup);
    CHECK_NEAR(response.mean_freq[0], response.before, 1e-3);
    setup.runs = 1;
    CHECK_THROWS(step_response(params, setup));
}

// The figure is the -3 dB point, so a sinusoidal reference at that frequency
// must come through at 0.71 of its amplitude
TEST(bandwidth_is_the_minus_3_db_point) {
    Params params = plan_loop();
    params.window_ps = 5.0;
    params.ab_ps = 4.0;
    Bandwidth result = bandwidth(params);
    int band = result.peak.band;
    double vctrl = result.peak.vctrl;
    double freq = osc_frequency(params, band, vctrl);
    double period = kDivide / freq;

    Params flat = params;
    flat.ramp_code_ns.clear();
    flat.ramp_p0_ns = period * 1e9;
    flat.ramp_ratio = 1.0;
    const int length = 1024, settle = 300, runs = 400;
    double omega = 2.0 * M_PI * std::round(result.mhz * 1e6 * period * length) / length;
    double amplitude = freq * 0.5 * params.window_ps * 1e-12 / period;
    std::complex<double> output = 0.0, input = 0.0;
    for (int run = 0; run < runs; ++run) {
        Plant plant(flat, 1 + run);
        plant.set_vctrl(vctrl);
        plant.release_ramps();
        Controls controls{band, 0, true, true, false};
        double phase = 2.0 * M_PI * run / runs;

        // A disturbance d at the oscillator is cancelled by H d from VCTRL
        for (int n = 0; n < settle + length; ++n) {
            double angle = omega * (n - settle) + phase;
            double disturbance = n >= settle ? amplitude * std::sin(angle) : 0.0;
            double own = osc_frequency(flat, band, plant.vctrl());
            plant.anchor(band, plant.vctrl(), own + disturbance);
            if (n >= settle) {
                std::complex<double> turn = std::polar(1.0, -angle);
                output -= (own - freq) * turn;
                input += disturbance * turn;
            }
            plant.pump(plant.judge(controls, kDivide / plant.frequency(band)), controls);
        }
    }
    CHECK_NEAR(std::abs(output / input), std::sqrt(0.5), 0.06);
}

// A pump that only charges runs both twins to the rail together
TEST(one_sided_pump_has_no_bandwidth) {
    Params up_only = plan_loop();
    up_only.q_dn_hi_fc = 1e-6;
    CHECK_THROWS(bandwidth(up_only));
    Params down_only = plan_loop();
    down_only.q_up_hi_fc = 1e-6;
    CHECK_THROWS(bandwidth(down_only));
}

// A longer period is a lower frequency
TEST(step_response_sign) {
    Params params = plan_loop();
    StepSetup setup = band_16(params, 50);
    setup.step = 4e-12;
    StepResponse slower = step_response(params, setup);
    CHECK(slower.after < slower.before);
    CHECK_NEAR((slower.before - slower.after) / slower.before, 4e-12 / setup.period, 1.5e-4);
    setup.step = -4e-12;
    StepResponse faster = step_response(params, setup);
    CHECK(faster.after > faster.before);
}

// Band 12's lowest fine segment: 0.045 f12 = 147.8 MHz/V against 145.5 MHz/V
// for band 0's coarse 0.3 to 0.9 V segment
TEST(peak_kvco_finds_the_steepest_segment) {
    KvcoPeak peak = peak_kvco(nominal());
    CHECK(peak.band == 12);
    CHECK_NEAR(peak.vctrl, 0.4, 1e-9);
    CHECK_NEAR(peak.kvco, 0.045 * 3.2e9 * std::pow(1.0065, 4), 2e4);
}

// Two planted steep segments, the steeper one either side of the other
TEST(peak_kvco_both_orders) {
    std::string plain = with_line(nominal_text(), "osc", "") + linear_osc(3.2e9, 0.03, 0.0065);
    double f5 = osc_frequency(parse_text(plain), 5, 0.9);
    double f25 = osc_frequency(parse_text(plain), 25, 0.9);
    auto planted = [&](double kvco5, double kvco25) {
        std::string text = plain;
        text += "osc 5 1.2 " + std::to_string(f5 + 0.3 * kvco5) + "\n";
        text += "osc 25 1.2 " + std::to_string(f25 + 0.3 * kvco25) + "\n";
        return peak_kvco(parse_text(text));
    };
    KvcoPeak high5 = planted(400e6, 300e6);
    CHECK(high5.band == 5);
    CHECK_NEAR(high5.vctrl, 1.05, 1e-9);
    CHECK_NEAR(high5.kvco, 400e6, 1e4);
    KvcoPeak high25 = planted(300e6, 400e6);
    CHECK(high25.band == 25);
    CHECK_NEAR(high25.kvco, 400e6, 1e4);
}

// The steepest segment is band 0's first, so the run sits at 0.6 V and 3.51 GHz
TEST(bandwidth_of_the_plan_with_hi) {
    Params params = plan_loop();
    Bandwidth result = bandwidth(params);
    CHECK(result.peak.band == 0);
    CHECK_NEAR(result.peak.kvco, 110e6 * std::pow(1.0065, 16), 1e4);
    double period = kDivide / osc_frequency(params, 0, result.peak.vctrl);
    double expected = linear_gain(params, 0, result.peak.vctrl, period, true);
    double below = 1.0 - 0.3 * 110e6 / 3.2e9;
    CHECK_NEAR(expected, 0.1371 / (std::pow(1.0065, 16) * below * below), 0.002);
    CHECK_NEAR(result.gain / expected, 1.0, 0.12);
    CHECK_NEAR(result.mhz / (discrete_bandwidth(expected, period) * 1e-6), 1.0, 0.12);
}

// ----------------------------------------------------------------------------
// Dither
// ----------------------------------------------------------------------------
TEST(period_jitter_known_answers) {
    // Staircase alone: half the periods at 3.2 GHz, half at 3.2 GHz + 0.1%
    std::vector<DitherSample> stairs;
    for (int k = 0; k < 100; ++k) {
        double freq = k % 2 ? 3.2e9 : 3.2032e9;
        stairs.push_back({freq, freq});
    }
    double expected = 0.5 * (8 / 3.2e9 - 8 / 3.2032e9) * 1e12;
    CHECK_NEAR(period_jitter_ps(stairs), expected, 1e-6);

    // Spike alone: two of four periods 0.1% fast
    std::vector<DitherSample> spikes(100, DitherSample{3.2e9, 3.2032e9});
    CHECK_NEAR(period_jitter_ps(spikes), expected, 1e-6);

    std::vector<DitherSample> steady(100, DitherSample{3.2e9, 3.2e9});
    CHECK_NEAR(period_jitter_ps(steady), 0.0, 1e-9);
}

TEST(period_jitter_rejects_bad_input) {
    CHECK_THROWS(period_jitter_ps({}));
    CHECK_THROWS(period_jitter_ps({DitherSample{3.2e9, 3.2e9}}));
    CHECK_THROWS(period_jitter_ps({DitherSample{3.2e9, 3.2e9}, DitherSample{0.0, 3.2e9}}));
}

// ----------------------------------------------------------------------------
// Prediction
// ----------------------------------------------------------------------------
// From 0.04% slow, every period reads UP and steps by Kvco q / C until the
// frequency crosses the flip, then the decisions turn
TEST(predict_slews_then_turns) {
    Params params = plan_loop();
    int trim = 59;
    double lock = kDivide / ramp_law_s(params, trim);
    auto run = predict(params, 16, trim, 0.9, lock * 0.9996, 60);
    CHECK(run.size() == 60);
    double step = 110e6 * 80e-15 / 40e-12;
    CHECK_NEAR(run[1].freq - run[0].freq, step, 1e3);
    int ups = 0;
    while (ups < 60 && run[ups].up) ++ups;
    int expected = static_cast<int>(std::ceil((lock - lock * 0.9996) / step));
    CHECK(std::abs(ups - expected) <= 1);
    CHECK(!run[ups].up);
    CHECK(run.back().freq > lock * 0.999);

    auto fast = predict(params, 16, trim, 0.9, lock * 1.004, 10);
    for (const auto& period : fast) CHECK(!period.up);
    CHECK(fast[9].freq < fast[0].freq);
}

TEST(predict_is_repeatable_and_checks_input) {
    Params params = nominal();
    auto first = predict(params, 16, 59, 0.9, 3.19e9, 30);
    auto second = predict(params, 16, 59, 0.9, 3.19e9, 30);
    for (size_t k = 0; k < first.size(); ++k) CHECK(first[k].freq == second[k].freq);
    CHECK_THROWS(predict(params, 32, 59, 0.9, 3.19e9, 30));
    CHECK_THROWS(predict(params, 16, 128, 0.9, 3.19e9, 30));
    CHECK_THROWS(predict(params, 16, 59, 0.9, 0.0, 30));
    CHECK_THROWS(predict(params, 16, 59, 0.9, 3.19e9, 0));
}

// Code 58 flips at 9.980 ns and code 59 at 10.025 ns
TEST(nominal_trim_is_nearest_ten_ns) {
    CHECK(nominal_trim(nominal()) == 58);
}

// ----------------------------------------------------------------------------
// Probes that must fail
// ----------------------------------------------------------------------------
namespace {

// Balanced 64-decision windows of the plant alone, pump on, HI off. The first
// window is left out, because a one-sided pump that starts at lock still
// reads close to 16 ups in it.
int balanced_windows(const Params& params, const Faults& faults, int windows) {
    Plant plant(params, 11, faults);
    plant.release_ramps();
    int trim = nominal_trim(params);
    double lock = kDivide / ramp_law_s(params, trim);
    plant.set_vctrl(0.9);
    plant.anchor(16, 0.9, lock);
    Controls controls{16, trim, true, false, false};
    int balanced = 0;
    for (int w = 0; w < windows; ++w) {
        int ups = 0;
        for (int k = 0; k < 64; ++k) {
            Judgement judgement = plant.judge(controls, kDivide / plant.frequency(16));
            ups += judgement.up;
            plant.pump(judgement, controls);
        }
        if (w > 0 && ups >= 16 && ups <= 48) ++balanced;
    }
    return balanced;
}

}  // namespace

TEST(healthy_plant_balances) {
    CHECK(balanced_windows(nominal(), {}, 51) >= 48);
}

TEST(one_sided_pump_never_balances) {
    Params up_only = nominal();
    up_only.q_dn_fc = 1e-6;
    CHECK(balanced_windows(up_only, {}, 50) == 0);
    Params down_only = nominal();
    down_only.q_up_fc = 1e-6;
    CHECK(balanced_windows(down_only, {}, 50) == 0);
}

TEST(stuck_decision_never_balances) {
    for (int stuck : {0, 1}) {
        Faults faults;
        faults.stuck_decision = stuck;
        CHECK(balanced_windows(nominal(), faults, 50) == 0);
    }
}

// ----------------------------------------------------------------------------
// Lock point from either side
// ----------------------------------------------------------------------------
// With matched pumps the loop stops about 3 sigma inside the near edge of the
// A/B zone, so with a 1 ps window the two starts end about ab - 6 ps apart
TEST(lock_split_is_the_ab_zone) {
    std::string text = with_line(nominal_text(), "q_dn_fc", "q_dn_fc 91");
    text = with_line(text, "window_ps", "window_ps 1");
    Params matched = parse_text(with_line(text, "ab_ps", "ab_ps 0"));
    CHECK(std::fabs(lock_split_pct(matched)) < 0.02);

    double period = ramp_law_s(matched, nominal_trim(matched));
    for (double ab : {100.0, -100.0}) {
        matched.ab_ps = ab;
        CHECK_NEAR(lock_split_pct(matched), 94e-12 / period * 100.0, 0.04);
    }
}

// A pump 30% weaker down pushes both starts across the zone to its fast edge
TEST(lock_split_closes_with_pump_mismatch) {
    Params params = nominal();
    params.ab_ps = 100.0;
    params.q_dn_fc = 60.0;
    CHECK(std::fabs(lock_split_pct(params)) < 0.05);
    params.ab_ps = -100.0;
    CHECK(std::fabs(lock_split_pct(params)) < 0.05);
}

// ----------------------------------------------------------------------------
// Review finding R9
// ----------------------------------------------------------------------------
// Sigma 5 ps with the 2x step: 4.0 MHz at 110 MHz/V and 6.4 MHz at 1.5 times
// that from the linearised gain, every band alike so that the run sits near
// 3.2 GHz. The locked wander widens the window, so the step response reads
// the spread gain, 11% and 17% lower.
TEST(bandwidth_of_review_r9) {
    for (double kvco : {110e6, 165e6}) {
        std::string text = with_line(nominal_text(), "osc", "");
        for (const char* key : {"q_up_hi_fc", "q_dn_hi_fc"}) text = with_line(text, key, std::string(key) + " 160");
        text = with_line(text, "c_total_pf", "c_total_pf 40");
        text = with_line(text, "window_ps", "window_ps 5");
        text = with_line(text, "ab_ps", "ab_ps 0");
        Params params = parse_text(text + linear_osc(3.2e9, kvco / 3.2e9, 0.0));
        Bandwidth result = bandwidth(params);
        double period = kDivide / osc_frequency(params, result.peak.band, result.peak.vctrl);
        double linear = discrete_bandwidth(linear_gain(params, result.peak.band, result.peak.vctrl, period, true), period);
        double spread = discrete_bandwidth(spread_gain(params, result.peak.band, result.peak.vctrl, period, true), period);
        double review = kvco == 110e6 ? 4.0 : 6.4;
        CHECK_NEAR(linear * 1e-6, review, 0.05 * review);
        CHECK_NEAR(result.mhz / (spread * 1e-6), 1.0, 0.06);
        CHECK(result.mhz < review);
    }
}

// The case as it stood before the fit took both ramp phases and the period's
// wander in lock (failure note 8.7); the fitted figure now reads 3.56 and
// 5.32 MHz, 11 and 17% under the review's linearised figures
MISS(bandwidth_of_review_r9_within_ten_percent,
     "the fitted bandwidth reads 11 to 17% under the review's 4.0 and 6.4 MHz, which leave out the period's wander in lock (failure note 8.7)") {
    for (double kvco : {110e6, 165e6}) {
        std::string text = with_line(nominal_text(), "osc", "");
        for (const char* key : {"q_up_hi_fc", "q_dn_hi_fc"}) text = with_line(text, key, std::string(key) + " 160");
        text = with_line(text, "c_total_pf", "c_total_pf 40");
        text = with_line(text, "window_ps", "window_ps 5");
        text = with_line(text, "ab_ps", "ab_ps 0");
        Params params = parse_text(text + linear_osc(3.2e9, kvco / 3.2e9, 0.0));
        double expected = kvco == 110e6 ? 4.0 : 6.4;
        CHECK_NEAR(bandwidth(params).mhz, expected, 0.1 * expected);
    }
}

// ----------------------------------------------------------------------------
// Probe of the bandwidth row
// ----------------------------------------------------------------------------
// C1 drawn a decade small leaves about 8 pF, so each decision moves VCTRL 5.4
// times as far, and the nominal set must leave the 10 MHz row's limit
TEST(small_filter_capacitor_breaks_the_bandwidth_row) {
    Params healthy = nominal();
    CHECK(bandwidth(healthy).mhz < 10.0);
    Params small = healthy;
    small.c_total_pf = healthy.c_total_pf / 5.4;
    CHECK(bandwidth(small).mhz > 10.0);
}
