// ----------------------------------------------------------------------------
// params.cpp : reader of the model parameter file
// ----------------------------------------------------------------------------
#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace hammock::model {

namespace {

struct Line {
    std::string source;
    int number = 0;
    std::vector<std::string> words;

    [[noreturn]] void error(const std::string& what) const {
        throw ParamsError(source + ":" + std::to_string(number) + ": " + what);
    }

    double real(size_t index) const {
        const std::string& text = words.at(index);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            error("'" + text + "' is not a number");
        return value;
    }

    int whole(size_t index) const {
        const std::string& text = words.at(index);
        errno = 0;
        char* end = nullptr;
        long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || errno == ERANGE || value < -1000000 || value > 1000000)
            error("'" + text + "' is not a whole number");
        return static_cast<int>(value);
    }

    double positive(size_t index) const {
        double value = real(index);
        if (!(value > 0.0)) error(words[0] + " must be positive");
        return value;
    }
};

// Keys and the count of values each takes
const std::map<std::string, size_t> kArity = {
    {"corner", 1},    {"vdd_v", 1},       {"ramp_law", 2},    {"ramp_code", 2},
    {"ab_ps", 1},     {"window_ps", 1},   {"q_up_fc", 1},     {"q_dn_fc", 1},
    {"q_up_hi_fc", 1}, {"q_dn_hi_fc", 1}, {"c_total_pf", 1},  {"ripple_mv", 1},
    {"pre_v", 1},     {"vctrl_min_v", 1}, {"vctrl_max_v", 1}, {"osc", 3},
    {"start_us", 1},
};

const std::set<std::string> kRepeated = {"ramp_code", "osc"};

// Keys that a prediction may leave out
const std::set<std::string> kFiguresOnly = {"window_ps", "q_up_hi_fc", "q_dn_hi_fc", "ripple_mv", "pre_v",
                                            "start_us"};

// A band holds no point, one point (flat) or a curve of three or more
void check_osc_table(const Params& params, const std::string& source) {
    for (int band = 0; band < kBands; ++band) {
        size_t points = 0;
        for (const auto& point : params.osc)
            if (point.band == band) ++points;
        if (points == 2)
            throw ParamsError(source + ": band " + std::to_string(band) +
                              " has 2 osc points, one or at least 3 are needed");
    }
}

}  // namespace

Params Params::parse(std::istream& in, const std::string& source, Scope scope) {
    Params params;
    std::set<std::string> seen;
    std::set<std::pair<int, double>> osc_seen;
    std::string text;
    int number = 0;

    while (std::getline(in, text)) {
        ++number;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        Line line{source, number, {}};
        std::istringstream words(text);
        for (std::string word; words >> word;) line.words.push_back(word);
        if (line.words.empty()) continue;

        const std::string& key = line.words[0];
        auto arity = kArity.find(key);
        if (arity == kArity.end()) line.error("unknown key '" + key + "'");
        if (line.words.size() != arity->second + 1)
            line.error(key + " takes " + std::to_string(arity->second) + " value(s)");
        if (!kRepeated.count(key) && !seen.insert(key).second) line.error(key + " given twice");
        seen.insert(key);

        if (key == "corner") {
            params.corner = line.words[1];
        } else if (key == "vdd_v") {
            params.vdd_v = line.positive(1);
        } else if (key == "ramp_law") {
            params.ramp_p0_ns = line.positive(1);
            params.ramp_ratio = line.positive(2);
        } else if (key == "ramp_code") {
            int code = line.whole(1);
            if (code < 0 || code >= kTrimCodes) line.error("trim code out of 0..127");
            if (params.ramp_code_ns.count(code)) line.error("ramp_code " + std::to_string(code) + " given twice");
            params.ramp_code_ns[code] = line.positive(2);
        } else if (key == "ab_ps") {
            params.ab_ps = line.real(1);
        } else if (key == "window_ps") {
            params.window_ps = line.positive(1);
        } else if (key == "q_up_fc") {
            params.q_up_fc = line.positive(1);
        } else if (key == "q_dn_fc") {
            params.q_dn_fc = line.positive(1);
        } else if (key == "q_up_hi_fc") {
            params.q_up_hi_fc = line.positive(1);
        } else if (key == "q_dn_hi_fc") {
            params.q_dn_hi_fc = line.positive(1);
        } else if (key == "c_total_pf") {
            params.c_total_pf = line.positive(1);
        } else if (key == "ripple_mv") {
            params.ripple_mv = line.real(1);
            if (params.ripple_mv < 0.0) line.error("ripple_mv must not be negative");
        } else if (key == "pre_v") {
            params.pre_v = line.real(1);
        } else if (key == "vctrl_min_v") {
            params.vctrl_min_v = line.real(1);
        } else if (key == "vctrl_max_v") {
            params.vctrl_max_v = line.real(1);
        } else if (key == "osc") {
            OscPoint point{line.whole(1), line.real(2), line.positive(3)};
            if (point.band < 0 || point.band >= kBands) line.error("band out of 0..31");
            if (!osc_seen.insert({point.band, point.vctrl}).second) line.error("osc point given twice");
            params.osc.push_back(point);
        } else if (key == "start_us") {
            params.start_us = line.real(1);
            if (params.start_us < 0.0) line.error("start_us must not be negative");
        }
    }
    if (in.bad()) throw ParamsError(source + ": read error");

    for (const auto& entry : kArity)
        if (!seen.count(entry.first) && entry.first != "ramp_code" &&
            !(scope == Scope::prediction && kFiguresOnly.count(entry.first)))
            throw ParamsError(source + ": missing key '" + entry.first + "'");

    if (!(params.vctrl_min_v < params.vctrl_max_v))
        throw ParamsError(source + ": vctrl_min_v must lie below vctrl_max_v");
    bool preset = seen.count("pre_v") > 0;
    if (preset && (params.pre_v < params.vctrl_min_v || params.pre_v > params.vctrl_max_v))
        throw ParamsError(source + ": pre_v lies outside the pump's rails");

    std::sort(params.osc.begin(), params.osc.end(), [](const OscPoint& a, const OscPoint& b) {
        return a.band != b.band ? a.band < b.band : a.vctrl < b.vctrl;
    });
    check_osc_table(params, source);
    return params;
}

Params Params::load(const std::string& path, Scope scope) {
    std::ifstream file(path);
    if (!file) throw ParamsError(path + ": cannot open");
    return parse(file, path, scope);
}

}  // namespace hammock::model
