// ----------------------------------------------------------------------------
// test_flip.cpp : flip command on synthetic loop sweeps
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

using test::figures;

// ----------------------------------------------------------------------------
// Decision sweep as the loop bench writes it
// ----------------------------------------------------------------------------
// CKR periods of the given lengths. In each period a 3 ns pulse 0.5 ns after
// its rising edge, on UP when the period before it was longer than flip and
// on DN otherwise. The first period has none before it and gets DN. An
// override letter per period: 'b' both pulses, 'n' none, 'u' UP, 'd' DN.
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
            double decision = pulse(x, edges[i] + 0.5e-9, edges[i] + 3.5e-9);
            char letter = i < override.size() ? override[i] : '.';
            bool decision_up = i > 0 && lengths[i - 1] > flip;
            if (letter == 'u') decision_up = true;
            if (letter == 'd') decision_up = false;
            if (letter == 'n') continue;
            if (letter == 'b' || decision_up) up = std::max(up, decision);
            if (letter == 'b' || !decision_up) dn = std::max(dn, decision);
        }
        text << x << " " << vdd * ckr << " " << vdd * up << " " << vdd * dn << " 0.9\n";
    }
    return text.str();
}

std::vector<double> lengths_between(double from, double to, double step) {
    std::vector<double> lengths;
    double direction = to > from ? 1.0 : -1.0;
    for (double x = from; direction * (to - x) > -1e-15; x += direction * step) lengths.push_back(x);
    return lengths;
}

}  // namespace

TEST(flip_command_known_answer_in_either_order) {
    test::Folder folder;
    // 9.90 to 10.10 ns in 20 ps steps, decisions turning above 10.005 ns: the
    // last DN judges 10.00 ns and the first UP 10.02 ns. The last period judges
    // nothing, so ten are judged either way.
    auto rising = folder.write("rising.txt", sweep_wave(lengths_between(9.90e-9, 10.10e-9, 0.02e-9), 10.005e-9));
    auto falling = folder.write("falling.txt", sweep_wave(lengths_between(10.10e-9, 9.90e-9, 0.02e-9), 10.005e-9));
    for (const auto& [wave, ups] : {std::pair{rising, 4}, std::pair{falling, 5}}) {
        std::ostringstream out;
        commands().at("flip").run({wave, "1.8", "0"}, out);
        auto found = figures(out.str());
        CHECK(found.size() == 5);
        CHECK_NEAR(found["flip_ns"], 10.01, 1e-4);
        CHECK_NEAR(found["flip_side"], 0, 0);
        CHECK_NEAR(found["flip_misses"], 0, 0);
        CHECK_NEAR(found["flip_ups"], ups, 0);
        CHECK_NEAR(found["flip_downs"], 10 - ups, 0);
    }
}

TEST(flip_command_skips_and_counts_a_stray_decision) {
    test::Folder folder;
    auto lengths = lengths_between(9.90e-9, 10.10e-9, 0.02e-9);
    // Period 3 judges 9.94 ns and says UP against the sweep: one miss, same flip
    auto stray = folder.write("stray.txt", sweep_wave(lengths, 10.005e-9, "...u"));
    std::ostringstream out;
    commands().at("flip").run({stray, "1.8", "0"}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["flip_ns"], 10.01, 1e-4);
    CHECK_NEAR(found["flip_misses"], 1, 0);
    // Skipping four periods leaves the stray one out
    std::ostringstream skipped;
    commands().at("flip").run({stray, "1.8", "4"}, skipped);
    found = figures(skipped.str());
    CHECK_NEAR(found["flip_misses"], 0, 0);
    CHECK_NEAR(found["flip_downs"], 2, 0);
    CHECK_NEAR(found["flip_ups"], 4, 0);
}

TEST(flip_command_reports_a_sweep_that_misses_the_flip) {
    test::Folder folder;
    auto lengths = lengths_between(9.90e-9, 10.10e-9, 0.02e-9);
    // Every decision DN: the flip lies above the sweep, and no flip_ns is printed
    auto all_down = folder.write("all_down.txt", sweep_wave(lengths, 11e-9));
    std::ostringstream out;
    commands().at("flip").run({all_down, "1.8", "0"}, out);
    auto found = figures(out.str());
    CHECK_NEAR(found["flip_side"], 1, 0);
    CHECK(found.count("flip_ns") == 0);
    // Every decision UP: below the sweep
    auto all_up = folder.write("all_up.txt", sweep_wave(lengths, 9e-9, "u"));
    std::ostringstream up;
    commands().at("flip").run({all_up, "1.8", "0"}, up);
    found = figures(up.str());
    CHECK_NEAR(found["flip_side"], -1, 0);
    CHECK(found.count("flip_ns") == 0);
}

TEST(flip_command_refuses_missing_or_garbled_input) {
    test::Folder folder;
    auto lengths = lengths_between(9.90e-9, 10.10e-9, 0.02e-9);
    auto both = folder.write("both.txt", sweep_wave(lengths, 10.005e-9, "...b"));
    auto none = folder.write("none.txt", sweep_wave(lengths, 10.005e-9, "....n"));
    auto short_sweep = folder.write("short.txt", sweep_wave(lengths_between(9.9e-9, 10.0e-9, 0.05e-9), 10e-9));
    auto garbled = folder.write("garbled.txt", "time v(ckr) v(up) v(dn) v(vctrl)\n0 0 0 0 0.9\n1e-9 1.8 0 0 nine\n");
    auto no_dn = folder.write("no_dn.txt", "time v(ckr) v(up) v(vctrl)\n0 0 0 0.9\n1e-9 1.8 0 0.9\n");
    auto good = folder.write("good.txt", sweep_wave(lengths, 10.005e-9));
    std::ostringstream out;
    auto& flip = commands().at("flip");
    CHECK_THROWS(flip.run({both, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({none, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({short_sweep, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({garbled, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({no_dn, "1.8", "0"}, out));
    CHECK_THROWS(flip.run({folder.path("missing.txt"), "1.8", "0"}, out));
    CHECK_THROWS(flip.run({good, "1.8", "-1"}, out));
    CHECK_THROWS(flip.run({good, "1.8", "8"}, out));
    CHECK_THROWS(flip.run({good, "1.8"}, out));
    CHECK(out.str().empty());
}
