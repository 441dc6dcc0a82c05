// ----------------------------------------------------------------------------
// figures.hpp : closed-loop figures of the model bench
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>

#include "loop.hpp"
#include "params.hpp"

namespace hammock::model {

// Counts that bound every closed-loop run
constexpr long kLockEdges   = 20000;     // 200 us of CKR
constexpr long kStallEdges  = 4096;
constexpr long kDitherEdges = 8192;

// Cold start with en rising at the loop's present time
struct LockRun {
    bool locked = false;
    double time_us = 0.0;
    long edges = 0;
};

LockRun run_to_lock(Loop& loop, long limit = kLockEdges);

// Worst lock time over seeds 1 to 4 and VCTRL starting at each rail and at the preset
double lock_time_us(const Params& params);

// Worst count of CKR periods from one ramp stalling to stall with cpen low,
// over each ramp stuck low and high, starting in either ramp's slot
struct StallCase {
    Ramp ramp = Ramp::a;
    RampFault fault = RampFault::stuck_low;
    Ramp first_slot = Ramp::a;
};

long stall_periods(const Params& params, const StallCase& stall, std::uint64_t seed = 1);
long stall_periods(const Params& params);

// Period jitter of the 400 MHz output from dither and ripple, worst of seeds 1 to 4
double pj_dither_ps(const Params& params, long periods = kDitherEdges);

}  // namespace hammock::model
