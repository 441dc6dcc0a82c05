// ----------------------------------------------------------------------------
// plant.hpp : ramp, sampler, pump, filter and oscillator equations
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>

#include "params.hpp"

namespace hammock::model {

// ----------------------------------------------------------------------------
// Constants
// ----------------------------------------------------------------------------
constexpr int    kDivide     = 32;        // LC cycles a reference period
constexpr double kPresetTau  = 120e-9;    // PRE switch of about 2.7 kOhm on 44 pF

enum class Ramp { a = 0, b = 1 };
enum class RampFault { none, stuck_low, stuck_high };

struct Faults {
    RampFault ramp_a = RampFault::none;
    RampFault ramp_b = RampFault::none;
    int stuck_decision = -1;      // latch output stuck at DN (0) or UP (1), ramps alive
    double osc_scale = 1.0;       // every band's frequency, for an unreachable band
    int trim_offset = 0;          // codes added ahead of the ramp law, for an unreachable trim
};

// Outputs of the logic that act on the plant
struct Controls {
    int band = 16;
    int trim = 0;
    bool cpen = false;
    bool hi = false;
    bool pre = true;
};

// One edge's decision on the ramp released at the edge before
struct Judgement {
    bool up = false;
    bool alive = false;
    Ramp ramp = Ramp::a;
    double period = 0.0;          // judged reference period, s
    double flip = 0.0;            // judged ramp's flip period, s
};

double ramp_law_s(const Params& params, int code);
double flip_period_s(const Params& params, int code, Ramp ramp);
double osc_frequency(const Params& params, int band, double vctrl);
double osc_kvco(const Params& params, int band, double vctrl);
double pump_step_v(const Params& params, bool up, bool hi);

class Plant {
public:
    Plant(const Params& params, std::uint64_t seed, Faults faults = {});

    // Makes f(band, vctrl) equal freq by an offset kept for the rest of the run
    void anchor(int band, double vctrl, double freq);

    void set_faults(const Faults& faults) { faults_ = faults; }
    const Faults& faults() const { return faults_; }
    void set_vctrl(double vctrl);
    double vctrl() const { return vctrl_; }

    double frequency(int band) const;
    double frequency(int band, double vctrl) const;

    // CKR rising edge at the end of a period of the given length
    Judgement judge(const Controls& controls, double period);

    // Charge of this edge's UP or DN pulse
    void pump(const Judgement& judgement, const Controls& controls);

    // PRE over an interval
    void relax(const Controls& controls, double interval);

    // Back to the ramps' reset, as after a cold start, or straight into running
    void restart_ramps() { released_ = false; }
    void release_ramps() { released_ = true; }

    // A transient run has no device noise, so its twin decides without the window
    void set_noise(bool on) { noise_ = on; }

    double gaussian();

private:
    Params params_;
    Faults faults_;
    std::mt19937_64 random_;
    double vctrl_ = 0.0;
    double offset_hz_ = 0.0;
    bool released_ = false;
    bool noise_ = true;
    Ramp next_ = Ramp::a;
};

}  // namespace hammock::model
