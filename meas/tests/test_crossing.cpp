// ----------------------------------------------------------------------------
// test_crossing.cpp : crossing and flip commands on synthetic loop waves
// ----------------------------------------------------------------------------
#include <cmath>
#include <map>
#include <sstream>

#include "../src/command.hpp"
#include "check.hpp"

using namespace hammock;

namespace {

const double vdd = 1.8;
const double dt = 10e-12;
const double edge = 100e-12;

// 0 to 1 over one edge from begin, 1 to 0 over one edge from end
double pulse(double x, double begin, double end) {
    if (x <= begin || x >= end + edge) return 0.0;
    if (x < begin + edge) return (x - begin) / edge;
    if (x <= end) return 1.0;
    return 1.0 - (x - end) / edge;
}

std::map<std::string, double> figures(const std::string& printed) {
    std::map<std::string, double> found;
    std::istringstream lines(printed);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) found[name] = value;
    return found;
}

// ----------------------------------------------------------------------------
// Ramp crossings
// ----------------------------------------------------------------------------
// CKR rises at 5 + 10 k ns and is high for 5 ns. The ramp released at edge k
// crosses VTH after crossing[k % 2], drawn as RACT - VTH rising from -0.5 V
// to +0.5 V over 4 ns centred on the crossing, then reset to -0.5 V. VTH
// sits at 0.6 V.
std::string ramp_wave(size_t releases, double crossing_a, double crossing_b) {
    std::ostringstream text;
    text << "time v(ckr) v(xcore.ract) v(xcore.vth)\n";
    double stop = 5e-9 + 10e-9 * static_cast<double>(releases + 1);
    for (double x = 0.0; x <= stop + 1e-15; x += dt) {
        double ckr = 0.0, difference = -0.5;
        for (size_t k = 0; k < releases; ++k) {
            double release = 5e-9 + 10e-9 * static_cast<double>(k);
            ckr = std::max(ckr, pulse(x, release, release + 5e-9));
            double cross = release + (k % 2 ? crossing_b : crossing_a);
            if (x > cross - 2e-9 && x < cross + 3e-9) difference = std::min(0.5, 0.25e9 * (x - cross));
        }
        text << x << " " << vdd * ckr << " " << 0.6 + difference << " 0.6\n";
    }
    return text.str();
}

// ----------------------------------------------------------------------------
// Decision sweep
// ----------------------------------------------------------------------------
// CKR periods of the given lengths; in each period a 3 ns pulse 0.5 ns after
// its rising edge on UP when the period before it was longer than flip, on DN
// otherwise. The first period has no judged period before it and gets DN.
std::string sweep_wave(const std::vector<double>& lengths, double flip, const std::string& override = "") {
    std::vector<double> edges{2e-9};
    for (double length : lengths) edges.push_back(edges.back() + length);
    std::ostringstream text;
    text << "time v(ckr) v(up) v(dn) v(vctrl)\n";
    double stop = edges.back() + 6e-9;
    for (double x = 0.0; x <= stop + 1e-15; x += dt) {
        double ckr = 0.0, up = 0.0, dn = 0.0;
        for (size_t i = 0; i < edges.size(); ++i) {
            ckr = std::max(ckr, pulse(x, edges[i], edges[i] + 5e-9));
            bool decision_up = i > 0 && lengths[i - 1] > flip;
            if (i < override.size() && override[i] == 'b') {
                up = std::max(up, pulse(x, edges[i] + 0.5e-9, edges[i] + 3.5e-9));
                dn = std::max(dn, pulse(x, edges[i] + 0.5e-9, edges[i] + 3.5e-9));
                continue;
            }
            if (i < override.size() && override[i] == 'n') continue;
            double& side = decision_up ? up : dn;
            side = std::max(side, pulse(x, edges[i] + 0.5e-9, edges[i] + 3.5e-9));
        }
        text << x << " " << vdd * ckr << " " << vdd * up << " " << vdd * dn << " 0.9\n";
    }
    return text.str();
}

std::vector<double> ramp_lengths(double from, double to, double step) {
    std::vector<double> lengths;
    double direction = to > from ? 1.0 : -1.0;
    for (double x = from; direction * (to - x) > -1e-15; x += direction * step) lengths.push_back(x);
    return lengths;
}

}  // namespace

TEST(crossing_command_known_answer_in_either_order) {
    test::Folder folder;
    // Releases 2 to 9 are judged: four of each ramp, A at 9.7 ns and B at 10.1 ns
    // from the start of its CKR edge, which passes mid-swing 50 ps later
    for (bool swapped : {false, true}) {
        auto wave = folder.write(swapped ? "swapped.txt" : "ramp.txt",
                                 swapped ? ramp_wave(12, 10.1e-9, 9.7e-9) : ramp_wave(12, 9.7e-9, 10.1e-9));
        std::ostringstream out;
        commands().at("crossing").run({wave, "1.8", "2"}, out);
        auto found = figures(out.str());
        CHECK(found.size() == 2);
        CHECK_NEAR(found["crossing_ns"], 9.85, 1e-3);
        CHECK_NEAR(found["crossing_spread_ps"], 400.0, 1.0);
    }
}

TEST(crossing_command_skips_early_releases) {
    test::Folder folder;
    // Skipping three leaves releases 3 to 9: four B and three A
    auto wave = folder.write("ramp.txt", ramp_wave(12, 9.7e-9, 10.1e-9));
    std::ostringstream out;
    commands().at("crossing").run({wave, "1.8", "3"}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["crossing_ns"], (3 * 9.7 + 4 * 10.1) / 7 - 0.05, 1e-3);
}

TEST(crossing_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto good = folder.write("good.txt", ramp_wave(12, 9.7e-9, 10.1e-9));
    // A ramp that never reaches VTH
    auto flat = folder.write("flat.txt", "time v(ckr) v(xcore.ract) v(xcore.vth)\n0 0 0 0.6\n5e-9 1.8 0 0.6\n"
                                         "10e-9 0 0 0.6\n15e-9 1.8 0 0.6\n20e-9 0 0 0.6\n25e-9 1.8 0 0.6\n");
    auto garbled = folder.write("garbled.txt", "time v(ckr) v(xcore.ract) v(xcore.vth)\n0 0 0 0.6\n1e-9 1.8 o.1 0.6\n");
    auto no_vth = folder.write("no_vth.txt", "time v(ckr) v(xcore.ract)\n0 0 0\n1e-9 1.8 0.1\n");
    std::ostringstream out;
    auto& crossing = commands().at("crossing");
    CHECK_THROWS(crossing.run({folder.path("missing.txt"), "1.8", "2"}, out));
    CHECK_THROWS(crossing.run({flat, "1.8", "0"}, out));
    CHECK_THROWS(crossing.run({garbled, "1.8", "0"}, out));
    CHECK_THROWS(crossing.run({no_vth, "1.8", "0"}, out));
    CHECK_THROWS(crossing.run({good, "1.8", "two"}, out));
    CHECK_THROWS(crossing.run({good, "1.8", "11"}, out));
    CHECK_THROWS(crossing.run({good, "1.8"}, out));
    CHECK(out.str().empty());
}

TEST(flip_command_known_answer_in_either_order) {
    test::Folder folder;
    // Lengths from 9.90 to 10.10 ns in 20 ps steps, decisions turning above 10.005 ns:
    // the last DN judges 10.00 ns and the first UP 10.02 ns
    auto rising = folder.write("rising.txt", sweep_wave(ramp_lengths(9.90e-9, 10.10e-9, 0.02e-9), 10.005e-9));
    auto falling = folder.write("falling.txt", sweep_wave(ramp_lengths(10.10e-9, 9.90e-9, 0.02e-9), 10.005e-9));
    for (const auto& wave : {rising, falling}) {
        std::ostringstream out;
        commands().at("flip").run({wave, "1.8", "0"}, out);
        auto found = figures(out.str());
        CHECK(found.size() == 1);
        CHECK_NEAR(found["flip_ns"], 10.01, 1e-4);
    }
}

TEST(flip_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto lengths = ramp_lengths(9.90e-9, 10.10e-9, 0.02e-9);
    // Every decision DN, a period with both pulses, a period with none
    auto all_down = folder.write("all_down.txt", sweep_wave(lengths, 11e-9));
    auto both = folder.write("both.txt", sweep_wave(lengths, 10.005e-9, "...b"));
    auto none = folder.write("none.txt", sweep_wave(lengths, 10.005e-9, "....n"));
    auto garbled = folder.write("garbled.txt", "time v(ckr) v(up) v(dn) v(vctrl)\n0 0 0 0 0.9\n1e-9 1.8 0 0 nine\n");
    auto good = folder.write("good.txt", sweep_wave(lengths, 10.005e-9));
    std::ostringstream out;
    auto& flip = commands().at("flip");
    CHECK_THROWS(flip.run({all_down, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({both, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({none, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({garbled, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({folder.path("missing.txt"), "1.8", "0"}, out));
    CHECK_THROWS(flip.run({good, "1.8", "-1"}, out));
    CHECK_THROWS(flip.run({good, "1.8"}, out));
    CHECK(out.str().empty());
}
