// ----------------------------------------------------------------------------
// test_params.cpp : parameter file reader
// ----------------------------------------------------------------------------
#include <sstream>
#include <vector>

#include "check.hpp"
#include "plant.hpp"
#include "scratch.hpp"

using namespace hammock::model;
using hammock::test::nominal_text;
using hammock::test::parse_text;
using hammock::test::Scratch;
using hammock::test::with_line;

TEST(params_nominal_set_loads) {
    Scratch scratch;
    Params params = Params::load(scratch.write("nominal.txt", nominal_text()));
    CHECK(params.corner == "tt");
    CHECK_NEAR(params.q_up_fc, 91.0, 1e-9);
    CHECK_NEAR(params.q_dn_fc, 88.17, 1e-9);
    CHECK_NEAR(params.c_total_pf, 44.0, 1e-9);
    CHECK_NEAR(params.window_ps, 8.0, 1e-9);
    CHECK_NEAR(params.ramp_code_ns.at(59), 10.025, 1e-12);
    CHECK_NEAR(osc_frequency(params, 16, 0.9), 3.2e9, 1.0);
    CHECK(params.osc.size() == 9 * 7 + 23 * 3);
}

TEST(params_comments_and_blank_lines) {
    std::string text = "# heading\n\n   \n" + with_line(nominal_text(), "ab_ps", "ab_ps  -2.5   # A early");
    Params params = parse_text(text);
    CHECK_NEAR(params.ab_ps, -2.5, 1e-12);
}

TEST(params_missing_file_fails) {
    Scratch scratch;
    CHECK_THROWS(Params::load(scratch.path("absent.txt")));
}

TEST(params_empty_file_fails) {
    Scratch scratch;
    CHECK_THROWS(Params::load(scratch.write("empty.txt", "")));
}

TEST(params_missing_key_fails) {
    for (const char* key : {"corner", "window_ps", "q_dn_hi_fc", "c_total_pf", "start_us", "ramp_law", "osc"})
        CHECK_THROWS(parse_text(with_line(nominal_text(), key, "")));
}

TEST(params_unknown_key_fails) {
    CHECK_THROWS(parse_text(nominal_text() + "window_sigma 8\n"));
}

TEST(params_garbled_values_fail) {
    std::string text = nominal_text();
    CHECK_THROWS(parse_text(with_line(text, "window_ps", "window_ps 8.0x")));
    CHECK_THROWS(parse_text(with_line(text, "window_ps", "window_ps nan")));
    CHECK_THROWS(parse_text(with_line(text, "window_ps", "window_ps")));
    CHECK_THROWS(parse_text(with_line(text, "window_ps", "window_ps 8 9")));
    CHECK_THROWS(parse_text(with_line(text, "window_ps", "window_ps -8")));
    CHECK_THROWS(parse_text(with_line(text, "c_total_pf", "c_total_pf 0")));
    CHECK_THROWS(parse_text(with_line(text, "ramp_law", "ramp_law 7.7")));
    CHECK_THROWS(parse_text(text + "q_up_fc 91\n"));
    CHECK_THROWS(parse_text(text + "ramp_code 59 10.1\n"));
    CHECK_THROWS(parse_text(text + "ramp_code 128 10.1\n"));
    CHECK_THROWS(parse_text(text + "ramp_code 4.5 10.1\n"));
}

TEST(params_truncated_file_fails) {
    std::string text = nominal_text();
    CHECK_THROWS(parse_text(text.substr(0, text.size() / 2)));
}

TEST(params_bad_osc_table_fails) {
    std::string text = nominal_text();
    CHECK_THROWS(parse_text(text + "osc 32 0.9 3.2e9\n"));
    CHECK_THROWS(parse_text(text + "osc 16 0.9 3.3e9\n"));
    CHECK_THROWS(parse_text(text + "osc 16 0.95 -3.3e9\n"));

    // Band 31 left with two points
    std::string cut;
    std::istringstream in(text);
    for (std::string row; std::getline(in, row);)
        if (row.rfind("osc         31 1.5", 0) != 0) cut += row + "\n";
    CHECK(cut.size() < text.size());
    CHECK_THROWS(parse_text(cut));

}

// A band left out parses, and reading it names the band
TEST(params_band_left_out_throws_when_read) {
    std::string text = nominal_text();
    std::string none;
    std::istringstream in(text);
    for (std::string row; std::getline(in, row);)
        if (row.rfind("osc         31 ", 0) != 0) none += row + "\n";
    CHECK(none.size() < text.size());
    Params params = parse_text(none);
    Params full = parse_text(text);
    CHECK_NEAR(osc_frequency(params, 30, 0.9), osc_frequency(full, 30, 0.9), 1.0);
    int named = -1;
    try {
        osc_frequency(params, 31, 0.9);
    } catch (const MissingBand& error) {
        named = error.band;
    }
    CHECK(named == 31);
    CHECK_THROWS(osc_kvco(params, 31, 0.9));
    CHECK_THROWS(osc_frequency(params, 32, 0.9));
}

TEST(params_band_of_one_point_parses) {
    std::string text = nominal_text();
    std::string one;
    std::istringstream in(text);
    for (std::string row; std::getline(in, row);)
        if (row.rfind("osc         31 ", 0) != 0 || row.rfind("osc         31 0.9 ", 0) == 0) one += row + "\n";
    Params params = parse_text(one);
    CHECK(params.osc.size() == 9 * 7 + 23 * 3 - 2);

    // Given in either order
    std::string reversed;
    std::istringstream lines(one);
    std::vector<std::string> rows;
    for (std::string row; std::getline(lines, row);) rows.push_back(row);
    for (auto row = rows.rbegin(); row != rows.rend(); ++row) reversed += *row + "\n";
    CHECK(parse_text(reversed).osc.size() == params.osc.size());
}

TEST(params_rails_checked) {
    std::string text = nominal_text();
    CHECK_THROWS(parse_text(with_line(text, "pre_v", "pre_v 1.7")));
    CHECK_THROWS(parse_text(with_line(text, "vctrl_max_v", "vctrl_max_v 0.1")));
}

// ----------------------------------------------------------------------------
// Prediction scope
// ----------------------------------------------------------------------------

namespace {

// The nominal set cut to what a prediction in band 16 reads
std::string prediction_text() {
    std::string text = nominal_text();
    for (const char* key : {"window_ps", "q_up_hi_fc", "q_dn_hi_fc", "ripple_mv", "pre_v", "start_us", "osc"})
        text = with_line(text, key, "");
    return text + "osc 16 0.6 3.18e9\nosc 16 0.9 3.2e9\nosc 16 1.2 3.22e9\n";
}

Params parse_prediction(const std::string& text) {
    std::istringstream in(text);
    return Params::parse(in, "test", Scope::prediction);
}

}  // namespace

TEST(params_prediction_needs_its_own_keys_only) {
    Params params = parse_prediction(prediction_text());
    CHECK(params.osc.size() == 3);
    CHECK_NEAR(osc_frequency(params, 16, 1.05), 3.21e9, 1.0);
    CHECK_THROWS(parse_text(prediction_text()));
    CHECK_THROWS(osc_frequency(params, 15, 0.9));
}

TEST(params_prediction_still_checks_its_keys) {
    for (const char* key : {"q_up_fc", "q_dn_fc", "c_total_pf", "ramp_law", "ab_ps", "vctrl_max_v", "osc"})
        CHECK_THROWS(parse_prediction(with_line(prediction_text(), key, "")));
    CHECK_THROWS(parse_prediction(prediction_text() + "osc 17 0.9 3.18e9\nosc 17 1.1 3.19e9\n"));
    CHECK_THROWS(parse_prediction(prediction_text() + "pre_v 1.7\n"));
    CHECK_THROWS(parse_prediction(with_line(prediction_text(), "q_dn_fc", "q_dn_fc 88,1")));
    CHECK_THROWS(parse_prediction(prediction_text() + "window_ps\n"));
}
