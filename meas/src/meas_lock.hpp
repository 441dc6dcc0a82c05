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
    double lock_period = 0.0;      // mean reference period over the window
    double vctrl_mean = 0.0;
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

// Short transistor run started near lock: each judged period must hold the
// LC count, and each decision must oppose the frequency error of the period
// it judged (the one before it) wherever that error exceeds the dead band,
// with VCTRL stepping in the decision's direction. The dead band of 0.2%
// covers the lock points of the settling and transistor runs, which differ
// by their CKR edges, and the 6.25 ps time step on a single period.
struct CorrectionReport {
    size_t judged = 0;
    size_t bad_counts = 0;
    size_t bad_signs = 0;
    size_t bad_steps = 0;
    size_t outside = 0;            // judged periods whose error exceeded the dead band
    bool count_ok = false;
    bool sign_ok = false;
};

// Time from each release (CKR rising) to the ramp's crossing, which the mux
// shows after the next CKR falling edge; releases before skip are left out.
std::vector<double> ramp_crossings(const std::vector<double>& releases, const std::vector<double>& passes,
                                   size_t skip);

// Reference period at which decisions turn from DN (short periods) to UP:
// the threshold between the judged lengths that misclassifies fewest.
// Decision i judges the length of period i - 1; periods up to skip are left out.
double flip_period(const std::vector<Period>& periods, size_t skip);

CorrectionReport check_correction(const std::vector<Period>& periods, double lock_period, size_t skip,
                                  long lc_per_period = 32, double dead_band = 2e-3);

}  // namespace hammock
