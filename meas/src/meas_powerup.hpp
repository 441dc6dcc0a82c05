// ----------------------------------------------------------------------------
// meas_powerup.hpp : output level from a supply ramp through reset
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace hammock {

// out_high is the largest out / vdd at one instant, over every point where
// the supply is at least `floor`, since below it no gate of the kit has a
// defined level. gated_low is the time GATED spends under vdd / 2 once the
// supply has reached 95% of its final value. lc_cycles counts rising edges of
// the LC clock after the release.
struct PowerUpReport {
    double out_high = 0.0;
    double out_high_time = 0.0;
    double supply_time = 0.0;
    double gated_low = 0.0;
    size_t lc_cycles = 0;
};

PowerUpReport power_up(const std::vector<double>& t, const std::vector<double>& vdd, const std::vector<double>& out,
                       const std::vector<double>& gated, const std::vector<double>& lc_clock, double vdd_final,
                       double release, double floor = 0.5);

}  // namespace hammock
