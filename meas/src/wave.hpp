// ----------------------------------------------------------------------------
// wave.hpp : waveform tables and edge measurements
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace hammock {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

Table read_table(const std::string& path);
Table parse_table(const std::string& text, const std::string& origin);

enum class Edge { rise, fall };

// Interpolated times where v passes level; hysteresis re-arms an edge only after
// v has been beyond level -/+ hysteresis on the other side.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double hysteresis = 0.0);

struct Pulses {
    std::vector<double> high;  // complete high phases, rise to fall
    std::vector<double> low;   // complete low phases, fall to rise
};

Pulses pulse_widths(const std::vector<double>& t, const std::vector<double>& v, double level,
                    double hysteresis = 0.0);

std::vector<double> differences(const std::vector<double>& times);

// Throws unless begin < end lies inside the trace
void check_window(const std::vector<double>& t, double begin, double end);

// Edges with begin <= time <= end
std::vector<double> inside(const std::vector<double>& edges, double begin, double end);

// Edges with begin <= time < end
size_t count_between(const std::vector<double>& edges, double begin, double end);

// Linear interpolation of v at time x
double sample(const std::vector<double>& t, const std::vector<double>& v, double x);

double mean(const std::vector<double>& values);
double stdev(const std::vector<double>& values);
double minimum(const std::vector<double>& values);
double maximum(const std::vector<double>& values);

}  // namespace hammock
