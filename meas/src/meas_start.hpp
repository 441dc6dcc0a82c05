// ----------------------------------------------------------------------------
// meas_start.hpp : start-up time of the divided clock
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace hammock {

struct StartReport {
    bool started = false;
    double start_time = 0.0;   // from enable to the first edge of a steady run
    double period = 0.0;       // mean of the steady periods
    size_t edges = 0;
};

// The clock counts as started at the first rising edge after enable that
// begins `run` periods each within `tolerance` of the last `run` periods' mean.
StartReport start_up(const std::vector<double>& rising_edges, double enable_time, size_t run = 4,
                     double tolerance = 0.02);

}  // namespace hammock
