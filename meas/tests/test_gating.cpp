// ----------------------------------------------------------------------------
// test_gating.cpp : margin of the ramp's gated cut-off clock
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_gating.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double vdd = 1.8;
const double edge = 40e-12;
const double step = 2e-12;
const double length = 41e-9;

// A linear 40 ps edge leaves its rail (10%) 16 ps before its centre and arrives (90%) 16 ps after it
const double rail = 0.4 * edge;

// Wave that starts high or low and toggles at each time, with linear edges centred on them
double toggled(const std::vector<double>& toggles, bool high, double x) {
    double state = high ? 1.0 : 0.0;
    for (double at : toggles) {
        if (x >= at + edge / 2) {
            state = 1.0 - state;
        } else if (x > at - edge / 2) {
            double moved = (x - at) / edge + 0.5;
            return vdd * (state + (1.0 - 2.0 * state) * moved);
        } else {
            break;
        }
    }
    return vdd * state;
}

// ckc high from 0.5 ns for 5 ns in every 10 ns, until stop
std::vector<double> clock_edges(double stop) {
    std::vector<double> toggles;
    for (double rise = 0.5e-9; rise < stop; rise += 10e-9) {
        toggles.push_back(rise);
        if (rise + 5e-9 < stop) toggles.push_back(rise + 5e-9);
    }
    return toggles;
}

// pfa and pfb toggle at every ckc fall plus their own delays
std::vector<double> phase_edges(double delay, double stop = length) {
    std::vector<double> toggles;
    for (double fall = 5.5e-9; fall + delay < stop; fall += 10e-9) toggles.push_back(fall + delay);
    return toggles;
}

// Rows as the ramp bench writes them, in the given column order
std::string run_text(const std::vector<double>& ckc, const std::vector<double>& pfa,
                     const std::vector<double>& pfb, bool swapped) {
    std::ostringstream text;
    text << (swapped ? "time v(xr.pfb) v(xr.pfa) v(xr.ckc)\n" : "time v(xr.ckc) v(xr.pfa) v(xr.pfb)\n");
    auto count = static_cast<int>(std::lround(length / step));
    for (int k = 0; k <= count; ++k) {
        double x = k * step;
        double c = toggled(ckc, false, x), a = toggled(pfa, true, x), b = toggled(pfb, false, x);
        text << x << " ";
        if (swapped) text << b << " " << a << " " << c << "\n";
        else text << c << " " << a << " " << b << "\n";
    }
    return text.str();
}

std::map<std::string, double> measure(const std::string& file, const std::string& begin = "0",
                                      const std::string& end = "41e-9") {
    std::ostringstream out;
    commands().at("ramp-gating").run({file, "v(xr.ckc)", "1.8", begin, end, "v(xr.pfa)", "v(xr.pfb)"}, out);
    return test::figures(out.str());
}

}  // namespace

TEST(gating_margin_known_answer_in_either_order) {
    test::Folder folder;
    // pfa moves 120 ps and pfb 90 ps after each ckc fall, then the other way
    // round, each run in both column orders. The first phase to leave its rail
    // sets the fall side; the last to arrive sets the rise side.
    auto clock = clock_edges(length);
    for (bool swapped : {false, true}) {
        for (bool pfa_first : {false, true}) {
            double a = pfa_first ? 90e-12 : 120e-12, b = pfa_first ? 120e-12 : 90e-12;
            auto name = std::string(swapped ? "swapped" : "plain") + (pfa_first ? "_a.txt" : "_b.txt");
            auto file = folder.write(name, run_text(clock, phase_edges(a), phase_edges(b), swapped));
            auto found = measure(file);
            CHECK_NEAR(found["ckc_fall_margin_ps"], 90 - rail * 1e12, 0.05);
            CHECK_NEAR(found["ckc_margin_ps"], 90 - rail * 1e12, 0.05);
            CHECK_NEAR(found["ckc_rise_margin_ps"], 5000 - 120 - rail * 1e12, 0.05);
            CHECK(found["ckc_falls"] == 4);
        }
    }
}

TEST(gating_margin_takes_only_edges_inside_the_window) {
    test::Folder folder;
    // pfa leaves 60 ps early at the first fall only; a window from 12 ns leaves it out
    auto pfa = phase_edges(90e-12);
    pfa[0] = 5.5e-9 - 60e-12;
    auto file = folder.write("start.txt", run_text(clock_edges(length), pfa, phase_edges(120e-12), false));
    CHECK_NEAR(measure(file)["ckc_fall_margin_ps"], -60 - rail * 1e12, 0.05);
    auto found = measure(file, "12e-9");
    CHECK_NEAR(found["ckc_fall_margin_ps"], 90 - rail * 1e12, 0.05);
    CHECK_NEAR(found["ckc_rise_margin_ps"], 5000 - 120 - rail * 1e12, 0.05);
    CHECK(found["ckc_falls"] == 3);
}

// Probes: each must give a margin that row ckc_gating fails, or no figure at all

TEST(gating_probe_phase_moving_while_ckc_is_high) {
    test::Folder folder;
    // pfb leaves 60 ps before ckc falls, so it meets ckc still high
    auto file = folder.write("early.txt",
                             run_text(clock_edges(length), phase_edges(90e-12), phase_edges(-60e-12), false));
    auto found = measure(file);
    CHECK_NEAR(found["ckc_margin_ps"], -60 - rail * 1e12, 0.05);
    CHECK(found["ckc_margin_ps"] < 0);
}

TEST(gating_probe_phase_arriving_after_ckc_rises) {
    test::Folder folder;
    // pfa moves so late in one period that it is still moving when ckc rises
    auto pfa = phase_edges(90e-12);
    pfa[1] = 20.5e-9 + 5e-12;
    auto file = folder.write("late.txt", run_text(clock_edges(length), pfa, phase_edges(90e-12), false));
    auto found = measure(file);
    CHECK(found["ckc_rise_margin_ps"] < 0);
    CHECK(found["ckc_margin_ps"] < 0);
}

TEST(gating_probe_stopped_ckc_gives_no_figure) {
    test::Folder folder;
    auto file = folder.write("stopped.txt",
                             run_text(clock_edges(12e-9), phase_edges(90e-12), phase_edges(120e-12), false));
    CHECK_THROWS(measure(file, "15e-9"));
}

TEST(gating_probe_phases_never_moving_give_no_figure) {
    test::Folder folder;
    auto still = folder.write("still.txt", run_text(clock_edges(length), {}, {}, false));
    CHECK_THROWS(measure(still));
    // pfa and pfb stop after the second fall
    auto stuck = folder.write("stuck.txt", run_text(clock_edges(length), phase_edges(90e-12, 16e-9),
                                                     phase_edges(120e-12, 16e-9), true));
    CHECK_THROWS(measure(stuck));
}

TEST(gating_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", run_text(clock_edges(length), phase_edges(90e-12),
                                                  phase_edges(120e-12), false));
    auto garbled = folder.write("garbled.txt", "time v(xr.ckc) v(xr.pfa) v(xr.pfb)\n0 0 1.8 0\n1e-9 1.8 l.8 0\n");
    std::ostringstream out;
    auto& gating = commands().at("ramp-gating");
    CHECK_THROWS(gating.run({garbled, "v(xr.ckc)", "1.8", "0", "1e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({folder.path("missing.txt"), "v(xr.ckc)", "1.8", "0", "41e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "1.8", "0", "41e-9", "v(xr.pfc)"}, out));
    CHECK_THROWS(gating.run({good, "v(ckc)", "1.8", "0", "41e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "0", "0", "41e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "1.8", "0", "50e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "1.8", "20e-9", "10e-9", "v(xr.pfa)"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "1.8", "0", "41e-9"}, out));
    CHECK_THROWS(gating.run({good, "v(xr.ckc)", "high", "0", "41e-9", "v(xr.pfa)"}, out));
    CHECK(out.str().empty());
}
