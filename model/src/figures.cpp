// ----------------------------------------------------------------------------
// figures.cpp : closed-loop figures of the model bench
// ----------------------------------------------------------------------------
#include "figures.hpp"

#include <algorithm>
#include <stdexcept>
#include <vector>

#include "response.hpp"

namespace hammock::model {

// ----------------------------------------------------------------------------
// Lock time
// ----------------------------------------------------------------------------
LockRun run_to_lock(Loop& loop, long limit) {
    LockRun run;
    double start = loop.time();
    auto watch = [&](const Edge& edge) {
        if (!run.locked && edge.after.lock) {
            run.locked = true;
            run.time_us = (edge.time - start) * 1e6;
            run.edges = edge.index + 1;
        }
    };
    loop.on_edge = watch;
    loop.set_enable(true, true);
    for (long k = 0; k < limit && !run.locked; ++k)
        if (!loop.run_edges(1)) throw std::runtime_error("CKR stopped during the lock run");
    loop.on_edge = nullptr;
    if (!run.locked) run.time_us = (loop.time() - start) * 1e6;
    return run;
}

double lock_time_us(const Params& params) {
    int trim = nominal_trim(params);
    double worst = 0.0;
    for (std::uint64_t seed = 1; seed <= 4; ++seed)
        for (double vctrl : {params.vctrl_min_v, params.pre_v, params.vctrl_max_v}) {
            Loop loop(params, seed, trim);
            loop.plant().set_vctrl(vctrl);
            LockRun run = run_to_lock(loop);
            worst = std::max(worst, run.time_us);
        }
    return worst;
}

// ----------------------------------------------------------------------------
// Stall detection
// ----------------------------------------------------------------------------
// The ramp fails just after an edge, and the first slot judged after that is
// first_slot. The count runs from that edge.
long stall_periods(const Params& params, const StallCase& stall, std::uint64_t seed) {
    Loop loop(params, seed, nominal_trim(params));
    if (!run_to_lock(loop).locked) throw std::runtime_error("no lock before the stall");
    loop.run_edges(64);

    Ramp released = Ramp::a;
    loop.on_edge = [&](const Edge& edge) { released = edge.judgement.ramp == Ramp::a ? Ramp::b : Ramp::a; };
    do {
        loop.run_edges(1);
    } while (released != stall.first_slot);

    Faults faults;
    (stall.ramp == Ramp::a ? faults.ramp_a : faults.ramp_b) = stall.fault;
    loop.set_faults(faults);

    long periods = 0;
    bool flagged = false;
    loop.on_edge = [&](const Edge& edge) {
        if (!flagged) ++periods;
        if (edge.after.stall && !edge.after.cpen) flagged = true;
    };
    while (!flagged && periods < kStallEdges) loop.run_edges(1);
    loop.on_edge = nullptr;
    return periods;
}

long stall_periods(const Params& params) {
    long worst = 0;
    for (Ramp ramp : {Ramp::a, Ramp::b})
        for (RampFault fault : {RampFault::stuck_low, RampFault::stuck_high})
            for (Ramp first : {Ramp::a, Ramp::b})
                worst = std::max(worst, stall_periods(params, {ramp, fault, first}));
    return worst;
}

// ----------------------------------------------------------------------------
// Dither
// ----------------------------------------------------------------------------
// The pulse's spike is taken at its peak, ripple_mv, for the whole CKR high
// phase, which bounds the ripple's share from above.
double pj_dither_ps(const Params& params, long periods) {
    double worst = 0.0;
    for (std::uint64_t seed = 1; seed <= 4; ++seed) {
        Loop loop(params, seed, nominal_trim(params));
        if (!run_to_lock(loop).locked) throw std::runtime_error("no lock for the dither run");
        loop.run_edges(256);

        std::vector<DitherSample> samples;
        bool held = true;
        loop.on_edge = [&](const Edge& edge) {
            held = held && edge.after.lock;
            double spike = 0.0;
            if (edge.after.cpen) spike = (edge.judgement.up ? 1e-3 : -1e-3) * params.ripple_mv;
            samples.push_back({edge.freq, loop.plant().frequency(edge.after.band, edge.vctrl + spike)});
        };
        loop.run_edges(periods);
        loop.on_edge = nullptr;
        if (!held) throw std::runtime_error("lock dropped during the dither run");
        worst = std::max(worst, period_jitter_ps(samples));
    }
    return worst;
}

}  // namespace hammock::model
