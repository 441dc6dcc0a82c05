// ----------------------------------------------------------------------------
// test_pump.cpp : pump charge, ripple and bias start
// ----------------------------------------------------------------------------
#include <cmath>
#include <map>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_pump.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double vdd = 1.8;
const double edge = 50e-12;
const double guard = 1e-9;

// 0 to 1 over one edge at begin, 1 to 0 over one edge at end
double trapezoid(double x, double begin, double end) {
    if (x <= begin - edge / 2 || x >= end + edge / 2) return 0.0;
    if (x < begin + edge / 2) return (x - begin + edge / 2) / edge;
    if (x > end - edge / 2) return (end + edge / 2 - x) / edge;
    return 1.0;
}

// A decision every 10 ns from 5 ns, pulses 4 ns wide. The staircase ramps by
// step over each pulse, and a spike of its own height rides on it in the
// step's direction until 0.5 ns after the pulse, so the peak beyond the new
// staircase is exactly the spike.
struct Staircase {
    std::vector<double> t, up, dn, vctrl, current;
};

Staircase staircase(const std::vector<bool>& pattern, double up_current, double dn_current,
                    double step, double up_spike, double dn_spike, double base = 0.9) {
    Staircase s;
    const double period = 10e-9, width = 4e-9, first = 5e-9;
    double length = first + period * pattern.size();
    for (double x = 0.0; x <= length + 1e-15; x += 5e-12) {
        double u = 0.0, d = 0.0, level = base, i = 0.0;
        for (size_t k = 0; k < pattern.size(); ++k) {
            double begin = first + k * period, end = begin + width;
            double sign = pattern[k] ? 1.0 : -1.0;
            double pulse = trapezoid(x, begin, end);
            (pattern[k] ? u : d) += vdd * pulse;
            i += sign * (pattern[k] ? up_current : dn_current) * pulse;
            double ramp = x <= begin ? 0.0 : x >= end ? 1.0 : (x - begin) / width;
            level += sign * step * ramp;
            if (x > begin && x < end + 0.5e-9) level += sign * (pattern[k] ? up_spike : dn_spike);
        }
        s.t.push_back(x);
        s.up.push_back(u);
        s.dn.push_back(d);
        s.vctrl.push_back(level);
        s.current.push_back(i);
    }
    return s;
}

std::vector<Decision> measured(const Staircase& s) {
    auto decisions = find_decisions(s.t, s.up, s.dn, vdd / 2, guard);
    measure_decisions(decisions, s.t, s.vctrl, s.current, guard);
    return decisions;
}

// A run as the ripple bench writes it, drawing 100 uA from 1.8 V
std::string write_run(const test::Folder& folder, const std::string& name, const Staircase& s, double hi) {
    std::ostringstream text;
    text << "time v(up) v(dn) v(vctrl) i(vsense) v(hi) i(vana) v(ana)\n";
    for (size_t i = 0; i < s.t.size(); ++i)
        text << s.t[i] << " " << s.up[i] << " " << s.dn[i] << " " << s.vctrl[i] << " " << s.current[i]
             << " " << hi << " -100e-6 1.8\n";
    return folder.write(name + ".txt", text.str());
}

using test::figures;

}  // namespace

TEST(pump_decisions_in_order_with_windows) {
    auto s = staircase({true, false, true, true, false}, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3);
    auto decisions = measured(s);
    CHECK(decisions.size() == 5);
    CHECK(decisions[0].up && !decisions[1].up && decisions[2].up && decisions[3].up && !decisions[4].up);
    CHECK_NEAR(decisions[1].start, 15e-9, 1e-12);
    CHECK_NEAR(decisions[1].width(), 4e-9, 1e-12);
    CHECK_NEAR(decisions[1].window, 24e-9, 1e-12);
    CHECK_NEAR(decisions[4].window, s.t.back(), 1e-15);
}

TEST(pump_step_spike_and_current_known) {
    auto s = staircase({true, false, true, false}, 20e-6, 18e-6, 2e-3, 1e-3, 1.5e-3);
    auto decisions = measured(s);
    CHECK_NEAR(decisions[0].step(), 2e-3, 1e-9);
    CHECK_NEAR(decisions[1].step(), -2e-3, 1e-9);
    CHECK_NEAR(decisions[0].spike, 1e-3, 1e-9);     // measured from the new staircase, not 3 mV
    CHECK_NEAR(decisions[1].spike, 1.5e-3, 1e-9);
    CHECK_NEAR(decisions[0].charge, 20e-6 * 4e-9, 1e-18);
    CHECK_NEAR(decisions[1].charge, -18e-6 * 4e-9, 1e-18);

    auto run = summarize(decisions);
    CHECK_NEAR(run.up_current, 20e-6, 1e-10);
    CHECK_NEAR(run.dn_current, 18e-6, 1e-10);
    CHECK_NEAR(run.mismatch(), 2.0 / 19.0, 1e-5);
    CHECK_NEAR(run.mean_step, 2e-3, 1e-9);
    CHECK_NEAR(run.worst_spike, 1.5e-3, 1e-9);
    CHECK_NEAR(run.worst_swing, 3.5e-3, 1e-9);
    CHECK_NEAR(run.mean_charge, 19e-6 * 4e-9, 1e-18);
}

TEST(pump_spread_of_pulse_currents) {
    auto decision = [](bool up, double charge) {
        Decision d;
        d.up = up;
        d.start = 0.0;
        d.end = 4e-9;
        d.charge = charge;
        return d;
    };
    auto run = summarize({decision(true, 80e-15), decision(false, -80e-15), decision(true, 88e-15),
                          decision(false, -82e-15)});
    CHECK_NEAR(run.up_current, 21e-6, 1e-12);
    CHECK_NEAR(run.spread, 8.0 / 84.0, 1e-9);
    auto swapped = summarize({decision(true, 80e-15), decision(false, -80e-15), decision(true, 82e-15),
                              decision(false, -88e-15)});
    CHECK_NEAR(swapped.spread, 8.0 / 84.0, 1e-9);
    CHECK_THROWS(summarize({decision(true, -80e-15), decision(false, -80e-15)}));   // UP sinks

    auto warm = summarize({decision(true, 40e-15), decision(false, -60e-15), decision(true, 80e-15),
                           decision(false, -80e-15), decision(true, 88e-15), decision(false, -82e-15)},
                          true);
    CHECK_NEAR(warm.up_current, 21e-6, 1e-12);                         // first UP and DN left out
    CHECK_NEAR(warm.dn_current, 20.25e-6, 1e-12);
    CHECK_THROWS(summarize({decision(true, 80e-15), decision(false, -80e-15)}, true));
}

TEST(pump_worst_spike_either_order) {
    auto late = summarize(measured(staircase({true, false, true, false}, 20e-6, 20e-6, 2e-3, 0.5e-3, 2.5e-3)));
    auto early = summarize(measured(staircase({true, false, true, false}, 20e-6, 20e-6, 2e-3, 2.5e-3, 0.5e-3)));
    CHECK_NEAR(late.worst_spike, 2.5e-3, 1e-9);
    CHECK_NEAR(early.worst_spike, 2.5e-3, 1e-9);
}

TEST(pump_mismatch_sign_follows_up_minus_dn) {
    auto more_up = summarize(measured(staircase({true, false}, 22e-6, 20e-6, 2e-3, 1e-3, 1e-3)));
    auto more_dn = summarize(measured(staircase({true, false}, 20e-6, 22e-6, 2e-3, 1e-3, 1e-3)));
    CHECK(more_up.mismatch() > 0.09 && more_up.mismatch() < 0.1);
    CHECK(more_dn.mismatch() < -0.09 && more_dn.mismatch() > -0.1);
}

TEST(pump_worst_magnitude_either_order) {
    CHECK_NEAR(worst_magnitude({0.01, -0.03, 0.02}), -0.03, 0.0);
    CHECK_NEAR(worst_magnitude({-0.03, 0.01, 0.02}), -0.03, 0.0);
    CHECK_NEAR(worst_magnitude({0.01, 0.02, -0.03}), -0.03, 0.0);
    CHECK_NEAR(worst_magnitude({0.04, -0.03}), 0.04, 0.0);
    CHECK_NEAR(worst_magnitude({-0.03, 0.04}), 0.04, 0.0);
    CHECK_THROWS(worst_magnitude({}));
}

TEST(pump_refuses_bad_pulses) {
    auto s = staircase({true, false, true}, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3);
    auto only_up = staircase({true, true}, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3);
    CHECK_THROWS(find_decisions(only_up.t, only_up.up, only_up.dn, vdd / 2, guard));
    CHECK_THROWS(find_decisions(s.t, s.dn, s.dn, vdd / 2, guard));    // UP and DN overlap

    std::vector<double> shorter(s.up.begin(), s.up.end() - 1);
    CHECK_THROWS(find_decisions(s.t, shorter, s.dn, vdd / 2, guard));
    CHECK_THROWS(find_decisions(s.t, s.up, s.dn, vdd / 2, 4e-9));      // no settled staircase

    std::vector<double> t(s.t.begin() + 900, s.t.end());                // first pulse in the guard
    std::vector<double> up(s.up.begin() + 900, s.up.end()), dn(s.dn.begin() + 900, s.dn.end());
    CHECK_THROWS(find_decisions(t, up, dn, vdd / 2, guard));

    auto decisions = find_decisions(s.t, s.up, s.dn, vdd / 2, guard);
    std::vector<double> short_current(s.current.begin(), s.current.end() - 1);
    CHECK_THROWS(measure_decisions(decisions, s.t, s.vctrl, short_current, guard));
    CHECK_THROWS(summarize({}));
}

TEST(pump_integral_and_slope_known) {
    std::vector<double> t{0.0, 1.0, 2.0, 3.0, 4.0}, v{1.0, 3.0, 5.0, 7.0, 9.0};
    CHECK_NEAR(integral_between(t, v, 0.0, 4.0), 20.0, 1e-12);
    CHECK_NEAR(integral_between(t, v, 0.5, 1.5), 3.0, 1e-12);
    CHECK_NEAR(slope_between(t, v, 0.0, 4.0), 2.0, 1e-12);
    std::vector<double> falling{9.0, 7.0, 5.0, 3.0, 1.0};
    CHECK_NEAR(slope_between(t, falling, 1.0, 4.0), -2.0, 1e-12);
    CHECK_THROWS(integral_between(t, v, 1.0, 5.0));
    CHECK_THROWS(integral_between(t, v, 2.0, 2.0));
    CHECK_THROWS(slope_between(t, v, 0.5, 2.5));                         // two samples
    CHECK_THROWS(slope_between(t, v, -1.0, 2.0));
}

TEST(pump_start_time_of_known_settling) {
    // Enable at 100 ns, then 0.7 (1 - exp(-t / 20 ns)): within 1% after 20 ns ln(100)
    std::vector<double> t, enable, node;
    for (double x = 0.0; x <= 1e-6; x += 0.1e-9) {
        t.push_back(x);
        enable.push_back(x < 100e-9 ? 0.0 : vdd);
        node.push_back(x < 100e-9 ? 0.0 : 0.7 * (1.0 - std::exp(-(x - 100e-9) / 20e-9)));
    }
    CHECK_NEAR(start_time(t, enable, node, vdd / 2, 0.01, 0.3), 20e-9 * std::log(100.0), 0.2e-9);

    // Overshoot: the last exit from the band counts, not the first entry
    std::vector<double> ringing(node);
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] > 300e-9 && t[i] < 310e-9) ringing[i] = 0.72;
    CHECK_NEAR(start_time(t, enable, ringing, vdd / 2, 0.01, 0.3), 210e-9, 0.2e-9);

    std::vector<double> dead(t.size(), 0.002);
    CHECK_THROWS(start_time(t, enable, dead, vdd / 2, 0.01, 0.3));
    std::vector<double> low(t.size(), 0.0);
    CHECK_THROWS(start_time(t, low, node, vdd / 2, 0.01, 0.3));
    std::vector<double> t_short(t.begin(), t.begin() + 1500), e_short(enable.begin(), enable.begin() + 1500),
        n_short(node.begin(), node.begin() + 1500);
    CHECK_THROWS(start_time(t_short, e_short, n_short, vdd / 2, 0.01, 0.3));
}

TEST(pump_command_figures_of_runs) {
    test::Folder folder;
    std::vector<bool> pattern{true, false, true, false, true, false};
    std::vector<std::string> files{
        write_run(folder, "bottom", staircase(pattern, 21e-6, 19e-6, 2e-3, 1e-3, 1e-3, 0.3), 0.0),
        write_run(folder, "middle", staircase(pattern, 20e-6, 19e-6, 2e-3, 1e-3, 1.2e-3), 0.0),
        write_run(folder, "top", staircase(pattern, 18e-6, 19.5e-6, 2e-3, 1e-3, 1e-3, 1.5), 0.0),
        write_run(folder, "high", staircase(pattern, 40e-6, 38e-6, 4e-3, 2e-3, 2.4e-3), vdd)};

    // Same figures whichever order the runs come in
    for (bool reversed : {false, true}) {
        std::vector<std::string> args{"0.9", "44e-12"};
        if (reversed) args.insert(args.end(), files.rbegin(), files.rend());
        else args.insert(args.end(), files.begin(), files.end());
        std::ostringstream out;
        commands().at("pump").run(args, out);
        auto found = figures(out.str());
        CHECK(found.size() == 19);
        CHECK_NEAR(found["icp_up_ua"], 20.0, 1e-3);
        CHECK_NEAR(found["icp_dn_ua"], 19.0, 1e-3);
        CHECK_NEAR(found["icp_hi_up_ua"], 40.0, 1e-3);
        CHECK_NEAR(found["icp_hi_up_ratio"], 2.0, 1e-4);
        CHECK_NEAR(found["icp_hi_dn_ratio"], 2.0, 1e-4);
        CHECK_NEAR(found["icp_up_low_ua"], 21.0, 1e-3);
        CHECK_NEAR(found["icp_up_high_ua"], 18.0, 1e-3);
        CHECK_NEAR(found["icp_dn_high_ua"], 19.5, 1e-3);
        CHECK_NEAR(found["vctrl_mv"], 1.2, 1e-4);
        CHECK_NEAR(found["vctrl_hi_mv"], 2.4, 1e-4);
        CHECK_NEAR(found["swing_mv"], 3.2, 1e-4);
        CHECK_NEAR(found["step_uv_per_decision"], 2000.0, 0.1);
        CHECK_NEAR(found["step_expected_uv"], 19.5e-6 * 4e-9 / 44e-12 * 1e6, 0.1);
        CHECK_NEAR(found["mismatch_pct"], 10.0, 1e-3);                  // 0.3 V run, not -8% at 1.5 V
        CHECK_NEAR(found["pattern_pct"], 0.0, 1e-6);
        CHECK_NEAR(found["power_mw"], 0.18, 1e-6);
    }

    // Every VCTRL and both HI states must be present
    std::ostringstream out;
    CHECK_THROWS(commands().at("pump").run({"0.9", "44e-12", files[1], files[3]}, out));
    CHECK_THROWS(commands().at("pump").run({"0.9", "44e-12", files[0], files[1], files[2]}, out));
}

TEST(gain_step_is_judged_on_each_side) {
    // HI keeps UP at 20 uA and triples DN to 60 uA: the sum doubles, the sides do not
    test::Folder folder;
    std::vector<bool> pattern{true, false, true, false, true, false};
    std::vector<std::string> args{
        "0.9", "44e-12",
        write_run(folder, "bottom", staircase(pattern, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3, 0.3), 0.0),
        write_run(folder, "middle", staircase(pattern, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3), 0.0),
        write_run(folder, "top", staircase(pattern, 20e-6, 20e-6, 2e-3, 1e-3, 1e-3, 1.5), 0.0),
        write_run(folder, "high", staircase(pattern, 20e-6, 60e-6, 4e-3, 2e-3, 2e-3), vdd)};
    std::ostringstream out;
    commands().at("pump").run(args, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["icp_hi_up_ratio"], 1.0, 1e-4);
    CHECK_NEAR(found["icp_hi_dn_ratio"], 3.0, 1e-4);
    CHECK(found.count("icp_hi_ratio") == 0);

    // The same step on the UP side alone shows on that side
    args[5] = write_run(folder, "high_up", staircase(pattern, 80e-6, 20e-6, 4e-3, 2e-3, 2e-3), vdd);
    std::ostringstream swapped;
    commands().at("pump").run(args, swapped);
    found = figures(swapped.str());
    CHECK_NEAR(found["icp_hi_up_ratio"], 4.0, 1e-4);
    CHECK_NEAR(found["icp_hi_dn_ratio"], 1.0, 1e-4);
}

TEST(pump_hold_and_preset_known) {
    test::Folder folder;
    std::ostringstream hold_text, preset_text;
    hold_text << "time v(vctrl)\n";
    preset_text << "time v(pre) v(vctrl) v(lvdd)\n";
    for (int i = 0; i <= 2000; ++i) {
        double x = i * 1e-9;
        hold_text << x << " " << 0.9 - 1e3 * x << "\n";
        double level = x < 10e-9 ? 0.3 : 0.9 - 0.6 * std::exp(-(x - 10e-9) / 100e-9);
        preset_text << x << " " << (x < 10e-9 ? 0.0 : vdd) << " " << level << " " << vdd << "\n";
    }
    auto hold = folder.write("hold.txt", hold_text.str());
    auto preset = folder.write("preset.txt", preset_text.str());
    std::ostringstream out;
    commands().at("pump_hold").run({hold, "44e-12", "0.5e-6", "1.5e-6"}, out);
    commands().at("pump_preset").run({preset, "0.9"}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["leak_na"], 44.0, 1e-6);                            // 1 mV/us on 44 pF
    CHECK_NEAR(found["preset_ns"], 100.0 * std::log(0.6 / 0.0018), 1.0);
    CHECK_NEAR(found["preset_error_mv"], 0.0, 1e-3);
}

TEST(pump_commands_refuse_missing_and_garbled_input) {
    test::Folder folder;
    std::ostringstream out;
    auto& pump = commands().at("pump");
    auto& hold = commands().at("pump_hold");
    auto& start = commands().at("pump_start");
    auto& preset = commands().at("pump_preset");
    CHECK_THROWS(pump.run({"0.9", "44e-12", "/nonexistent/ripple.txt"}, out));
    CHECK_THROWS(pump.run({"0.9", "44e-12"}, out));
    CHECK_THROWS(pump.run({"0.9", "-1", "/nonexistent/ripple.txt"}, out));

    auto no_current = folder.write("no_current.txt", "time v(up) v(dn) v(vctrl)\n0 0 0 0.9\n1e-9 0 0 0.9\n");
    CHECK_THROWS(pump.run({"0.9", "44e-12", no_current}, out));
    auto garbled = folder.write("garbled.txt", "time v(en) v(vbn)\n0 0 0\n1e-9 1.8 0.x\n");
    CHECK_THROWS(start.run({garbled, "0.9", "0.3"}, out));
    CHECK_THROWS(hold.run({garbled, "44e-12", "0", "1e-9"}, out));
    CHECK_THROWS(preset.run({garbled, "0.9"}, out));
    CHECK_THROWS(hold.run({no_current, "44e-12", "0", "1e-9"}, out));     // two samples
    CHECK(out.str().empty());
}
