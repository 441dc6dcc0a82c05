// ----------------------------------------------------------------------------
// meas_gating.hpp : margin of the ramp's gated cut-off clock
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "wave.hpp"

namespace hammock {

// Phases that gate a clock must move only while it is low. The clock switches
// at vdd / 2; a phase leaves its rail at 10% of the swing and arrives at 90%.
// fall: least time from a clock fall inside [begin, end] to the first phase
// leaving its rail before the next clock rise. rise: least time from a phase's
// arrival to the clock rise inside [begin, end] that follows its leaving, for
// every phase that left since the previous fall. Either is negative when a
// phase moves while the clock is high.
struct GatingMargin {
    double fall = 0.0;
    double rise = 0.0;
    size_t falls = 0;
    size_t rises = 0;
};

GatingMargin gating_margin(const std::vector<double>& t, const std::vector<double>& clock,
                           const std::vector<std::vector<double>>& phases, double vdd, double begin, double end);

}  // namespace hammock
