// ----------------------------------------------------------------------------
// logic_bench.cpp : self-checking bench of hammock_ctrl around the model
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

#include "figures.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "response.hpp"

using namespace hammock::model;

namespace {

// ----------------------------------------------------------------------------
// Bench settings
// ----------------------------------------------------------------------------
constexpr double kLockLimitUs   = 20.0;
constexpr long   kStallLimit    = 16;
constexpr double kSlowSck       = 1e-6;
constexpr double kFastSck       = 4e-9;
constexpr long   kFailEdges     = 8000;
constexpr int    kUnreachableTrim = 0;
constexpr int    kFramePhases   = 32;

constexpr int kCtrl   = 0;
constexpr int kTrim   = 1;
constexpr int kDiv    = 2;
constexpr int kStatus = 3;

std::string cases_folder() { return HAMMOCK_CASES; }

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
struct Bench {
    int failures = 0;
    std::vector<std::string> misses;
    std::string current;
    std::string detail;

    void check(bool good, const std::string& what) {
        if (good) return;
        ++failures;
        std::string text = detail.empty() ? what : detail + ": " + what;
        misses.push_back(current + ": " + text);
        std::printf("  FAIL %s\n", text.c_str());
    }
};

Bench bench;

// Band and PRE may move only while outdiv holds the output low
struct GateWatch {
    long edges = 0;
    long violations = 0;
    long first = -1;
    double requested = -1.0;
    std::vector<double> answers;

    void operator()(const Edge& edge, double gated_time) {
        ++edges;
        bool moved = edge.after.band != edge.before.band || edge.after.pre != edge.before.pre;
        bool closed = edge.gated && !edge.before.gate && !edge.after.gate;
        if (moved && !closed) {
            ++violations;
            if (first < 0) first = edge.index;
        }

        // Time from the dropped request to GATED
        if (requested >= 0.0 && edge.gated) {
            answers.push_back(gated_time - requested);
            requested = -1.0;
        }
        if (edge.before.gate && !edge.after.gate) requested = edge.time;
    }

    void report() const {
        bench.check(violations == 0, "band or PRE changed while the gate was open, first at edge " +
                                         std::to_string(first) + " (" + std::to_string(violations) + " edges)");
        bench.check(edges > 0, "no CKR edge was watched");
    }
};

// Runs edges with the gate watch and a caller's own check at each edge
void run(Loop& loop, GateWatch& watch, long edges, const std::function<bool(const Edge&)>& until = nullptr) {
    bool done = false;
    loop.on_edge = [&](const Edge& edge) {
        watch(edge, loop.gated_time());
        if (until && until(edge)) done = true;
    };
    for (long k = 0; k < edges && !done; ++k)
        if (!loop.run_edges(1)) break;
    loop.on_edge = nullptr;
}

void serial(Loop& loop, double sck) {
    while (loop.serial_busy()) loop.run_until(loop.time() + sck);
}

Params load(const std::string& name) { return Params::load(cases_folder() + "/" + name); }

// Runs a case at every whole-cycle phase of outdiv's frame to CKR, and prints
// the span of GATED's answers to a dropped gate request
void over_phases(const std::function<void(double, GateWatch&)>& body) {
    std::vector<double> answers;
    for (int k = 0; k < kFramePhases; ++k) {
        double phase = k + 0.5;
        char name[32];
        std::snprintf(name, sizeof name, "phase %.1f", phase);
        bench.detail = name;
        GateWatch watch;
        body(phase, watch);
        watch.report();
        bench.check(!watch.answers.empty(), "GATED never answered a dropped request");
        answers.insert(answers.end(), watch.answers.begin(), watch.answers.end());
    }
    bench.detail.clear();
    if (answers.empty()) return;
    auto [low, high] = std::minmax_element(answers.begin(), answers.end());
    std::printf("  %d phases: GATED %.2f to %.2f ns after the request\n", kFramePhases, *low * 1e9, *high * 1e9);
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
void cold_start_to_lock() {
    Params params = load("model_nominal.txt");
    int trim = nominal_trim(params);
    for (std::uint64_t seed : {1, 2}) {
        Loop loop(params, seed, trim);
        Outputs reset = loop.outputs();
        bench.check(!reset.cpen && !reset.hi && reset.pre && reset.band == 16 && !reset.gate && !reset.lock &&
                        !reset.stall && !reset.cal_fail && reset.trim == trim && reset.ratio == 0,
                    "outputs in reset differ from SETTLE's");

        GateWatch watch;
        double lock_us = -1.0;
        loop.set_enable(true, true);
        run(loop, watch, kLockEdges, [&](const Edge& edge) {
            if (edge.after.lock) lock_us = edge.time * 1e6;
            return edge.after.lock;
        });
        bench.check(lock_us > 0.0 && lock_us <= kLockLimitUs,
                    "seed " + std::to_string(seed) + ": lock at " + std::to_string(lock_us) + " us");
        run(loop, watch, 400);
        Outputs locked = loop.outputs();
        bench.check(locked.lock && locked.gate && locked.cpen && !locked.hi && !locked.pre,
                    "lock, gate, pump or HI wrong in TRACK");
        double target = kDivide / ramp_law_s(params, trim);
        double error = loop.plant().frequency(locked.band) / target - 1.0;
        bench.check(error > -0.003 && error < 0.003, "frequency " + std::to_string(100 * error) + "% off in lock");
        watch.report();
        std::printf("  seed %llu: lock at %.2f us in band %d\n", static_cast<unsigned long long>(seed), lock_us,
                    locked.band);
    }
}

void stalled_ramp(Ramp ramp, RampFault fault) {
    Params params = load("model_nominal.txt");
    for (Ramp first : {Ramp::a, Ramp::b}) {
        long periods = -1;
        try {
            periods = stall_periods(params, {ramp, fault, first});
        } catch (const std::exception& error) {
            bench.check(false, error.what());
            continue;
        }
        bench.check(periods <= kStallLimit, "stall and cpen low after " + std::to_string(periods) +
                                                " periods, first slot " + (first == Ramp::a ? "A" : "B"));
        std::printf("  first slot %s: %ld periods\n", first == Ramp::a ? "A" : "B", periods);
    }
}

void stalled_ramp_then_held() {
    Params params = load("model_nominal.txt");
    Loop loop(params, 1, nominal_trim(params));
    GateWatch watch;
    loop.set_enable(true, true);
    run(loop, watch, kLockEdges, [](const Edge& edge) { return edge.after.lock; });
    Faults faults;
    faults.ramp_b = RampFault::stuck_high;
    loop.set_faults(faults);
    run(loop, watch, 32);
    Outputs held = loop.outputs();
    double vctrl = loop.plant().vctrl();
    run(loop, watch, 500);
    Outputs later = loop.outputs();
    bench.check(held.stall && later.stall && !later.cpen && !later.lock, "HOLD not kept");
    bench.check(later.band == held.band && !later.pre, "band or PRE moved in HOLD");
    bench.check(loop.plant().vctrl() == vctrl, "VCTRL moved in HOLD");
    watch.report();
}

void unreachable_band() {
    Params params = load("model_band_unreachable.txt");
    Loop loop(params, 1, nominal_trim(params));
    GateWatch watch;
    bool locked = false, opened = false;
    loop.set_enable(true, true);
    run(loop, watch, kFailEdges, [&](const Edge& edge) {
        locked = locked || edge.after.lock;
        opened = opened || edge.after.gate;
        return edge.after.cal_fail;
    });
    run(loop, watch, 200);
    Outputs failed = loop.outputs();
    bench.check(failed.cal_fail, "cal_fail never rose");
    bench.check(!failed.gate && failed.gate == 0 && !opened, "gate opened");
    bench.check(!locked, "lock flag rose");
    bench.check(!failed.cpen, "pump left on in FAIL");
    std::printf("  cal_fail at %.2f us in band %d\n", loop.time() * 1e6, failed.band);
    watch.report();
}

void trim_write_in_fail() {
    Params params = load("model_nominal.txt");
    int good = nominal_trim(params);
    Loop loop(params, 1, kUnreachableTrim);
    loop.set_sck_period(kSlowSck);
    GateWatch watch;
    loop.set_enable(true, true);
    run(loop, watch, kFailEdges, [](const Edge& edge) { return edge.after.cal_fail; });
    bench.check(loop.outputs().cal_fail, "fuse code " + std::to_string(kUnreachableTrim) + " did not fail");

    // The slow frame itself takes 17 us, so the lock time runs from the clear
    loop.write_register(kTrim, good);
    double cleared = -1.0, lock_us = -1.0;
    run(loop, watch, 2 * kLockEdges, [&](const Edge& edge) {
        if (cleared < 0.0 && !edge.after.cal_fail) cleared = edge.time;
        if (edge.after.lock) lock_us = (edge.time - cleared) * 1e6;
        return edge.after.lock;
    });
    bench.check(cleared > 0.0, "cal_fail not cleared by the TRIM write");
    bench.check(lock_us > 0.0 && lock_us <= kLockLimitUs, "no lock within 20 us of the clear");
    bench.check(loop.outputs().trim == good, "TRIM not kept");
    loop.read_register(kTrim);
    serial(loop, kSlowSck);
    bench.check(loop.reads().size() == 1 && loop.reads()[0] == good, "TRIM reads back wrong");
    std::printf("  lock %.2f us after cal_fail cleared\n", lock_us);
    watch.report();
}

// A reference step of 20 codes (9%) throws the loop out of its window
void loss_of_lock(double phase, GateWatch& watch) {
    Params params = load("model_nominal.txt");
    int trim = nominal_trim(params);
    Loop loop(params, 1, trim);
    loop.set_sck_period(kFastSck);
    loop.set_frame_phase(phase);
    loop.set_enable(true, true);
    run(loop, watch, kLockEdges, [](const Edge& edge) { return edge.after.lock; });
    run(loop, watch, 200);
    int band = loop.outputs().band;

    loop.write_register(kTrim, trim + 20);
    bool dropped = false, closed = false, relocked = false;
    run(loop, watch, 2 * kLockEdges, [&](const Edge& edge) {
        dropped = dropped || !edge.after.lock;
        closed = closed || (dropped && edge.gated);
        relocked = closed && edge.after.lock;
        return relocked;
    });
    bench.check(dropped, "lock never dropped");
    bench.check(closed, "gate never closed");
    bench.check(relocked, "no lock again");
    bench.check(loop.outputs().band != band, "band unchanged after a 9% step");
}

void band_write_in_track(double phase, GateWatch& watch) {
    Params params = load("model_nominal.txt");
    Loop loop(params, 1, nominal_trim(params));
    loop.set_sck_period(kFastSck);
    loop.set_frame_phase(phase);
    loop.set_enable(true, true);
    run(loop, watch, kLockEdges, [](const Edge& edge) { return edge.after.lock; });
    run(loop, watch, 200);
    int forced = loop.outputs().band + 1;

    loop.write_register(kCtrl, forced << 1 | 1);
    bool dropped = false, relocked = false;
    run(loop, watch, kLockEdges, [&](const Edge& edge) {
        dropped = dropped || !edge.after.lock;
        relocked = dropped && edge.after.lock;
        return relocked;
    });
    bench.check(dropped && relocked, "band write did not pass through a relock");
    bench.check(loop.outputs().band == forced, "forced band " + std::to_string(forced) + " not in force");
}

// A TRIM write before FAIL restarts the search on the new reference. The fuse
// code cannot be reached, so the search in force at the write is a wrong one.
void trim_write_in_search(double write_us, bool acquiring) {
    Params params = load("model_nominal.txt");
    int good = nominal_trim(params);
    Loop loop(params, 1, kUnreachableTrim);
    loop.set_sck_period(kFastSck);
    GateWatch watch;
    loop.set_enable(true, true);
    run(loop, watch, kLockEdges, [&](const Edge& edge) { return edge.time >= write_us * 1e-6; });
    Outputs before = loop.outputs();
    bool searching = !before.cpen && before.pre && !before.lock && !before.cal_fail;
    bool acquire = before.cpen && before.hi && !before.lock;
    bench.check(acquiring ? acquire : searching,
                std::string("write not in ") + (acquiring ? "ACQUIRE" : "SETTLE or SEARCH"));

    double written = loop.time();
    loop.write_register(kTrim, good);
    double lock_us = -1.0;
    bool failed = false;
    run(loop, watch, kLockEdges, [&](const Edge& edge) {
        failed = failed || edge.after.cal_fail;
        if (edge.after.lock) lock_us = (edge.time - written) * 1e6;
        return edge.after.lock || failed;
    });
    bench.check(!failed, "cal_fail after the write, at " + std::to_string(loop.time() * 1e6) + " us in band " +
                             std::to_string(loop.outputs().band));
    bench.check(lock_us > 0.0 && lock_us <= kLockLimitUs,
                "lock " + std::to_string(lock_us) + " us after the write at " + std::to_string(written * 1e6) + " us");
    if (lock_us > 0.0) {
        run(loop, watch, 400);
        Outputs locked = loop.outputs();
        double target = kDivide / ramp_law_s(params, good);
        double error = loop.plant().frequency(locked.band) / target - 1.0;
        bench.check(locked.lock && locked.trim == good && error > -0.003 && error < 0.003,
                    "frequency " + std::to_string(100 * error) + "% off in lock, TRIM " + std::to_string(locked.trim));
        std::printf("  TRIM %d written at %.2f us, lock %.2f us later in band %d\n", good, written * 1e6, lock_us,
                    locked.band);
    }
    watch.report();
}

void registers(double sck) {
    Params params = load("model_nominal.txt");
    int trim = nominal_trim(params);
    Loop loop(params, 1, trim, 1);
    loop.set_sck_period(sck);
    GateWatch watch;

    // Values from the pins, read while the loop starts
    loop.set_enable(true, true);
    loop.read_register(kTrim);
    loop.read_register(kDiv);
    loop.read_register(kCtrl);
    serial(loop, sck);
    bench.check(loop.reads().size() == 3, "reads missing after reset");
    if (loop.reads().size() == 3)
        bench.check(loop.reads()[0] == trim && loop.reads()[1] == 1 && loop.reads()[2] == 0,
                    "reset values read wrong");

    // Writes in lock, read back from both domains
    run(loop, watch, kLockEdges, [](const Edge& edge) { return edge.after.lock; });
    loop.write_register(kDiv, 2);
    loop.write_register(kTrim, trim + 1);
    loop.read_register(kDiv);
    loop.read_register(kTrim);
    loop.read_register(kStatus);
    loop.read_register(5);
    serial(loop, sck);
    run(loop, watch, 8);
    Outputs now = loop.outputs();
    bench.check(now.ratio == 2 && now.trim == trim + 1, "writes did not reach the CKR domain");
    bench.check(loop.reads().size() == 7, "reads missing in lock");
    if (loop.reads().size() == 7) {
        bench.check(loop.reads()[3] == 2 && loop.reads()[4] == trim + 1, "written values read wrong");
        int status = loop.reads()[5];
        bench.check((status & 1) == 1 && (status >> 1 & 3) == 0 && (status >> 3) == now.band,
                    "STATUS read " + std::to_string(status));
        bench.check(loop.reads()[6] == 0, "unused address read nonzero");
    }
    watch.report();
}

}  // namespace

// ----------------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------------
int main() {
    struct Case {
        std::string name;
        std::function<void()> body;
    };
    const std::vector<Case> all = {
        {"cold_start_to_lock", cold_start_to_lock},
        {"ramp_a_stuck_low", [] { stalled_ramp(Ramp::a, RampFault::stuck_low); }},
        {"ramp_a_stuck_high", [] { stalled_ramp(Ramp::a, RampFault::stuck_high); }},
        {"ramp_b_stuck_low", [] { stalled_ramp(Ramp::b, RampFault::stuck_low); }},
        {"ramp_b_stuck_high", [] { stalled_ramp(Ramp::b, RampFault::stuck_high); }},
        {"stall_held", stalled_ramp_then_held},
        {"unreachable_band", unreachable_band},
        {"trim_write_in_fail", trim_write_in_fail},
        {"trim_write_at_2us", [] { trim_write_in_search(2.0, false); }},
        {"trim_write_at_30us", [] { trim_write_in_search(30.0, true); }},
        {"loss_of_lock", [] { over_phases(loss_of_lock); }},
        {"band_write_in_track", [] { over_phases(band_write_in_track); }},
        {"registers_slow_sck", [] { registers(kSlowSck); }},
        {"registers_fast_sck", [] { registers(kFastSck); }},
    };

    for (const auto& entry : all) {
        bench.current = entry.name;
        int before = bench.failures;
        std::printf("case %s\n", entry.name.c_str());
        try {
            entry.body();
        } catch (const std::exception& error) {
            bench.check(false, std::string("error: ") + error.what());
        }
        std::printf("%s %s\n", bench.failures == before ? "PASS" : "MISS", entry.name.c_str());
    }

    if (!bench.misses.empty()) {
        std::printf("misses:\n");
        for (const auto& miss : bench.misses) std::printf("  %s\n", miss.c_str());
    }
    std::printf("failures = %d\n", bench.failures);
    return 0;
}
