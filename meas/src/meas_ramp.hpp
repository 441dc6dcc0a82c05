// ----------------------------------------------------------------------------
// meas_ramp.hpp : ramp crossings, trim law, flip search and tempco
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "wave.hpp"

namespace hammock {

// ----------------------------------------------------------------------------
// Ramp crossing
// ----------------------------------------------------------------------------

struct Crossing {
    double time;   // release (first CKR rise) to RACT crossing VTH, s
    double slope;  // d(RACT - VTH)/dt at the crossing, V/s
};

// The ramp is released when the ramp judged at the first CKR rise is cut off from
// the string, the first fall of either steering gate after that rise. The crossing
// is searched after the mux swap, the first rise of either mux gate after the
// first CKR fall, once RACT has moved to the released ramp well below VTH.
Crossing ramp_crossing(const std::vector<double>& t, const std::vector<double>& ckr,
                       const std::vector<double>& gate_a, const std::vector<double>& gate_b,
                       const std::vector<double>& mux_a, const std::vector<double>& mux_b,
                       const std::vector<double>& ract, const std::vector<double>& vth,
                       double level);

// ----------------------------------------------------------------------------
// Trim law
// ----------------------------------------------------------------------------

struct TrimSummary {
    double worst_step_pct;  // largest |f(code+1)/f(code) - 1|
    int worst_step_code;    // lower code of that pair
    double span;            // longest / shortest crossing time
    int nominal_code;       // crossing nearest the target
    int reversals;          // adjacent pairs where the frequency rises with the code
};

TrimSummary trim_summary(const std::vector<double>& crossing, double target);

// Ratio of the longest to the shortest RC, from the slopes at the same threshold
double rc_span(const std::vector<double>& slope);

// A partial table, keyed by code: the largest step over the adjacent pairs present
struct StepSummary {
    double worst_step_pct;
    int worst_step_code;
    int pairs;
};

StepSummary adjacent_steps(const std::map<int, double>& crossing);

// Code whose crossing, less the offset, lands nearest the target. Codes not
// measured are interpolated geometrically from their measured neighbours.
int pick_code(const std::map<int, double>& crossing, double target, double offset,
              double& predicted);

// The trim code in a file name such as ramp_code_57.txt
int code_from_name(const std::string& path);

// ----------------------------------------------------------------------------
// Flip search
// ----------------------------------------------------------------------------

struct Trial {
    double period;
    int up;  // 1 when the ramp had crossed VTH at the judging edge
};

struct Flip {
    double below;  // longest period judged DN
    double above;  // shortest period judged UP
    double estimate() const { return 0.5 * (below + above); }
    double width() const { return above - below; }
};

// Decisions must be monotonic in the period; a DN above an UP is an error.
Flip flip_from_trials(const std::vector<Trial>& trials);

// ----------------------------------------------------------------------------
// Flips from held differences
// ----------------------------------------------------------------------------

// One run of three judged edges: RACT - VTH held at each, and PH at each edge,
// high when ramp A is judged
struct HeldRun {
    double period;
    double lead[3];
    double ph[3];
};

struct HeldFlips {
    double flip_a;  // period where A's held difference crosses zero
    double flip_b;
    double slope;   // mean d(lead)/d(period), V/s
};

// The ramp judged at the first and third edges counts the mean of the two, so
// a drift that is linear over the three edges cancels. Each flip is where the
// chord between the two runs crosses zero. Throws unless the edges alternate
// between the ramps, the runs differ in period and both slopes are positive
// and within a factor of two of each other.
HeldFlips held_flips(const HeldRun& first, const HeldRun& second, double half);

// ----------------------------------------------------------------------------
// Decision curve
// ----------------------------------------------------------------------------

struct CurvePoint {
    double period;
    double up_fraction;
};

struct CurveSummary {
    double half;    // period where the UP fraction crosses 0.5
    double window;  // 10 to 90% width; 0 when the curve is a single step
    bool shelf;     // the curve rests between 10 and 90% over more than one step
};

CurveSummary decision_curve(std::vector<CurvePoint> points);

// ----------------------------------------------------------------------------
// Frequency error over temperature and supply
// ----------------------------------------------------------------------------

struct TempcoPoint {
    double temp;
    double vdd;
    double period;  // flip period
};

struct TempcoReport {
    std::vector<double> error_pct;  // f / f(target) - 1 for each point
    double max_pct;                 // largest error plus half the trim step
    double min_pct;                 // smallest error minus half the trim step
    double centre_offset_pct;       // offset at the reference that centres the errors
};

// The reference point is the trimmed one, which must be listed; every error
// counts its own offset from the target period, the reference's included.
TempcoReport tempco_report(const std::vector<TempcoPoint>& points, double ref_temp,
                           double ref_vdd, double half_step_pct, double target);

// ----------------------------------------------------------------------------
// Trim reach
// ----------------------------------------------------------------------------

// Codes left between the trim code and the nearer end of 0..127
int spare_codes(int code);

}  // namespace hammock
