// ----------------------------------------------------------------------------
// meas_start.hpp : start-up time of the divided clock
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace hammock {

struct StartReport {
    bool started = false;
    double start_time = 0.0;   // from enable to the first edge of a steady run
    double period = 0.0;       // mean of the steady periods
    size_t edges = 0;
    std::string reason;        // why the clock does not count as started
};

// The clock counts as started at the first rising edge after enable that
// begins `run` periods each within `tolerance` of the last `run` periods'
// mean, provided it is still running at the end of the trace (its last edge
// within two periods of end_time) and that mean lies within
// period_tolerance of expected_period.
StartReport start_up(const std::vector<double>& rising_edges, double enable_time, double end_time,
                     double expected_period, size_t run = 4, double tolerance = 0.02,
                     double period_tolerance = 0.15);

}  // namespace hammock
