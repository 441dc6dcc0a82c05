// ----------------------------------------------------------------------------
// test_command.cpp : hammock_model command line
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <map>
#include <sstream>
#include <sys/wait.h>

#include "check.hpp"
#include "figures.hpp"
#include "response.hpp"
#include "scratch.hpp"

using hammock::test::nominal_text;
using hammock::test::read_text;
using hammock::test::Scratch;
using hammock::test::with_line;

namespace {

// Exit status of hammock_model, its output left in the scratch folder
int model(const Scratch& scratch, const std::string& args) {
    std::string command = std::string(HAMMOCK_MODEL) + " " + args + " > " + scratch.path("out.txt") + " 2> " +
                          scratch.path("err.txt");
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

TEST(command_predict_prints_periods) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    CHECK(model(scratch, "predict " + params + " 16 59 0.9 3.18e9 12") == 0);
    std::istringstream out(read_text(scratch.path("out.txt")));
    int lines = 0;
    for (std::string word; out >> word;) {
        int index = -1, decision = -1;
        double freq = 0.0;
        out >> index >> freq >> decision;
        CHECK(word == "period");
        CHECK(index == lines);
        CHECK(freq >= 3.18e9 && freq < 3.19e9);
        CHECK(decision == 1);
        ++lines;
    }
    CHECK(lines == 12);
}

TEST(command_rejects_bad_input) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    std::string garbled = scratch.write("garbled.txt", with_line(nominal_text(), "window_ps", "window_ps eight"));
    CHECK(model(scratch, "predict " + params + " 16 59 0.9 3.19e9x 12") != 0);
    CHECK(model(scratch, "predict " + params + " 16.5 59 0.9 3.19e9 12") != 0);
    CHECK(model(scratch, "predict " + params + " 16 59 0.9 3.19e9") != 0);
    CHECK(model(scratch, "predict " + garbled + " 16 59 0.9 3.19e9 12") != 0);
    CHECK(model(scratch, "figures " + scratch.path("absent.txt")) != 0);
    CHECK(model(scratch, "figures " + garbled) != 0);
    CHECK(model(scratch, "figure " + params) != 0);
    CHECK(read_text(scratch.path("out.txt")).empty());
}

TEST(command_figures_names) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    CHECK(model(scratch, "figures " + params) == 0);
    std::string out = read_text(scratch.path("out.txt"));
    for (const char* name : {"lock_time_us = ", "bandwidth_mhz = ", "stall_periods = ", "pj_dither_ps = "})
        CHECK(out.find(std::string("\n") + name) != std::string::npos || out.rfind(name, 0) == 0);
}

// The printed figures are the library's, lock time and bandwidth to the digit
TEST(command_figures_known_answers) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    CHECK(model(scratch, "figures " + params) == 0);
    std::istringstream out(read_text(scratch.path("out.txt")));
    std::map<std::string, double> printed;
    std::string name, equals;
    double value = 0.0;
    while (out >> name >> equals >> value) printed[name] = value;
    auto loaded = hammock::model::Params::load(params);
    CHECK_NEAR(printed["lock_time_us"], hammock::model::lock_time_us(loaded), 1e-5 * printed["lock_time_us"]);
    CHECK_NEAR(printed["bandwidth_mhz"], hammock::model::bandwidth(loaded).mhz, 1e-5 * printed["bandwidth_mhz"]);
    CHECK_NEAR(printed["stall_periods"], static_cast<double>(hammock::model::stall_periods(loaded)), 1e-9);
}

TEST(command_flip_of_a_code) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    CHECK(model(scratch, "flip " + params + " 59") == 0);
    CHECK(read_text(scratch.path("out.txt")) == "flip_ns = 10.025\nflip_a_ns = 10.0255\nflip_b_ns = 10.0245\n");
    CHECK(model(scratch, "flip " + params + " 0") == 0);
    CHECK(read_text(scratch.path("out.txt")).rfind("flip_ns = 7.70952\n", 0) == 0);
    CHECK(model(scratch, "flip " + params + " 128") != 0);
    CHECK(model(scratch, "flip " + params + " 5x") != 0);
    CHECK(model(scratch, "flip " + params) != 0);
}

TEST(command_predict_reads_a_prediction_set) {
    Scratch scratch;
    std::string text = nominal_text();
    for (const char* key : {"window_ps", "q_up_hi_fc", "q_dn_hi_fc", "ripple_mv", "pre_v", "start_us", "osc"})
        text = with_line(text, key, "");
    text += "osc 16 0.6 3.18e9\nosc 16 0.9 3.2e9\nosc 16 1.2 3.22e9\n";
    std::string params = scratch.write("params.txt", text);
    CHECK(model(scratch, "predict " + params + " 16 59 0.9 3.2e9 4") == 0);
    CHECK(model(scratch, "predict " + params + " 15 59 0.9 3.2e9 4") != 0);
    CHECK(model(scratch, "figures " + params) != 0);
}

// Band 16, where the search starts, is read; bands 0 and 31 are not
TEST(command_figures_name_a_missing_band) {
    Scratch scratch;
    std::string full = scratch.write("full.txt", nominal_text());
    CHECK(model(scratch, "figures " + full) == 0);
    std::string expected = read_text(scratch.path("out.txt"));

    auto without = [&](int band) {
        std::istringstream in(nominal_text());
        std::string text;
        for (std::string row; std::getline(in, row);) {
            std::istringstream words(row);
            std::string key, number;
            words >> key >> number;
            if (key != "osc" || number != std::to_string(band)) text += row + "\n";
        }
        return scratch.write("without_" + std::to_string(band) + ".txt", text);
    };

    CHECK(model(scratch, "figures " + without(16)) == 3);
    CHECK(read_text(scratch.path("out.txt")) == "missing_band = 16\n");
    for (int band : {0, 31}) {
        CHECK(model(scratch, "figures " + without(band)) == 0);
        CHECK(read_text(scratch.path("out.txt")) == expected);
    }
}

// The bandwidth command prints the figures' own bandwidth lines
TEST(command_bandwidth_matches_figures) {
    Scratch scratch;
    std::string params = scratch.write("params.txt", nominal_text());
    CHECK(model(scratch, "figures " + params) == 0);
    std::string figures = read_text(scratch.path("out.txt"));
    CHECK(model(scratch, "bandwidth " + params) == 0);
    std::string bandwidth = read_text(scratch.path("out.txt"));
    CHECK(bandwidth.rfind("bandwidth_mhz = ", 0) == 0);
    CHECK(figures.find(bandwidth) != std::string::npos);
    CHECK(bandwidth.find("bandwidth_spread_mhz = ") != std::string::npos);

    // records in the opposite order
    std::istringstream lines(nominal_text());
    std::string reversed;
    for (std::string line; std::getline(lines, line);) reversed = line + "\n" + reversed;
    CHECK(model(scratch, "bandwidth " + scratch.write("reversed.txt", reversed)) == 0);
    CHECK(read_text(scratch.path("out.txt")) == bandwidth);

    std::string garbled = scratch.write("garbled.txt", with_line(nominal_text(), "ab_ps", "ab_ps 1.9ps"));
    CHECK(model(scratch, "bandwidth " + garbled) != 0);
    CHECK(model(scratch, "bandwidth " + scratch.path("absent.txt")) != 0);
    CHECK(model(scratch, "bandwidth " + params + " 1.9") != 0);
    CHECK(read_text(scratch.path("out.txt")).empty());
}
