// ----------------------------------------------------------------------------
// test_bounce.cpp : flip shift from a CKR-synchronous supply pulse
// ----------------------------------------------------------------------------
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_bounce.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double vdd = 1.8;
const double base_period = 10e-9;
const double latch_delay = 0.7e-9;
const double slope = 4.8e7;        // held difference per period, V/s (0.048 mV/ps)
const double held_base = -0.2e-3;  // V at the base period
const double amplitude = 18e-3;
const double step = 5e-12;

// Linear edge of the given width, from 0 to 1 centred on x = 0
double edge(double x, double width) {
    if (x <= -width / 2) return 0.0;
    if (x >= width / 2) return 1.0;
    return x / width + 0.5;
}

struct Run {
    double period = base_period;
    double phase = 0.0;             // pulse start after the source's edge
    double level = 0.0;             // source pulse, V
    double ramp_share = 1.0;        // share of the pulse that reaches each pin
    double sampler_share = 1.0;
    double held_shift = 0.0;        // the pulse train's change of the held difference
    double held_sign = 1.0;         // -1 writes VTH - RACT in place of RACT - VTH
    bool latch = true;              // false: clb never falls
    bool garble = false;
};

// Rows as bounce.sp writes them: CKR rising at 0.5 ns + n period, the latch
// 0.7 ns after each rise, and a pulse train of 1 ns from 0.5 ns + phase
std::string run_text(const Run& run) {
    std::ostringstream text;
    text << "time v(ckr) bounce v(vddr) v(vdds) v(ract) v(vth) v(xs.clb)\n";
    double stop = 0.5e-9 + 2 * run.period + 2.5e-9;
    auto count = static_cast<int>(std::lround(stop / step));
    for (int k = 0; k <= count; ++k) {
        double x = k * step;
        double from_edge = std::fmod(x - 0.5e-9 + 10 * run.period, run.period);
        double ckr = vdd * (edge(from_edge, 30e-12) - edge(from_edge - run.period / 2, 30e-12));
        double clb = run.latch ? vdd * (1.0 - edge(from_edge - latch_delay, 20e-12) +
                                        edge(from_edge - latch_delay - run.period / 2, 20e-12))
                               : vdd;
        double pulse = 0.0;
        if (run.level != 0.0) {
            double from_start = std::fmod(x - 0.5e-9 - run.phase + 10 * run.period, run.period);
            pulse = run.level * (edge(from_start - 25e-12, 50e-12) - edge(from_start - 1e-9 + 25e-12, 50e-12));
        }
        double held = held_base + slope * (run.period - base_period);
        held += run.held_shift;
        double vth = 0.6 + 0.3 * pulse;
        double ract = vth + run.held_sign * held;
        text << x << " " << ckr << " " << pulse << " " << vdd + run.ramp_share * pulse << " "
             << vdd + run.sampler_share * pulse << " ";
        if (run.garble && k == count / 2) text << "O.6";
        else text << ract;
        text << " " << vth << " " << clb << "\n";
    }
    return text.str();
}

Table table(const Run& run) { return parse_table(run_text(run), "synthetic"); }

Run base() { return Run{}; }

Run longer() {
    Run run;
    run.period = base_period + 50e-12;
    return run;
}

Run pulsed(double phase, double held_shift) {
    Run run;
    run.phase = phase;
    run.level = amplitude;
    run.held_shift = held_shift;
    return run;
}

// Flip shift over the period, %, per mV, for a held shift at the base period
double expected_pct(double held_shift) {
    return -held_shift / slope / base_period * 100.0 / (amplitude * 1e3);
}

std::map<std::string, double> measure(test::Folder& folder, const std::vector<Run>& pulses) {
    std::vector<std::string> args{"1.8", "3", folder.write("base.txt", run_text(base())),
                                  folder.write("longer.txt", run_text(longer()))};
    for (size_t i = 0; i < pulses.size(); ++i)
        args.push_back(folder.write("pulsed_" + std::to_string(i) + ".txt", run_text(pulses[i])));
    std::ostringstream out;
    commands().at("ramp-bounce").run(args, out);
    std::istringstream lines(out.str());
    std::string figures;
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("#", 0) != 0) figures += line + "\n";
    return test::figures(figures);
}

}  // namespace

TEST(bounce_known_answer) {
    // A pulse over the latch that lowers the held difference by 5 mV, and one
    // 5 ns earlier that raises it by 0.5 mV
    auto report = bounce_report(table(base()), table(longer()),
                                {table(pulsed(0.2e-9, -5e-3)), table(pulsed(5e-9, 0.5e-3))}, vdd, 3);
    CHECK_NEAR(report.period, base_period, 1e-14);
    CHECK_NEAR(report.held_slope, slope, slope * 1e-3);
    CHECK(report.points.size() == 2);
    CHECK(report.worst == 0);
    // the pulse's half-height rise lies 25 ps after its start
    CHECK_NEAR(report.points[0].phase, 0.225e-9, 5e-12);
    CHECK_NEAR(report.points[1].phase, 5.025e-9, 5e-12);
    CHECK_NEAR(report.points[0].ramp_pin, amplitude, 1e-6);
    CHECK_NEAR(report.points[0].held_shift, -5e-3, 1e-6);
    CHECK_NEAR(report.points[0].flip_shift, 5e-3 / slope, 0.1e-12);
    CHECK_NEAR(report.points[0].pct_per_mv, expected_pct(-5e-3), 1e-5);
    CHECK_NEAR(report.points[1].pct_per_mv, expected_pct(0.5e-3), 1e-5);
    CHECK_NEAR(report.least_pin, amplitude, 1e-6);
}

TEST(bounce_worst_phase_in_either_order) {
    for (bool swapped : {false, true}) {
        test::Folder folder;
        std::vector<Run> pulses{pulsed(0.2e-9, -5e-3), pulsed(5e-9, 2e-3)};
        if (swapped) std::swap(pulses[0], pulses[1]);
        auto found = measure(folder, pulses);
        CHECK_NEAR(found["shift_pct_per_mv"], std::fabs(expected_pct(-5e-3)), 1e-5);
        CHECK_NEAR(found["worst_phase_ns"], 0.225, 5e-3);
        CHECK_NEAR(found["worst_shift_ps"], 5e-3 / slope * 1e12, 0.1);
        CHECK_NEAR(found["held_slope_mv_per_ps"], 0.048, 1e-4);
        CHECK_NEAR(found["pulse_seen_mv"], 18, 1e-3);
    }
}

TEST(bounce_sign_of_the_shift) {
    // a pulse that raises the held difference shortens the flip period
    auto report = bounce_report(table(base()), table(longer()), {table(pulsed(0.2e-9, 3e-3))}, vdd, 3);
    CHECK(report.points[0].flip_shift < 0.0);
    CHECK_NEAR(report.points[0].flip_shift, -3e-3 / slope, 0.1e-12);
    CHECK(report.points[0].pct_per_mv < 0.0);
}

// Probes: each must fail row supply_bounce or give no figure

TEST(bounce_probe_threshold_following_the_pulse_fails_the_row) {
    // VTH taken straight from the bounced supply: 18 mV of pulse moves the
    // held difference by about a third of it, as the review measured
    test::Folder folder;
    auto found = measure(folder, {pulsed(0.2e-9, -5e-3)});
    CHECK(found["shift_pct_per_mv"] > 0.01);
}

TEST(bounce_probe_pulse_that_never_reaches_a_pin) {
    auto run = pulsed(0.2e-9, -5e-3);
    run.ramp_share = 0.0;
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(run)}, vdd, 3));
    run.ramp_share = 1.0;
    run.sampler_share = 0.2;
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(run)}, vdd, 3));
    // no pulse at the source at all
    auto flat = pulsed(0.2e-9, -5e-3);
    flat.level = 0.0;
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(flat)}, vdd, 3));
}

TEST(bounce_probe_swapped_sign_of_the_held_difference) {
    // VTH - RACT in place of RACT - VTH: the held difference falls with the period
    auto swapped_base = base(), swapped_longer = longer(), swapped_pulse = pulsed(0.2e-9, -5e-3);
    for (Run* run : {&swapped_base, &swapped_longer, &swapped_pulse}) run->held_sign = -1.0;
    CHECK_THROWS(bounce_report(table(swapped_base), table(swapped_longer), {table(swapped_pulse)}, vdd, 3));
}

TEST(bounce_probe_latch_that_never_fires) {
    auto stuck = pulsed(0.2e-9, -5e-3);
    stuck.latch = false;
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(stuck)}, vdd, 3));
    auto stuck_base = base();
    stuck_base.latch = false;
    CHECK_THROWS(bounce_report(table(stuck_base), table(longer()), {table(pulsed(0.2e-9, -5e-3))}, vdd, 3));
}

TEST(bounce_refuses_runs_that_do_not_match) {
    // a pulse in the unpulsed run
    CHECK_THROWS(bounce_report(table(pulsed(0.2e-9, 0.0)), table(longer()), {table(pulsed(0.2e-9, -5e-3))}, vdd, 3));
    // slope run at the base period
    CHECK_THROWS(bounce_report(table(base()), table(base()), {table(pulsed(0.2e-9, -5e-3))}, vdd, 3));
    // pulsed run at another period
    auto other = pulsed(0.2e-9, -5e-3);
    other.period = base_period + 20e-12;
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(other)}, vdd, 3));
    // no pulsed run, judging edge beyond the run, or a judging edge with none before it
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {}, vdd, 3));
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(pulsed(0.2e-9, -5e-3))}, vdd, 4));
    CHECK_THROWS(bounce_report(table(base()), table(longer()), {table(pulsed(0.2e-9, -5e-3))}, vdd, 1));
}

TEST(bounce_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good_base = folder.write("base.txt", run_text(base()));
    auto good_longer = folder.write("longer.txt", run_text(longer()));
    auto good = folder.write("pulsed.txt", run_text(pulsed(0.2e-9, -5e-3)));
    auto garbled_run = pulsed(0.2e-9, -5e-3);
    garbled_run.garble = true;
    auto garbled = folder.write("garbled.txt", run_text(garbled_run));
    auto no_clb = folder.write("no_clb.txt", "time v(ckr) bounce v(vddr) v(vdds) v(ract) v(vth)\n0 0 0 1.8 1.8 0.6 0.6\n");
    auto& bounce = commands().at("ramp-bounce");
    std::ostringstream out;
    CHECK_THROWS(bounce.run({"1.8", "3", good_base, good_longer, garbled}, out));
    CHECK_THROWS(bounce.run({"1.8", "3", good_base, good_longer, folder.path("missing.txt")}, out));
    CHECK_THROWS(bounce.run({"1.8", "3", good_base, good_longer, no_clb}, out));
    CHECK_THROWS(bounce.run({"1.8", "3", good_base, good_longer}, out));
    CHECK_THROWS(bounce.run({"high", "3", good_base, good_longer, good}, out));
    CHECK_THROWS(bounce.run({"1.8", "2.5", good_base, good_longer, good}, out));
    CHECK_THROWS(bounce.run({"0", "3", good_base, good_longer, good}, out));
    CHECK(out.str().empty());
}
