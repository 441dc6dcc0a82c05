// ----------------------------------------------------------------------------
// test_loop.cpp : closed loop around the Verilated logic
// ----------------------------------------------------------------------------
#include <cmath>

#include "check.hpp"
#include "figures.hpp"
#include "response.hpp"
#include "scratch.hpp"

using namespace hammock::model;
using hammock::test::nominal_text;
using hammock::test::parse_text;
using hammock::test::with_line;

namespace {

Params nominal() { return parse_text(nominal_text()); }

// Every code flips at one period, chosen from the osc table
Params reference_at(double freq) {
    std::string text = with_line(nominal_text(), "ramp_law", "ramp_law " + std::to_string(kDivide / freq * 1e9) + " 1.0");
    return parse_text(with_line(text, "ramp_code", ""));
}

// Band in force when the search hands over to ACQUIRE
int searched_band(const Params& params) {
    Loop loop(params, 1, 0);
    int band = -1;
    loop.on_edge = [&](const Edge& edge) {
        if (band < 0 && edge.after.cpen) band = edge.after.band;
    };
    loop.set_enable(true, true);
    for (long k = 0; k < 2000 && band < 0; ++k) loop.run_edges(1);
    return band;
}

struct Ending {
    bool ever_locked = false;
    bool cal_fail = false;
};

Ending run_faulted(const Params& params, const Faults& faults, long edges) {
    Loop loop(params, 2, nominal_trim(params), 0, faults);
    Ending ending;
    loop.on_edge = [&](const Edge& edge) {
        ending.ever_locked = ending.ever_locked || edge.after.lock;
        ending.cal_fail = edge.after.cal_fail;
    };
    loop.set_enable(true, true);
    loop.run_edges(edges);
    return ending;
}

}  // namespace

// ----------------------------------------------------------------------------
// Cold start
// ----------------------------------------------------------------------------
TEST(ckr_only_while_bias_enabled) {
    Params params = nominal();
    Loop loop(params, 1, 58);
    loop.run_until(5e-6);
    CHECK(loop.edges() == 0);
    Outputs reset = loop.outputs();
    CHECK(!reset.cpen && reset.pre && reset.band == 16 && !reset.gate && !reset.lock && reset.trim == 58);

    loop.set_enable(true, false);
    loop.run_until(10e-6);
    CHECK(loop.edges() == 0);

    loop.set_enable(true, true);
    loop.run_until(10e-6 + params.start_us * 1e-6 - 1e-9);
    CHECK(loop.edges() == 0);
    loop.run_until(10e-6 + params.start_us * 1e-6 + 1e-9);
    CHECK(loop.edges() == 1);

    // en low stops CKR at once, and it comes back start_us after en rises
    loop.run_until(12e-6);
    long running = loop.edges();
    CHECK(running > 150);
    loop.set_enable(false, true);
    loop.run_until(14e-6);
    CHECK(loop.edges() == running);
    CHECK(loop.outputs().pre && !loop.outputs().cpen);
    loop.set_enable(true, true);
    loop.run_until(14e-6 + params.start_us * 1e-6 - 1e-9);
    CHECK(loop.edges() == running);
    loop.run_until(14.5e-6);
    CHECK(loop.edges() > running);
}

TEST(cold_start_locks) {
    Params params = nominal();
    Loop loop(params, 3, nominal_trim(params));
    LockRun run = run_to_lock(loop);
    CHECK(run.locked);
    CHECK(run.time_us > params.start_us);
    CHECK(run.time_us < 20.0);
    double lock = kDivide / ramp_law_s(params, nominal_trim(params));
    loop.run_edges(200);
    CHECK_NEAR(loop.plant().frequency(loop.outputs().band) / lock, 1.0, 0.003);
}

TEST(preset_acts_before_ckr) {
    Params params = nominal();
    Loop loop(params, 1, 58);
    loop.plant().set_vctrl(params.vctrl_max_v);
    loop.run_until(kPresetTau);
    CHECK_NEAR(loop.plant().vctrl(), 0.9 + 0.7 * std::exp(-1.0), 1e-6);
}

// ----------------------------------------------------------------------------
// Band search
// ----------------------------------------------------------------------------
// The reference sits between two bands at 0.9 V, and the search keeps the
// faster one, because an UP majority clears the bit under test
TEST(search_ends_in_given_band) {
    Params params = nominal();
    for (int band : {5, 26, 16, 0}) {
        double between = std::sqrt(osc_frequency(params, band, 0.9) * osc_frequency(params, band + 1, 0.9));
        CHECK(searched_band(reference_at(between)) == band);
    }
}

// ----------------------------------------------------------------------------
// Stall detection
// ----------------------------------------------------------------------------
TEST(stall_flagged_for_each_ramp) {
    Params params = nominal();
    for (Ramp ramp : {Ramp::a, Ramp::b})
        for (RampFault fault : {RampFault::stuck_low, RampFault::stuck_high})
            for (Ramp first : {Ramp::a, Ramp::b}) {
                long periods = stall_periods(params, {ramp, fault, first});
                CHECK(periods >= 3);
                CHECK(periods <= 16);
            }
}

// Probe of the stall row: with both ramps healthy nothing is ever flagged, and
// the count runs to its cap, far past the row's 16 periods
TEST(unflagged_stall_reads_its_cap) {
    Params params = nominal();
    CHECK(stall_periods(params, {Ramp::a, RampFault::none, Ramp::a}) == kStallEdges);
}

// ----------------------------------------------------------------------------
// Probes that must fail
// ----------------------------------------------------------------------------
TEST(stuck_decision_never_locks) {
    for (int stuck : {0, 1}) {
        Faults faults;
        faults.stuck_decision = stuck;
        Ending ending = run_faulted(nominal(), faults, 6000);
        CHECK(!ending.ever_locked);
        CHECK(ending.cal_fail);
    }
}

TEST(one_sided_pump_never_locks) {
    Params up_only = nominal();
    up_only.q_dn_fc = up_only.q_dn_hi_fc = 1e-6;
    Params down_only = nominal();
    down_only.q_up_fc = down_only.q_up_hi_fc = 1e-6;
    for (const Params* params : {&up_only, &down_only}) {
        Ending ending = run_faulted(*params, {}, 6000);
        CHECK(!ending.ever_locked);
        CHECK(ending.cal_fail);
    }
}

TEST(lost_reference_stalls) {
    Faults faults;
    faults.ramp_a = faults.ramp_b = RampFault::stuck_low;
    Loop loop(nominal(), 1, 58, 0, faults);
    loop.set_enable(true, true);
    loop.run_edges(200);
    CHECK(loop.outputs().stall);
    CHECK(!loop.outputs().cpen);
    CHECK(!loop.outputs().lock);
}

// ----------------------------------------------------------------------------
// Output divider gate
// ----------------------------------------------------------------------------
// A gate request passes two cks flops (frame cycles 4, 12, 20 and 28) and the
// load in cycle 31, so GATED answers 11.5 to 42.5 LC cycles after the CKR edge
// at phases k + 0.5, and 0.1 ns later.
TEST(gated_answers_at_the_frame_load) {
    Params params = nominal();
    for (int k = 0; k < 32; ++k) {
        double phase = k + 0.5;
        double cycles = 31.0 - phase + (phase > 20.0 ? 32.0 : 0.0);
        Loop loop(params, 1, nominal_trim(params));
        loop.set_sck_period(4e-9);
        loop.set_frame_phase(phase);

        // Opening at lock
        double opened = -1.0, cycle = 0.0;
        loop.on_edge = [&](const Edge& edge) {
            if (opened < 0.0 && !edge.before.gate && edge.after.gate) {
                opened = edge.time;
                cycle = 1.0 / edge.freq;
            }
        };
        loop.set_enable(true, true);
        for (long edge = 0; edge < 4000 && opened < 0.0; ++edge) loop.run_edges(1);
        CHECK(opened > 0.0);
        loop.run_edges(8);
        CHECK(!loop.gated());
        CHECK_NEAR((loop.gated_time() - opened) * 1e9, (cycles * cycle + 0.1e-9) * 1e9, 0.02);

        // Closing on a band write
        double closed = -1.0;
        loop.on_edge = [&](const Edge& edge) {
            if (closed < 0.0 && edge.before.gate && !edge.after.gate) {
                closed = edge.time;
                cycle = 1.0 / edge.freq;
            }
        };
        loop.write_register(0, loop.outputs().band << 1 | 1);
        loop.run_edges(40);
        CHECK(closed > 0.0 && loop.gated());
        CHECK_NEAR((loop.gated_time() - closed) * 1e9, (cycles * cycle + 0.1e-9) * 1e9, 0.02);
    }
}

TEST(frame_phase_outside_the_frame_throws) {
    Loop loop(nominal(), 1, 58);
    CHECK_THROWS(loop.set_frame_phase(32.0));
    CHECK_THROWS(loop.set_frame_phase(-0.5));
    loop.set_frame_phase(31.5);
}

// ----------------------------------------------------------------------------
// Serial port
// ----------------------------------------------------------------------------
TEST(serial_write_and_read_back) {
    for (double sck : {1e-6, 4e-9}) {
        Loop loop(nominal(), 1, 58, 1);
        loop.set_sck_period(sck);
        loop.set_enable(true, true);
        loop.run_until(1e-6);
        loop.write_register(1, 0x2a);
        loop.write_register(2, 2);
        loop.read_register(1);
        loop.read_register(2);
        while (loop.serial_busy()) loop.run_until(loop.time() + sck);
        loop.run_until(loop.time() + 100e-9);
        CHECK(loop.reads().size() == 2);
        CHECK(loop.reads().size() == 2 && loop.reads()[0] == 0x2a && loop.reads()[1] == 2);
        CHECK(loop.outputs().trim == 0x2a);
        CHECK(loop.outputs().ratio == 2);
    }
}

// ----------------------------------------------------------------------------
// Dither and worst cases
// ----------------------------------------------------------------------------
// Without ripple the frequency walks with sigma dF / sqrt(2g - g^2)
TEST(dither_matches_the_random_walk) {
    Params params = nominal();
    params.ripple_mv = 0.0;
    Loop loop(params, 1, nominal_trim(params));
    CHECK(run_to_lock(loop).locked);
    loop.run_edges(256);
    int band = loop.outputs().band;
    double vctrl = loop.plant().vctrl();
    double freq = loop.plant().frequency(band);
    double period = kDivide / freq;
    double gain = linear_gain(params, band, vctrl, period, false);
    double step = osc_kvco(params, band, vctrl) * 0.5 * (pump_step_v(params, true, false) - pump_step_v(params, false, false));
    double sigma = step / std::sqrt(2 * gain - gain * gain);
    double expected = kOutputDivide / freq * sigma / freq * 1e12;
    double dither = pj_dither_ps(params, 4096);
    CHECK_NEAR(dither / expected, 1.0, 0.2);

    params.ripple_mv = 6.0;
    double spike = kOutputDivide / freq * osc_kvco(params, band, vctrl) * 6e-3 / freq * 1e12;
    double with_ripple = pj_dither_ps(params, 4096);
    CHECK_NEAR(with_ripple / std::sqrt(dither * dither + spike * spike / 2), 1.0, 0.15);
}

TEST(worst_stall_is_the_largest_case) {
    Params params = nominal();
    long largest = 0;
    for (Ramp ramp : {Ramp::a, Ramp::b})
        for (RampFault fault : {RampFault::stuck_low, RampFault::stuck_high})
            for (Ramp first : {Ramp::a, Ramp::b}) largest = std::max(largest, stall_periods(params, {ramp, fault, first}));
    CHECK(stall_periods(params) == largest);
}

TEST(lock_time_is_the_worst_start) {
    Params params = nominal();
    double worst = lock_time_us(params);
    for (std::uint64_t seed : {1, 4})
        for (double vctrl : {params.vctrl_min_v, params.vctrl_max_v}) {
            Loop loop(params, seed, nominal_trim(params));
            loop.plant().set_vctrl(vctrl);
            LockRun run = run_to_lock(loop);
            CHECK(run.locked);
            CHECK(run.time_us <= worst);
        }
}

TEST(unlocked_run_reports_its_length) {
    Params params = nominal();
    Loop loop(params, 1, 0);
    LockRun run = run_to_lock(loop, 3000);
    CHECK(!run.locked);
    CHECK(run.edges == 0);

    // 3000 CKR periods of at least 8 ns after the start
    CHECK(run.time_us > params.start_us + 3000 * 8e-3);
}
