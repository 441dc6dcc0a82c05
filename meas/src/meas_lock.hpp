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
    double vctrl_mean = 0.0;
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

// Decisions of a run whose clock sweeps across the flip
struct FlipReport {
    size_t ups = 0;
    size_t downs = 0;
    size_t misses = 0;      // decisions on the wrong side of the flip found
    int side = 0;           // +1 flip above every judged length, -1 below, 0 inside
    double flip = 0.0;      // reference period at the flip, when side is 0
};

// Reference period at which decisions turn from DN (short periods) to UP:
// the threshold between the judged lengths that misclassifies fewest.
// Decision i judges the length of period i - 1; periods up to skip are left out.
FlipReport find_flip(const std::vector<Period>& periods, size_t skip);

// Short transistor run started a few decision steps off lock
struct CorrectionRules {
    size_t skip = 2;               // periods not judged at the start
    long lc_per_period = 32;
    double step = 0.0;             // relative frequency change of one decision
    double bound = 6e-3;           // every judged period this close to the lock period
    size_t judged_min = 10;

    // Tuning fit
    double kvco = 0.0;             // Hz/V of the oscillator table at the run's VCTRL
    double gain_tolerance = 0.25;  // fitted gain against kvco
    double drift_max = 0.25;       // decision steps a period
    double settled_steps = 3.0;    // largest error after the first crossing
};

// Least-squares line through each period's frequency change against the
// change of its mean VCTRL, from the first judged period on
struct GainFit {
    size_t periods = 0;
    double gain = 0.0;             // Hz/V
    double drift = 0.0;            // relative frequency a period, left when VCTRL holds
    double vctrl = 0.0;            // mean VCTRL of the fitted periods
    double spread = 0.0;           // stdev of the VCTRL changes over their median size
};

GainFit fit_gain(const std::vector<Period>& periods, double lock_period, size_t skip);

struct CorrectionReport {
    size_t judged = 0;
    size_t bad_counts = 0;
    size_t bad_decisions = 0;      // none or both
    size_t bad_signs = 0;          // beyond one step and not opposing the error
    size_t bad_steps = 0;          // VCTRL not moving the decision's way
    size_t beyond_bound = 0;
    size_t corrections = 0;        // decisions judged against an error beyond one step
    double flip = 0.0;             // zero of the error, 0 when the decisions never turn
    bool ramps_apart = false;      // each ramp turned, so flip is the mean of their own flips
    double flip_spread = 0.0;      // flip of the even periods' ramp less the odd ones'
    double first_ab = 0.0;         // flip of the ramp judging the first judged period less the other's
    double start_error = 0.0;      // first judged period against the flip, + fast
    double worst_error = 0.0;      // largest against the lock period, signed
    long crossing = -1;            // first judged period past zero, counted from the first judged
    size_t reversals = 0;          // decisions after the crossing that oppose the first ones
    double settled_error = 0.0;    // largest error after the crossing, in decision steps, signed
    GainFit fit;
    double gain_ratio = 0.0;       // fitted gain over kvco
    double drift_steps = 0.0;      // fitted drift in decision steps a period
    bool count_ok = false;
    bool correction_ok = false;
    bool tuning_ok = false;        // the LC follows VCTRL at the table's gain and holds near the flip
    std::vector<std::string> reasons;
};

CorrectionReport check_correction(const std::vector<Period>& periods, double lock_period,
                                  const CorrectionRules& rules);

// Start level of a slow node for a run that starts from the operating point.
// A node that leaves its operating point when the ramps start and then
// settles as one pole is started where the free decay of the offset cancels
// the run's own settling, as measured on an earlier run of the same blocks.
struct PresetRules {
    size_t early = 2;              // first of the early whole periods
    size_t later = 6;              // first of the later whole periods
    size_t span = 2;               // periods in each of those windows
    size_t end = 4;                // last whole periods, the running level
};

struct PresetReport {
    double start = 0.0;            // operating point, first sample
    double level = 0.0;            // running level at the end
    double early = 0.0;            // offsets from the running level
    double later = 0.0;
    double tau = 0.0;              // settling time constant
    double preset = 0.0;           // start level for the next run
};

PresetReport divider_preset(const std::vector<double>& t, const std::vector<double>& ckr,
                            const std::vector<double>& node, double level, const PresetRules& rules);

}  // namespace hammock
