// ----------------------------------------------------------------------------
// wave.cpp : waveform tables and edge measurements
// ----------------------------------------------------------------------------
#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <numeric>
#include <sstream>

namespace hammock {

const std::vector<double>& Table::column(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw MeasureError("no column '" + name + "'");
}

static double parse_number(const std::string& token, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw MeasureError(where + ": not a number '" + token + "'");
    return value;
}

Table parse_table(const std::string& text, const std::string& origin) {
    Table table;
    std::istringstream lines(text);
    std::string line;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;
        std::string where = origin + ":" + std::to_string(number);

        if (table.names.empty()) {
            for (const auto& token : tokens) {
                char* end = nullptr;
                std::strtod(token.c_str(), &end);
                if (*end == '\0') throw MeasureError(where + ": header of vector names missing");
            }
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            continue;
        }
        if (tokens.size() != table.names.size())
            throw MeasureError(where + ": " + std::to_string(tokens.size()) + " fields, expected " +
                               std::to_string(table.names.size()));
        for (size_t i = 0; i < tokens.size(); ++i)
            table.columns[i].push_back(parse_number(tokens[i], where));
        const auto& time = table.columns[0];
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(where + ": time runs backwards");
    }
    if (table.names.empty()) throw MeasureError(origin + ": empty table");
    if (table.rows() < 2) throw MeasureError(origin + ": fewer than two rows");
    return table;
}

Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError(path + ": cannot open");
    std::stringstream text;
    text << file.rdbuf();
    return parse_table(text.str(), path);
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double hysteresis) {
    if (t.size() != v.size()) throw MeasureError("time and value lengths differ");
    std::vector<double> times;
    double sign = edge == Edge::rise ? 1.0 : -1.0;
    bool armed = false;
    for (size_t i = 0; i < v.size(); ++i) {
        double above = sign * (v[i] - level);
        if (above <= -hysteresis) armed = true;
        if (i == 0 || !armed) continue;
        double before = sign * (v[i - 1] - level);
        if (before < 0.0 && above >= 0.0) {
            double fraction = -before / (above - before);
            times.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
            armed = false;
        }
    }
    return times;
}

Pulses pulse_widths(const std::vector<double>& t, const std::vector<double>& v, double level,
                    double hysteresis) {
    auto rises = crossings(t, v, level, Edge::rise, hysteresis);
    auto falls = crossings(t, v, level, Edge::fall, hysteresis);
    Pulses pulses;
    for (double rise : rises) {
        auto next = std::upper_bound(falls.begin(), falls.end(), rise);
        if (next != falls.end()) pulses.high.push_back(*next - rise);
    }
    for (double fall : falls) {
        auto next = std::upper_bound(rises.begin(), rises.end(), fall);
        if (next != rises.end()) pulses.low.push_back(*next - fall);
    }
    return pulses;
}

std::vector<double> differences(const std::vector<double>& times) {
    std::vector<double> out;
    for (size_t i = 1; i < times.size(); ++i) out.push_back(times[i] - times[i - 1]);
    return out;
}

void check_window(const std::vector<double>& t, double begin, double end) {
    if (t.empty()) throw MeasureError("empty trace");
    if (!(end > begin)) throw MeasureError("empty window");
    if (begin < t.front() || end > t.back()) throw MeasureError("window outside the trace");
}

std::vector<double> inside(const std::vector<double>& edges, double begin, double end) {
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= begin && edge <= end) kept.push_back(edge);
    return kept;
}

size_t count_between(const std::vector<double>& edges, double begin, double end) {
    auto first = std::lower_bound(edges.begin(), edges.end(), begin);
    auto last = std::lower_bound(edges.begin(), edges.end(), end);
    return static_cast<size_t>(last - first);
}

double sample(const std::vector<double>& t, const std::vector<double>& v, double x) {
    if (t.empty() || t.size() != v.size()) throw MeasureError("cannot sample an empty trace");
    if (x < t.front() || x > t.back()) throw MeasureError("sample time outside the trace");
    auto upper = std::lower_bound(t.begin(), t.end(), x);
    size_t i = static_cast<size_t>(upper - t.begin());
    if (i == 0) return v[0];
    double span = t[i] - t[i - 1];
    if (span <= 0.0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / span;
}

static void require(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("statistic of no values");
}

double mean(const std::vector<double>& values) {
    require(values);
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

double stdev(const std::vector<double>& values) {
    require(values);
    double m = mean(values), sum = 0.0;
    for (double x : values) sum += (x - m) * (x - m);
    return std::sqrt(sum / values.size());
}

double minimum(const std::vector<double>& values) {
    require(values);
    return *std::min_element(values.begin(), values.end());
}

double maximum(const std::vector<double>& values) {
    require(values);
    return *std::max_element(values.begin(), values.end());
}

}  // namespace hammock
