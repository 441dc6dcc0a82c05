// ----------------------------------------------------------------------------
// meas_pump.hpp : pump charge, filter ripple and bias start
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "wave.hpp"

namespace hammock {

// One UP or DN pulse at the pump's input and what it did to VCTRL
struct Decision {
    bool up = false;
    double start = 0.0;      // input rise at the logic threshold
    double end = 0.0;        // input fall
    double window = 0.0;     // end of the decision's window
    double before = 0.0;     // VCTRL at start - guard, the staircase before
    double after = 0.0;      // VCTRL at the window end, the staircase after
    double spike = 0.0;      // excursion beyond the new staircase, in the step's direction
    double charge = 0.0;     // integral of the pump current over the window, signed
    double width() const { return end - start; }
    double step() const { return after - before; }
    double current() const { return charge / width(); }   // signed mean over the pulse
};

// UP and DN pulses at level, in time order. A decision's window runs from
// start - guard to the next decision's start - guard (the trace end for the
// last one). Fails on overlapping UP and DN pulses, on a window shorter than
// its pulse plus guard, or when either input never pulses.
std::vector<Decision> find_decisions(const std::vector<double>& t, const std::vector<double>& up,
                                     const std::vector<double>& dn, double level, double guard);

// Fills before, after, spike and charge of every decision from VCTRL and the
// pump current into it.
void measure_decisions(std::vector<Decision>& decisions, const std::vector<double>& t,
                       const std::vector<double>& vctrl, const std::vector<double>& current,
                       double guard);

// Integral of v over [begin, end], trapezoidal with interpolated ends
double integral_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                        double end);

// Least-squares slope of v over [begin, end]; needs three samples or more
double slope_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                     double end);

// Figures of one run
struct PumpRun {
    double up_current = 0.0;   // mean of current() over UP decisions, positive
    double dn_current = 0.0;   // mean of -current() over DN decisions, positive
    double worst_spike = 0.0;  // largest spike of any decision
    double worst_swing = 0.0;  // largest spike + |step| of any decision
    double mean_step = 0.0;    // mean |step|
    double mean_charge = 0.0;  // mean |charge|
    double spread = 0.0;       // (max - min) / mean of the pulse currents, worse of UP and DN
    double mismatch() const { return (up_current - dn_current) / (0.5 * (up_current + dn_current)); }
};

// With warmup, the first UP and the first DN decision are left out: a run
// that starts from the DC operating point finds the pump's floating nodes
// further from their working levels than they ever are in the loop.
PumpRun summarize(const std::vector<Decision>& decisions, bool warmup = false);

// The value of largest magnitude, sign kept; the first of equals
double worst_magnitude(const std::vector<double>& values);

// Time from the rising edge of enable through level to the last moment that
// node lies outside final (1 +- tolerance), final being its last sample. Fails
// when enable never rises, when final is below started (the bias never
// started), or when the node settles in the last fifth of the trace.
double start_time(const std::vector<double>& t, const std::vector<double>& enable,
                  const std::vector<double>& node, double level, double tolerance, double started);

}  // namespace hammock
