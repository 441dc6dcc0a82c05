// ----------------------------------------------------------------------------
// meas_clock.hpp : clock high and low times, duty and setup margin
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace hammock {

// Complete high (rise to fall) and low (fall to rise) phases at level, both
// edges inside [begin, end]
struct Widths {
    std::vector<double> high;
    std::vector<double> low;
};

Widths clock_widths(const std::vector<double>& t, const std::vector<double>& v, double level, double begin,
                    double end);

// Duty of every whole period, rise to rise, inside [begin, end]
struct Duty {
    double worst_error = 0.0;   // largest |duty - 0.5|, as a fraction
    double mean_period = 0.0;
    size_t periods = 0;
};

Duty duty_error(const std::vector<double>& t, const std::vector<double>& v, double level, double begin,
                double end);

// Least time from a flop's master node last crossing level to the rising clock
// edge that captures it, over the edges inside [begin, end]. A clock period in
// which the node does not move gives no sample; found is false when none does.
struct Margin {
    double least = 0.0;
    double edge = 0.0;   // time of the clock edge of the least margin
    bool found = false;
};

Margin setup_margin(const std::vector<double>& t, const std::vector<double>& clock,
                    const std::vector<double>& node, double level, double begin, double end);

// GATED against the output, edges inside [begin, end]. Every GATED rise must
// find the output low and every output rise must find GATED low; a breach fails.
struct GateTiming {
    double after_close = 0.0;   // least time from the output's last fall to GATED rising
    double before_open = 0.0;   // least time from GATED falling to the output's next rise
    size_t closes = 0;
    size_t opens = 0;
};

GateTiming gate_timing(const std::vector<double>& t, const std::vector<double>& out,
                       const std::vector<double>& gated, double level, double begin, double end);

// Whether out divides in by exactly ratio: every whole out period inside
// [begin, end] holds ratio rising in edges, and there are at least two
bool divides(const std::vector<double>& t, const std::vector<double>& in, const std::vector<double>& out,
             double level, int ratio, double begin, double end);

// Effective switching capacitance of a clock input from the current into it:
// the mean of |i| is 2 C V f for a rail-to-rail clock of frequency f
double switched_capacitance(const std::vector<double>& t, const std::vector<double>& current, double vdd,
                            double frequency, double begin, double end);

// Values within a relative tolerance of target
size_t count_near(const std::vector<double>& values, double target, double tolerance);

// Time average of v over [begin, end], trapezoidal
double average(const std::vector<double>& t, const std::vector<double>& v, double begin, double end);

}  // namespace hammock
