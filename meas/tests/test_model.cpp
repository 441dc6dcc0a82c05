// ----------------------------------------------------------------------------
// test_model.cpp : block figures for the loop model's parameters
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "../src/command.hpp"
#include "../src/meas_model.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

std::map<std::string, double> run(const std::string& command, const Arguments& args) {
    std::ostringstream out;
    commands().at(command).run(args, out);
    return test::figures(out.str());
}

Decision decision(bool up, double start, double width, double charge, double spike) {
    Decision d;
    d.up = up;
    d.start = start;
    d.end = start + width;
    d.charge = charge;
    d.spike = spike;
    return d;
}

// UP and DN pulses of 4 ns every 10 ns from 5 ns at 1.8 V, with 50 ps edges,
// UP drawing up_current into VCTRL and DN dn_current out of it
std::string pump_run(const test::Folder& folder, const std::string& name, const std::string& pattern, double up_current,
                     double dn_current) {
    auto level = [](double x, double begin, double end) {
        const double edge = 50e-12;
        if (x <= begin - edge / 2 || x >= end + edge / 2) return 0.0;
        if (x < begin + edge / 2) return (x - begin + edge / 2) / edge;
        if (x > end - edge / 2) return (end + edge / 2 - x) / edge;
        return 1.0;
    };
    std::ostringstream text;
    text << "time v(up) v(dn) v(vctrl) i(vsense)\n";
    double length = 5e-9 + 10e-9 * pattern.size();
    for (double x = 0.0; x <= length + 1e-15; x += 5e-12) {
        double up = 0.0, dn = 0.0, current = 0.0;
        for (size_t k = 0; k < pattern.size(); ++k) {
            double pulse = level(x, 5e-9 + 10e-9 * k, 9e-9 + 10e-9 * k);
            if (pattern[k] == 'U') {
                up += 1.8 * pulse;
                current += up_current * pulse;
            } else {
                dn += 1.8 * pulse;
                current -= dn_current * pulse;
            }
        }
        text << x << " " << up << " " << dn << " 0.9 " << current << "\n";
    }
    return folder.write(name, text.str());
}

}  // namespace

TEST(model_trim_law_exact_and_in_either_direction) {
    std::map<int, double> rising{{0, 7e-9}, {64, 7e-9 * std::pow(1.0045, 64)}, {127, 7e-9 * std::pow(1.0045, 127)}};
    auto law = trim_law(rising);
    CHECK_NEAR(law.p0, 7e-9, 1e-15);
    CHECK_NEAR(law.ratio, 1.0045, 1e-9);
    CHECK_NEAR(law.worst_residual, 0.0, 1e-15);

    std::map<int, double> falling{{10, 12e-9 * std::pow(0.996, 10)}, {90, 12e-9 * std::pow(0.996, 90)}};
    auto down = trim_law(falling);
    CHECK_NEAR(down.p0, 12e-9, 1e-15);
    CHECK_NEAR(down.ratio, 0.996, 1e-9);
}

TEST(model_trim_law_reports_a_bent_table) {
    std::map<int, double> bent{{0, 7e-9}, {64, 7e-9 * std::pow(1.0045, 64) + 60e-12}, {127, 7e-9 * std::pow(1.0045, 127)}};
    auto law = trim_law(bent);
    CHECK(law.worst_residual > 30e-12);
    CHECK(law.worst_residual < 60e-12);
}

TEST(model_trim_law_refuses_bad_input) {
    CHECK_THROWS(trim_law({{5, 9e-9}}));
    CHECK_THROWS(trim_law({}));
    CHECK_THROWS(trim_law({{0, 7e-9}, {127, 0.0}}));
    CHECK_THROWS(trim_law({{0, -7e-9}, {127, 12e-9}}));
}

TEST(model_law_command_adds_the_offset) {
    test::Folder folder;
    double offset = 0.8e-9;
    std::ostringstream text;
    text.precision(12);
    text << "# code crossing_s slope_v_per_s\n";
    for (int code : {0, 60, 127})
        text << code << " " << 7e-9 * std::pow(1.0045, code) - offset << " 5e7\n";
    auto figures = run("model-law", {folder.write("law.txt", text.str()), "0.8e-9"});
    CHECK_NEAR(figures["law_p0_ns"], 7.0, 1e-6);
    CHECK_NEAR(figures["law_ratio"], 1.0045, 1e-8);

    CHECK_THROWS(run("model-law", {folder.write("law_garbled.txt", "0 7e-9\n"), "0"}));
    CHECK_THROWS(run("model-law", {folder.write("law_empty.txt", "# nothing\n"), "0"}));
    CHECK_THROWS(run("model-law", {folder.path("missing.txt"), "0"}));
}

TEST(model_decision_charge_per_kind) {
    // warmup drops the first of each kind: 80 and 70 fC
    std::vector<Decision> decisions{decision(true, 5e-9, 4e-9, 80e-15, 1e-3),
                                    decision(false, 15e-9, 4e-9, -70e-15, 1e-3),
                                    decision(true, 25e-9, 4e-9, 84e-15, 2e-3),
                                    decision(false, 35e-9, 5e-9, -72e-15, 1e-3),
                                    decision(true, 45e-9, 4e-9, 88e-15, 1e-3),
                                    decision(false, 55e-9, 4e-9, -76e-15, 3e-3)};
    auto charge = decision_charge(decisions, true);
    CHECK_NEAR(charge.up, 86e-15, 1e-20);
    CHECK_NEAR(charge.dn, 74e-15, 1e-20);
    CHECK_NEAR(charge.dn_width, 4.5e-9, 1e-15);
    CHECK_NEAR(charge.spike, 3e-3, 1e-12);
    CHECK(charge.ups == 2 && charge.dns == 2);

    auto all = decision_charge(decisions, false);
    CHECK_NEAR(all.up, 84e-15, 1e-20);
    CHECK_NEAR(all.dn, 218e-15 / 3, 1e-20);
}

TEST(model_decision_charge_refuses_one_sided_or_wrong_sign) {
    std::vector<Decision> ups{decision(true, 5e-9, 4e-9, 80e-15, 0), decision(true, 15e-9, 4e-9, 80e-15, 0)};
    CHECK_THROWS(decision_charge(ups, false));
    std::vector<Decision> wrong{decision(true, 5e-9, 4e-9, -80e-15, 0), decision(false, 15e-9, 4e-9, -70e-15, 0)};
    CHECK_THROWS(decision_charge(wrong, false));
    std::vector<Decision> reversed{decision(true, 5e-9, 4e-9, 80e-15, 0), decision(false, 15e-9, 4e-9, 70e-15, 0)};
    CHECK_THROWS(decision_charge(reversed, false));
}

TEST(model_charge_command_known_pulses) {
    test::Folder folder;
    // 20 uA up and 18 uA down over 4 ns pulses: 80 and 72 fC, in both orders
    auto figures = run("model-charge", {"0.9", pump_run(folder, "charge_ud.txt", "UDUDUDUD", 20e-6, 18e-6)});
    CHECK_NEAR(figures["q_up_fc"], 80.0, 0.1);
    CHECK_NEAR(figures["q_dn_fc"], 72.0, 0.1);
    CHECK_NEAR(figures["up_width_ns"], 4.0, 0.01);
    auto swapped = run("model-charge", {"0.9", pump_run(folder, "charge_du.txt", "DUDUDUDU", 18e-6, 20e-6)});
    CHECK_NEAR(swapped["q_up_fc"], 72.0, 0.1);
    CHECK_NEAR(swapped["q_dn_fc"], 80.0, 0.1);

    CHECK_THROWS(run("model-charge", {"0.9", pump_run(folder, "charge_up.txt", "UUUUUU", 20e-6, 18e-6)}));
    CHECK_THROWS(run("model-charge", {"0.9", folder.write("charge_garbled.txt", "time v(up)\n0 0\n1e-9 x\n")}));
    CHECK_THROWS(run("model-charge", {"0.9", folder.path("missing.txt")}));
}

TEST(model_window_is_noise_over_slope) {
    CHECK_NEAR(window_time(0.3e-3, 50e6), 6e-12, 1e-18);
    auto figures = run("model-window", {"0.48e-3", "60e6"});
    CHECK_NEAR(figures["window_ps"], 8.0, 1e-9);
    CHECK_THROWS(window_time(0.0, 50e6));
    CHECK_THROWS(window_time(0.3e-3, -50e6));
    CHECK_THROWS(window_time(std::nan(""), 50e6));
}

TEST(model_mean_over_a_window) {
    test::Folder folder;
    std::ostringstream text;
    text << "time v(vth)\n";
    for (int i = 0; i <= 100; ++i) text << i * 1e-10 << " " << 0.6 + 0.001 * i << "\n";
    auto path = folder.write("mean.txt", text.str());
    auto figures = run("model-mean", {path, "v(vth)", "2e-9", "4e-9"});
    CHECK_NEAR(figures["mean"], 0.63, 1e-9);
    CHECK_THROWS(run("model-mean", {path, "v(vth)", "4e-9", "2e-9"}));
    CHECK_THROWS(run("model-mean", {path, "v(vth)", "2e-9", "20e-9"}));
    CHECK_THROWS(run("model-mean", {path, "v(ract)", "2e-9", "4e-9"}));
}

namespace {

// CKR high from 1 to 6 ns; gate A falls at 1.4 ns and releases a ramp toward
// 1.8 V with time constant tau, which RACT shows once mux gate B rises at 6.05 ns
std::string ramp_file(const test::Folder& folder, int code, double tau, double vth_level, bool stalled = false) {
    auto edge = [](double x, double t0, double a, double b) {
        if (x <= t0) return a;
        if (x >= t0 + 20e-12) return b;
        return a + (b - a) * (x - t0) / 20e-12;
    };
    std::ostringstream text;
    text << "time v(ckr) v(ract) v(vth) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb)\n";
    for (double x = 0.0; x <= 20e-9; x += 5e-12) {
        double ckr = x < 6e-9 ? edge(x, 1e-9, 0.0, 1.8) : edge(x, 6e-9, 1.8, 0.0);
        double fresh = x > 1.41e-9 && !stalled ? 1.8 * (1.0 - std::exp(-(x - 1.41e-9) / tau)) : 0.0;
        double ract = x < 6.06e-9 ? vth_level + 0.05 : fresh;
        text << x << " " << ckr << " " << ract << " " << vth_level << " " << edge(x, 1.4e-9, 1.8, 0.0) << " "
             << edge(x, 1.45e-9, 0.0, 1.8) << " " << edge(x, 6.02e-9, 1.8, 0.0) << " " << edge(x, 6.05e-9, 0.0, 1.8)
             << "\n";
    }
    return folder.write("ramp_code_" + std::to_string(code) + ".txt", text.str());
}

}  // namespace

TEST(model_crossings_by_code_from_the_names) {
    test::Folder folder;
    auto slow = ramp_file(folder, 90, 25e-9, 0.6);
    auto fast = ramp_file(folder, 7, 20e-9, 0.6);
    auto table = folder.path("crossings.txt");
    // later code first on the command line; the table is in code order
    auto figures = run("model-crossings", {"0.9", table, slow, fast});
    CHECK_NEAR(figures["codes"], 2.0, 1e-12);
    std::ifstream in(table);
    std::string comment;
    std::getline(in, comment);
    int code_a = -1, code_b = -1;
    double time_a = 0, slope_a = 0, time_b = 0, slope_b = 0;
    in >> code_a >> time_a >> slope_a >> code_b >> time_b >> slope_b;
    CHECK(code_a == 7 && code_b == 90);
    CHECK_NEAR(time_a, 20e-9 * std::log(1.8 / 1.2), 0.5e-12);
    CHECK_NEAR(time_b, 25e-9 * std::log(1.8 / 1.2), 0.5e-12);
    CHECK_NEAR(slope_b, 1.2 / 25e-9, 0.01 * 1.2 / 25e-9);

    CHECK_THROWS(run("model-crossings", {"0.9", table, slow, slow}));
    CHECK_THROWS(run("model-crossings", {"0.9", table, folder.path("ramp_code_3.txt")}));
    CHECK_THROWS(run("model-crossings", {"0.9", table, folder.write("ramp_code_4.txt", "time v(ckr)\n0 0\n")}));

    // probe: a ramp that never leaves ground has no crossing
    CHECK_THROWS(run("model-crossings", {"0.9", table, ramp_file(folder, 12, 20e-9, 0.6, true)}));
}

TEST(model_law_command_in_either_row_order) {
    test::Folder folder;
    std::ostringstream text;
    text.precision(12);
    text << "# code crossing_s slope_v_per_s\n";
    for (int code : {127, 0, 64}) text << code << " " << 7e-9 * std::pow(1.0045, code) << " 5e7\n";
    auto figures = run("model-law", {folder.write("law_reversed.txt", text.str()), "0"});
    CHECK_NEAR(figures["law_p0_ns"], 7.0, 1e-6);
    CHECK_NEAR(figures["law_ratio"], 1.0045, 1e-8);
    CHECK_THROWS(run("model-law", {folder.write("law_word.txt", "0 7e-9 5e7\n127 late 5e7\n"), "0"}));
    CHECK_THROWS(run("model-law", {folder.path("law_reversed.txt"), "soon"}));
}

TEST(model_window_command_refuses_garbled_arguments) {
    CHECK_THROWS(run("model-window", {"0.48e-3"}));
    CHECK_THROWS(run("model-window", {"noise", "60e6"}));
    CHECK_THROWS(run("model-window", {"0.48e-3", "0"}));
}

TEST(model_mean_refuses_a_garbled_file) {
    test::Folder folder;
    auto path = folder.write("mean_garbled.txt", "time v(vth)\n0 0.6\n1e-9 x\n2e-9 0.6\n");
    CHECK_THROWS(run("model-mean", {path, "v(vth)", "0", "2e-9"}));
    CHECK_THROWS(run("model-mean", {folder.path("missing.txt"), "v(vth)", "0", "2e-9"}));
}

// ----------------------------------------------------------------------------
// Picks that steer the model bench
// ----------------------------------------------------------------------------
namespace {

std::string picked(const std::string& command, const Arguments& args) {
    std::ostringstream out;
    commands().at(command).run(args, out);
    return out.str();
}

}  // namespace

// Bands 1 and 2 hold 3.2 GHz between 0.3 and 1.5 V, bands 0 and 3 do not,
// with the frequency falling as the band code rises and then rising with it
TEST(osc_pick_names_the_bands_holding_the_reference) {
    test::Folder folder;
    auto falling = folder.write("bands_falling.txt", "band vctrl freq_hz\n"
                                                     "0 0.3 3.30e9\n0 1.5 3.45e9\n1 0.3 3.18e9\n1 1.5 3.34e9\n"
                                                     "2 0.3 3.12e9\n2 1.5 3.26e9\n3 0.3 3.05e9\n3 1.5 3.17e9\n");
    CHECK(picked("osc_pick", {falling, "3.2e9"}) == "1\n2\n");
    auto rising = folder.write("bands_rising.txt", "band vctrl freq_hz\n"
                                                   "0 0.3 3.05e9\n0 1.5 3.17e9\n1 0.3 3.12e9\n1 1.5 3.26e9\n"
                                                   "2 0.3 3.18e9\n2 1.5 3.34e9\n3 0.3 3.30e9\n3 1.5 3.45e9\n");
    CHECK(picked("osc_pick", {rising, "3.2e9"}) == "1\n2\n");

    // the bench sorts its table, so rows out of band order are refused
    auto unsorted = folder.write("bands_unsorted.txt", "band vctrl freq_hz\n"
                                                       "1 0.3 3.18e9\n1 1.5 3.34e9\n0 0.3 3.30e9\n0 1.5 3.45e9\n");
    CHECK_THROWS(picked("osc_pick", {unsorted, "3.2e9"}));
    CHECK_THROWS(picked("osc_pick", {folder.write("bands_garbled.txt", "band vctrl freq_hz\n0 0.3 fast\n"), "3.2e9"}));
    CHECK_THROWS(picked("osc_pick", {falling, "high"}));
    CHECK_THROWS(picked("osc_pick", {folder.path("missing.txt"), "3.2e9"}));
}

// Crossings of 8 ns x 1.005^code, no offset: code 45 lies nearest 10 ns
TEST(ramp_pick_command_known_code_and_garbled_table) {
    test::Folder folder;
    std::ostringstream text;
    text.precision(12);
    text << "# code crossing_s slope_v_per_s\n";
    for (int code : {127, 0, 64}) text << code << " " << 8e-9 * std::pow(1.005, code) << " 5e7\n";
    auto figures = run("ramp-pick", {folder.write("pick.txt", text.str()), "10e-9", "0"});
    CHECK(figures["code"] == std::lround(std::log(10.0 / 8.0) / std::log(1.005)));
    CHECK_THROWS(run("ramp-pick", {folder.write("pick_garbled.txt", "0 8e-9 5e7\n64 x 5e7\n"), "10e-9", "0"}));
    CHECK_THROWS(run("ramp-pick", {folder.path("pick.txt"), "ten", "0"}));
}
