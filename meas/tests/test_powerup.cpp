// ----------------------------------------------------------------------------
// test_powerup.cpp : output level through a supply ramp and reset
// ----------------------------------------------------------------------------
#include <cmath>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_powerup.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double ramp_end = 200e-9;
const double release = 250e-9;

struct Run {
    double out_high_from = -1.0;  // output at VDD from here, or never
    double out_high_to = -1.0;
    double gated_low_to = 0.0;    // GATED low until here
    double lc_from = 400e-9;      // LC clock at 3.2 GHz from here, or never
    double lc_to = 1.0;
    double stop = 600e-9;
};

double supply(double x) { return x < ramp_end ? 1.8 * x / ramp_end : 1.8; }

// The power-up deck's columns, sampled every 10 ps
std::string wave(const Run& run) {
    std::ostringstream text;
    text << "time v(vdd) v(rstn) v(clk_out) v(gated) v(xcore.oscn) v(ckr)\n";
    for (double x = 0.0; x <= run.stop + 1e-15; x += 10e-12) {
        double vdd = supply(x);
        bool out = run.out_high_from >= 0.0 && x >= run.out_high_from && x < run.out_high_to;
        bool gated = x >= run.gated_low_to;
        double lc = 0.0;
        if (run.lc_from >= 0.0 && x >= run.lc_from && x < run.lc_to) lc = std::fmod(x - run.lc_from, 312.5e-12) < 156e-12 ? vdd : 0.0;
        text << x << " " << vdd << " " << (x >= release ? vdd : 0.0) << " " << (out ? vdd : 0.0) << " "
             << (gated ? vdd : 0.0) << " " << lc << " 0\n";
    }
    return text.str();
}

std::map<std::string, double> measure(const Run& run) {
    test::Folder folder;
    auto path = folder.write("powerup.txt", wave(run));
    std::ostringstream out;
    commands().at("powerup").run({path, "1.8", "250e-9"}, out);
    return test::figures(out.str());
}

}  // namespace

TEST(powerup_held_low_with_the_clock_running) {
    auto found = measure(Run{});
    CHECK_NEAR(found["out_high_pct"], 0.0, 1e-9);
    CHECK_NEAR(found["gated_low_ns"], 0.0, 1e-9);
    // 200 ns of 3.2 GHz after 400 ns, 640 cycles
    CHECK_NEAR(found["lc_frames"], 20.0, 1e-9);
}

TEST(powerup_output_high_through_reset_is_caught) {
    // The fault as found: CLK_OUT at VDD from 130 ns until the first frame
    Run run;
    run.out_high_from = 130e-9;
    run.out_high_to = 406e-9;
    run.gated_low_to = 406e-9;
    auto found = measure(run);
    CHECK_NEAR(found["out_high_pct"], 100.0, 1e-6);
    CHECK(found["out_high_ns"] >= 130.0 && found["out_high_ns"] < 130.1);
    // GATED low from the end of the ramp, 190 ns at 95%, to 406 ns
    CHECK_NEAR(found["gated_low_ns"], 216.0, 0.1);
}

TEST(powerup_a_runt_in_reset_is_caught) {
    Run run;
    run.out_high_from = 220e-9;
    run.out_high_to = 220.05e-9;
    CHECK(measure(run)["out_high_pct"] > 25.0);
}

TEST(powerup_a_stopped_lc_shows_no_frame) {
    Run run;
    run.lc_from = -1.0;
    auto found = measure(run);
    CHECK_NEAR(found["lc_frames"], 0.0, 1e-9);
    // An LC that runs only before the release shows none either
    Run early;
    early.lc_from = 100e-9;
    early.lc_to = 240e-9;
    CHECK_NEAR(measure(early)["lc_frames"], 0.0, 1e-9);
}

TEST(powerup_levels_under_the_floor_are_not_judged) {
    // Output at VDD while the supply is under 0.5 V, 55.6 ns into the ramp
    Run run;
    run.out_high_from = 0.0;
    run.out_high_to = 55e-9;
    CHECK_NEAR(measure(run)["out_high_pct"], 0.0, 1e-9);
    run.out_high_to = 57e-9;
    CHECK_NEAR(measure(run)["out_high_pct"], 100.0, 1e-6);
}

TEST(powerup_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", wave(Run{}));
    auto no_gated = folder.write("no_gated.txt", "time v(vdd) v(clk_out) v(xcore.oscn)\n0 0 0 0\n1e-6 1.8 0 0\n");
    auto garbled = folder.write("garbled.txt", "time v(vdd) v(clk_out) v(gated) v(xcore.oscn)\n0 0 0 0 x\n");
    auto low_supply = folder.write("low.txt", "time v(vdd) v(clk_out) v(gated) v(xcore.oscn)\n0 0 0 0 0\n1e-6 1.5 0 0 0\n");
    auto& powerup = commands().at("powerup");
    std::ostringstream out;
    CHECK_THROWS(powerup.run({folder.path("missing.txt"), "1.8", "250e-9"}, out));
    CHECK_THROWS(powerup.run({no_gated, "1.8", "250e-9"}, out));
    CHECK_THROWS(powerup.run({garbled, "1.8", "250e-9"}, out));
    CHECK_THROWS(powerup.run({low_supply, "1.8", "250e-9"}, out));
    // In range of a 0.51 V supply but never at the 0.5 V floor, so no level is judged
    auto under_floor = folder.write("under.txt", "time v(vdd) v(clk_out) v(gated) v(xcore.oscn)\n0 0.49 0 0.49 0\n1e-6 0.49 0 0.49 0\n");
    CHECK_THROWS(powerup.run({under_floor, "0.51", "250e-9"}, out));
    CHECK_THROWS(powerup.run({good, "1.8", "1e-6"}, out));
    CHECK_THROWS(powerup.run({good, "1.8", "150e-9"}, out));
    CHECK_THROWS(powerup.run({good, "1.8"}, out));
    CHECK(out.str().empty());
}
