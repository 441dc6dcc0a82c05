// ----------------------------------------------------------------------------
// response.hpp : step response, bandwidth, dither and prediction
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "params.hpp"
#include "plant.hpp"

namespace hammock::model {

constexpr double kReferencePeriod = 10e-9;
constexpr int    kOutputDivide    = 8;         // 400 MHz output

// Steepest segment of the osc table
struct KvcoPeak {
    int band = 0;
    double vctrl = 0.0;        // middle of the segment
    double kvco = 0.0;         // Hz/V
};

KvcoPeak peak_kvco(const Params& params);

// Ensemble step response of the plant alone with the pump on, the mean of the
// stepped runs minus their unstepped twins added to the frequency before
struct StepResponse {
    std::vector<double> mean_freq;     // per period, the step judged first at index 0
    double before = 0.0;
    double after = 0.0;                // lock moved by exactly the step
};

struct StepSetup {
    int band = 0;
    double vctrl = 0.0;
    double period = kReferencePeriod;   // reference before the step
    double step = 0.0;                  // change of both flips, s
    bool hi = true;
    int runs = 8000;
    int settle = 300;
    int length = 64;
};

StepResponse step_response(const Params& params, const StepSetup& setup);

// Per-cycle gain g = 1 - exp(-T / tau) from the 1 - 1/e point of the response
double fitted_gain(const StepResponse& response);

// -3 dB frequency of g / (z - (1 - g)) at the reference period
double discrete_bandwidth(double gain, double period);

// Linearised gain per cycle, dF 2 T / (f sigma sqrt(2 pi))
double linear_gain(const Params& params, int band, double vctrl, double period, bool hi);

// The same with the locked wander and the A/B offset, sqrt(sigma^2 + dT^2 / 2g)
// in place of sigma and exp(-ab^2 / 8 sigma^2) on top
double spread_gain(const Params& params, int band, double vctrl, double period, bool hi);

struct Bandwidth {
    KvcoPeak peak;
    double gain = 0.0;
    double mhz = 0.0;
};

// HI on, at the VCTRL of peak Kvco, worst of a step up and a step down
Bandwidth bandwidth(const Params& params);

// LC frequency of one reference period and of its pump pulse
struct DitherSample {
    double freq = 0.0;         // staircase VCTRL
    double spike_freq = 0.0;   // VCTRL plus the pulse's spike, CKR high phase
};

// RMS deviation of the 400 MHz output period. Each sample gives two periods
// at the spike's frequency (CKR high) and two at the staircase's (CKR low).
double period_jitter_ps(const std::vector<DitherSample>& samples);

// Mean locked frequency from a start 0.5% fast minus that from 0.5% slow, in
// percent, with the pump on and HI low at the nominal trim code
double lock_split_pct(const Params& params);

// Free-running plant from TRACK conditions, decisions without window noise
struct Predicted {
    int index = 0;
    double freq = 0.0;
    bool up = false;
};

std::vector<Predicted> predict(const Params& params, int band, int trim, double vctrl, double start_freq,
                               int periods);

// Trim code whose flip lies nearest the reference period
int nominal_trim(const Params& params);

}  // namespace hammock::model
