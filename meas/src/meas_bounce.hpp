// ----------------------------------------------------------------------------
// meas_bounce.hpp : flip shift from a CKR-synchronous supply pulse
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "wave.hpp"

namespace hammock {

// RACT - VTH at the latch edge (xs.clb falling) after CKR rise number judge
struct HeldPoint {
    double period;  // CKR rise judge - 1 to rise judge, s
    double edge;    // CKR rise judge, s
    double latch;   // latch edge, s
    double held;    // RACT - VTH there, V
};

HeldPoint held_at_latch(const Table& run, double vdd, int judge);

// One pulsed run against the unpulsed run at the same period
struct BouncePoint {
    double phase;        // pulse start after the CKR rise, s, within one period
    double applied;      // source pulse, V
    double ramp_pin;     // pulse seen on the ramp's VDD, V
    double sampler_pin;  // pulse seen on the sampler's VDD, V
    double held_shift;   // held difference less the unpulsed one, V
    double flip_shift;   // flip period shift, s
    double pct_per_mv;   // flip_shift over the period, %, per mV on the ramp's VDD
};

struct BounceReport {
    double period;        // s
    double held_slope;    // d(held)/d(period), V/s
    std::vector<BouncePoint> points;
    size_t worst;         // index of the largest |pct_per_mv|
    double least_pin;     // smallest pulse seen on either VDD pin, V
};

// base and longer carry no pulse, longer at a longer period; every pulsed run
// is at base's period. Columns: v(ckr) bounce v(vddr) v(vdds) v(ract) v(vth) v(xs.clb).
BounceReport bounce_report(const Table& base, const Table& longer, const std::vector<Table>& pulsed,
                           double vdd, int judge);

}  // namespace hammock
