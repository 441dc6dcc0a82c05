// ----------------------------------------------------------------------------
// test_plant.cpp : ramp, sampler, pump, filter and oscillator equations
// ----------------------------------------------------------------------------
#include <cmath>

#include "check.hpp"
#include "plant.hpp"
#include "response.hpp"
#include "scratch.hpp"

using namespace hammock::model;
using hammock::test::linear_osc;
using hammock::test::nominal_text;
using hammock::test::parse_text;
using hammock::test::with_line;

namespace {

Params nominal() { return parse_text(nominal_text()); }

// Reference of 10 ns at every code, A and B apart by ab_ps
Params flat_reference(double ab_ps, double window_ps) {
    std::string text = with_line(nominal_text(), "ramp_law", "ramp_law 10.0 1.0");
    text = with_line(text, "ramp_code", "");
    text = with_line(text, "ab_ps", "ab_ps " + std::to_string(ab_ps));
    return parse_text(with_line(text, "window_ps", "window_ps " + std::to_string(window_ps)));
}

// Fraction of UP decisions at a fixed reference period
double up_fraction(const Params& params, double period, Ramp only, int count) {
    Plant plant(params, 7);
    plant.release_ramps();
    Controls controls{16, 0, false, false, false};
    int ups = 0, judged = 0;
    while (judged < count) {
        Judgement judgement = plant.judge(controls, period);
        if (judgement.ramp != only) continue;
        ups += judgement.up;
        ++judged;
    }
    return static_cast<double>(ups) / count;
}

}  // namespace

// ----------------------------------------------------------------------------
// Ramp reference
// ----------------------------------------------------------------------------
TEST(ramp_law_is_geometric_with_measured_points) {
    Params params = nominal();
    CHECK_NEAR(ramp_law_s(params, 0), params.ramp_p0_ns * 1e-9, 1e-18);
    CHECK_NEAR(ramp_law_s(params, 100), params.ramp_p0_ns * std::pow(params.ramp_ratio, 100) * 1e-9, 1e-18);
    CHECK_NEAR(ramp_law_s(params, 127) / ramp_law_s(params, 0), 1.76, 1e-6);
    CHECK_NEAR(ramp_law_s(params, 59), 10.025e-9, 1e-18);
    CHECK_NEAR(ramp_law_s(params, 60) / ramp_law_s(params, 58), std::pow(params.ramp_ratio, 2), 1e-3);
}

TEST(ramp_a_minus_b_is_ab) {
    Params early_b = flat_reference(6.0, 8.0);
    CHECK_NEAR(flip_period_s(early_b, 0, Ramp::a), 10.003e-9, 1e-16);
    CHECK_NEAR(flip_period_s(early_b, 0, Ramp::b), 9.997e-9, 1e-16);
    Params early_a = flat_reference(-6.0, 8.0);
    CHECK_NEAR(flip_period_s(early_a, 0, Ramp::a) - flip_period_s(early_a, 0, Ramp::b), -6e-12, 1e-16);
}

TEST(ramps_alternate) {
    Params params = nominal();
    Plant plant(params, 1);
    Controls controls;
    Ramp previous = plant.judge(controls, 10e-9).ramp;
    for (int k = 0; k < 9; ++k) {
        Ramp ramp = plant.judge(controls, 10e-9).ramp;
        CHECK(ramp != previous);
        previous = ramp;
    }
}

TEST(unreleased_ramp_reads_down_and_dead) {
    Params params = nominal();
    Plant plant(params, 1);
    Controls controls;
    Judgement first = plant.judge(controls, 20e-9);
    CHECK(!first.up);
    CHECK(!first.alive);
    Judgement second = plant.judge(controls, 20e-9);
    CHECK(second.up);
    CHECK(second.alive);
}

// ----------------------------------------------------------------------------
// Sampler window
// ----------------------------------------------------------------------------
// P(UP) = Phi((T - T_flip) / sigma), so 0.5, 0.841 and 0.159 at 0 and +-1 sigma
TEST(window_of_known_balance) {
    Params params = flat_reference(0.0, 8.0);
    CHECK_NEAR(up_fraction(params, 10.000e-9, Ramp::a, 20000), 0.5, 0.015);
    CHECK_NEAR(up_fraction(params, 10.008e-9, Ramp::a, 20000), 0.8413, 0.012);
    CHECK_NEAR(up_fraction(params, 9.992e-9, Ramp::b, 20000), 0.1587, 0.012);
    CHECK_NEAR(up_fraction(params, 10.016e-9, Ramp::b, 20000), 0.9772, 0.006);
}

// Ramp A flips 20 ps late, so at its own 50% point B reads UP nearly always
TEST(window_follows_each_ramp) {
    Params params = flat_reference(20.0, 8.0);
    CHECK_NEAR(up_fraction(params, 10.010e-9, Ramp::a, 10000), 0.5, 0.02);
    CHECK_NEAR(up_fraction(params, 10.010e-9, Ramp::b, 10000), 0.9938, 0.005);
    CHECK_NEAR(up_fraction(params, 9.990e-9, Ramp::b, 10000), 0.5, 0.02);
    CHECK_NEAR(up_fraction(params, 9.990e-9, Ramp::a, 10000), 0.0062, 0.005);
}

TEST(window_noise_is_seeded) {
    Params params = nominal();
    Plant first(params, 42), second(params, 42), other(params, 43);
    double a = 0, b = 0, c = 0;
    for (int k = 0; k < 100; ++k) {
        a += first.gaussian();
        b += second.gaussian();
        c += other.gaussian();
    }
    CHECK(a == b);
    CHECK(a != c);
}

// ----------------------------------------------------------------------------
// Faults
// ----------------------------------------------------------------------------
TEST(stuck_ramp_is_dead_in_its_own_slots) {
    Params params = flat_reference(0.0, 8.0);
    for (RampFault fault : {RampFault::stuck_low, RampFault::stuck_high})
        for (Ramp stuck : {Ramp::a, Ramp::b}) {
            Faults faults;
            (stuck == Ramp::a ? faults.ramp_a : faults.ramp_b) = fault;
            Plant plant(params, 3, faults);
            plant.release_ramps();
            Controls controls;
            // 5 ps slow and 5 ps fast in turn, so a live ramp reads both ways
            for (int k = 0; k < 40; ++k) {
                double period = (k / 2) % 2 ? 9.95e-9 : 10.05e-9;
                Judgement judgement = plant.judge(controls, period);
                if (judgement.ramp == stuck) {
                    CHECK(!judgement.alive);
                    CHECK(judgement.up == (fault == RampFault::stuck_high));
                } else {
                    CHECK(judgement.alive);
                    CHECK(judgement.up == (period > 10e-9));
                }
            }
        }
}

TEST(stuck_decision_keeps_ramps_alive) {
    Params params = flat_reference(0.0, 8.0);
    Faults faults;
    faults.stuck_decision = 1;
    Plant plant(params, 3, faults);
    plant.release_ramps();
    Controls controls;
    for (int k = 0; k < 10; ++k) {
        Judgement judgement = plant.judge(controls, 9.5e-9);
        CHECK(judgement.up);
        CHECK(judgement.alive);
    }
}

TEST(trim_offset_moves_the_law) {
    Params params = nominal();
    Faults faults;
    faults.trim_offset = 40;
    Plant plant(params, 3, faults);
    plant.release_ramps();
    plant.set_noise(false);
    Controls controls;
    controls.trim = 10;
    Judgement judgement = plant.judge(controls, 10e-9);
    CHECK_NEAR(judgement.flip, ramp_law_s(params, 50) + 0.5e-12, 1e-16);
}

// ----------------------------------------------------------------------------
// Oscillator
// ----------------------------------------------------------------------------
TEST(osc_interpolates_within_a_band) {
    std::string text = with_line(nominal_text(), "osc", "");
    Params params = parse_text(text + linear_osc(3.2e9, 0.05, 0.0065));
    // 160 MHz/V in band 16, 0.65% a band
    CHECK_NEAR(osc_frequency(params, 16, 0.9), 3.2e9, 1.0);
    CHECK_NEAR(osc_frequency(params, 16, 0.6), 3.2e9 * (1 - 0.015), 1.0);
    CHECK_NEAR(osc_frequency(params, 16, 1.2), 3.2e9 * (1 + 0.015), 1.0);
    CHECK_NEAR(osc_kvco(params, 16, 0.4), 160e6, 1.0);
    CHECK_NEAR(osc_frequency(params, 15, 0.9), 3.2e9 * 1.0065, 1.0);
    CHECK_NEAR(osc_frequency(params, 17, 0.9), 3.2e9 / 1.0065, 1.0);
    // The end segments continue past the table
    CHECK_NEAR(osc_frequency(params, 16, 1.6), 3.2e9 * (1 + 0.035), 1.0);
    CHECK_NEAR(osc_frequency(params, 16, 0.2), 3.2e9 * (1 - 0.035), 1.0);
}

TEST(osc_band_of_one_point_is_flat) {
    std::string text = with_line(nominal_text(), "osc", "");
    std::string osc = linear_osc(3.2e9, 0.05, 0.0065);
    std::string kept;
    std::istringstream in(osc);
    for (std::string row; std::getline(in, row);)
        if (row.rfind("osc 3 ", 0) != 0 || row.rfind("osc 3 0.9 ", 0) == 0) kept += row + "\n";
    Params params = parse_text(text + kept);
    double f3 = 3.2e9 * std::pow(1.0065, 13);
    CHECK_NEAR(osc_frequency(params, 3, 0.9), f3, 1.0);
    CHECK_NEAR(osc_frequency(params, 3, 0.3), f3, 1.0);
    CHECK_NEAR(osc_frequency(params, 3, 1.5), f3, 1.0);
    CHECK_NEAR(osc_kvco(params, 3, 1.2), 0.0, 1e-9);
    // Its neighbours keep their slope
    CHECK_NEAR(osc_kvco(params, 4, 1.2), 3.2e9 * std::pow(1.0065, 12) * 0.05, 1.0);
}

TEST(osc_table_of_flat_bands_has_no_gain) {
    std::string text = with_line(nominal_text(), "osc", "");
    std::string kept;
    std::istringstream in(linear_osc(3.2e9, 0.05, 0.0065));
    for (std::string row; std::getline(in, row);)
        if (row.find(" 0.9 ") != std::string::npos) kept += row + "\n";
    Params params = parse_text(text + kept);
    CHECK(params.osc.size() == 32);
    CHECK_THROWS(peak_kvco(params));
}

TEST(osc_kvco_of_each_segment) {
    Params params = nominal();
    double low = osc_kvco(params, 16, 0.4);
    double high = osc_kvco(params, 16, 1.4);
    double f = 3.2e9;
    CHECK_NEAR(low, f * (0.035 + 2 * 0.010 * 0.5), 1e5);
    CHECK_NEAR(high, f * (0.035 - 2 * 0.010 * 0.5), 1e5);
    CHECK(low > high);
}

TEST(osc_scale_fault) {
    Params params = nominal();
    Faults faults;
    faults.osc_scale = 1.2;
    Plant plant(params, 1, faults);
    CHECK_NEAR(plant.frequency(16, 0.9), 3.84e9, 1.0);
}

TEST(osc_anchor_keeps_the_gain) {
    Params params = nominal();
    Plant plant(params, 1);
    plant.anchor(16, 0.9, 3.21e9);
    CHECK_NEAR(plant.frequency(16, 0.9), 3.21e9, 1.0);
    CHECK_NEAR(plant.frequency(16, 1.0) - plant.frequency(16, 0.9),
               osc_frequency(params, 16, 1.0) - osc_frequency(params, 16, 0.9), 1.0);
}

// ----------------------------------------------------------------------------
// Pump and filter
// ----------------------------------------------------------------------------
TEST(pump_step_is_charge_over_capacitance) {
    Params params = nominal();
    CHECK_NEAR(pump_step_v(params, true, false), 91e-15 / 44e-12, 1e-9);
    CHECK_NEAR(pump_step_v(params, false, false), -88.17e-15 / 44e-12, 1e-9);
    CHECK_NEAR(pump_step_v(params, true, true), 181.73e-15 / 44e-12, 1e-9);
    CHECK_NEAR(pump_step_v(params, false, true), -176.08e-15 / 44e-12, 1e-9);
}

// A slew of 50 UPs then 50 DNs moves VCTRL by exactly 50 steps each way
TEST(slew_of_known_steps) {
    Params params = flat_reference(0.0, 8.0);
    Plant plant(params, 5);
    plant.release_ramps();
    plant.set_vctrl(0.5);
    Controls controls{16, 0, true, false, false};
    double f0 = plant.frequency(16);
    for (int k = 0; k < 50; ++k) plant.pump(plant.judge(controls, 11e-9), controls);
    double up_v = 50 * 91e-15 / 44e-12;
    CHECK_NEAR(plant.vctrl(), 0.5 + up_v, 1e-9);
    CHECK_NEAR(plant.frequency(16) - f0, osc_frequency(params, 16, 0.5 + up_v) - osc_frequency(params, 16, 0.5), 1.0);

    controls.hi = true;
    for (int k = 0; k < 50; ++k) plant.pump(plant.judge(controls, 9e-9), controls);
    CHECK_NEAR(plant.vctrl(), 0.5 + up_v - 50 * 176.08e-15 / 44e-12, 1e-9);
}

TEST(pump_off_holds_and_rails_clamp) {
    Params params = flat_reference(0.0, 8.0);
    Plant plant(params, 5);
    plant.release_ramps();
    plant.set_vctrl(0.7);
    Controls off{16, 0, false, false, false};
    for (int k = 0; k < 20; ++k) plant.pump(plant.judge(off, 11e-9), off);
    CHECK_NEAR(plant.vctrl(), 0.7, 1e-12);

    Controls on{16, 0, true, true, false};
    for (int k = 0; k < 2000; ++k) plant.pump(plant.judge(on, 11e-9), on);
    CHECK_NEAR(plant.vctrl(), params.vctrl_max_v, 1e-12);
    for (int k = 0; k < 2000; ++k) plant.pump(plant.judge(on, 9e-9), on);
    CHECK_NEAR(plant.vctrl(), params.vctrl_min_v, 1e-12);
}

TEST(preset_is_first_order) {
    Params params = nominal();
    Plant plant(params, 5);
    plant.set_vctrl(0.2);
    Controls pre{16, 0, false, false, true};
    plant.relax(pre, kPresetTau);
    CHECK_NEAR(plant.vctrl(), 0.9 - 0.7 * std::exp(-1.0), 1e-9);
    plant.relax(pre, 10 * kPresetTau);
    CHECK_NEAR(plant.vctrl(), 0.9, 1e-4);

    plant.set_vctrl(1.5);
    Controls held{16, 0, false, false, false};
    plant.relax(held, kPresetTau);
    CHECK_NEAR(plant.vctrl(), 1.5, 1e-12);
}
