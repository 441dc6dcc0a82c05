// ----------------------------------------------------------------------------
// meas_model.hpp : block figures for the loop model's parameters
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <vector>

#include "meas_pump.hpp"

namespace hammock {

// Geometric trim law, period = p0 ratio^code, fitted by least squares in ln(period)
struct TrimLaw {
    double p0 = 0.0;
    double ratio = 0.0;
    double worst_residual = 0.0;  // largest |fit - measured| over the codes, s
};

// Needs two codes or more, every period positive
TrimLaw trim_law(const std::map<int, double>& period);

// Mean charge of one UP and of one DN decision, both positive
struct DecisionCharge {
    double up = 0.0;
    double dn = 0.0;
    double up_width = 0.0;
    double dn_width = 0.0;
    double spike = 0.0;  // largest spike of any decision
    int ups = 0;
    int dns = 0;
};

// With warmup, the first UP and the first DN decision are left out, as in the
// ripple figures. Fails when either kind is missing or has the wrong sign.
DecisionCharge decision_charge(const std::vector<Decision>& decisions, bool warmup);

// Decision window in time: input-referred noise over the ramp's slope
double window_time(double noise_rms, double slope);

}  // namespace hammock
