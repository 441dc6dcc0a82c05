// ----------------------------------------------------------------------------
// meas_lock.hpp : lock judgement of the closed-loop run
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace hammock {

// One reference period, from one CKR rising edge to the next
struct Period {
    double start = 0.0;
    double length = 0.0;
    int decision = 0;       // +1 up, -1 down, 0 neither, 2 both
    double vctrl = 0.0;     // at the period's start
    long lc_cycles = -1;    // LC rising edges inside, -1 when not counted
};

struct LockRules {
    size_t window = 64;            // decisions judged at the end of the run
    size_t ups_min = 16;           // balanced window
    size_t ups_max = 48;
    double vctrl_min = 0.3;
    double vctrl_max = 1.5;
    double drift_steps = 8.0;      // allowed drift over the window, in decision steps
    long lc_per_period = 32;
    double settle_band = 1e-3;     // relative frequency band around the locked value
};

struct LockReport {
    bool locked = false;
    size_t ups = 0, downs = 0, doubles = 0, missing = 0;
    double vctrl_low = 0.0, vctrl_high = 0.0;
    double drift_v = 0.0, step_v = 0.0;
    bool count_checked = false;
    size_t bad_counts = 0;
    double frequency = 0.0;        // mean LC frequency over the window
    double settle_time = 0.0;      // from the first CKR edge
    double first_error = 0.0;      // relative frequency error of the first period
    std::vector<std::string> reasons;
};

// Periods from the run's traces; level is the logic threshold (vdd/2)
std::vector<Period> reference_periods(const std::vector<double>& t, const std::vector<double>& ckr,
                                      const std::vector<double>& up, const std::vector<double>& dn,
                                      const std::vector<double>& vctrl, const std::vector<double>* lc,
                                      double level);

LockReport judge_lock(const std::vector<Period>& periods, const LockRules& rules);

}  // namespace hammock
