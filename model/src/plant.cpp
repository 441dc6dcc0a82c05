// ----------------------------------------------------------------------------
// plant.cpp : ramp, sampler, pump, filter and oscillator equations
// ----------------------------------------------------------------------------
#include "plant.hpp"

#include <algorithm>
#include <cmath>

namespace hammock::model {

namespace {

// Points of one band, which the reader leaves sorted by band and VCTRL
struct BandPoints {
    const OscPoint* first;
    size_t count;
};

BandPoints band_points(const Params& params, int band) {
    if (band < 0 || band >= kBands) throw ParamsError("band " + std::to_string(band) + " out of 0..31");
    auto by_band = [](const OscPoint& point, int value) { return point.band < value; };
    auto begin = std::lower_bound(params.osc.begin(), params.osc.end(), band, by_band);
    auto end = std::lower_bound(begin, params.osc.end(), band + 1, by_band);
    if (end == begin) throw MissingBand(band);
    return {&*begin, static_cast<size_t>(end - begin)};
}

// Segment of the band's table that holds vctrl, the end segments extended
size_t segment(const BandPoints& points, double vctrl) {
    size_t i = 0;
    while (i + 2 < points.count && vctrl > points.first[i + 1].vctrl) ++i;
    return i;
}

}  // namespace

// ----------------------------------------------------------------------------
// Ramp reference
// ----------------------------------------------------------------------------
// T(code) = P0 r^code, or the measured flip at that code
double ramp_law_s(const Params& params, int code) {
    auto measured = params.ramp_code_ns.find(code);
    if (measured != params.ramp_code_ns.end()) return measured->second * 1e-9;
    return params.ramp_p0_ns * std::pow(params.ramp_ratio, code) * 1e-9;
}

// T_A = T + ab / 2, T_B = T - ab / 2
double flip_period_s(const Params& params, int code, Ramp ramp) {
    double half = 0.5 * params.ab_ps * 1e-12;
    return ramp_law_s(params, code) + (ramp == Ramp::a ? half : -half);
}

// ----------------------------------------------------------------------------
// Oscillator
// ----------------------------------------------------------------------------
// f(band, v) linear between the band's table points, flat in a band of one point
double osc_frequency(const Params& params, int band, double vctrl) {
    BandPoints points = band_points(params, band);
    if (points.count == 1) return points.first->freq;
    size_t i = segment(points, vctrl);
    const OscPoint& low = points.first[i];
    const OscPoint& high = points.first[i + 1];
    double slope = (high.freq - low.freq) / (high.vctrl - low.vctrl);
    return low.freq + slope * (vctrl - low.vctrl);
}

// Kvco = df/dv of the segment that holds vctrl
double osc_kvco(const Params& params, int band, double vctrl) {
    BandPoints points = band_points(params, band);
    if (points.count == 1) return 0.0;
    size_t i = segment(points, vctrl);
    const OscPoint& low = points.first[i];
    const OscPoint& high = points.first[i + 1];
    return (high.freq - low.freq) / (high.vctrl - low.vctrl);
}

// ----------------------------------------------------------------------------
// Pump and filter
// ----------------------------------------------------------------------------
// dV = +q_up / C or -q_dn / C
double pump_step_v(const Params& params, bool up, bool hi) {
    double charge_fc = up ? (hi ? params.q_up_hi_fc : params.q_up_fc) : -(hi ? params.q_dn_hi_fc : params.q_dn_fc);
    return charge_fc * 1e-15 / (params.c_total_pf * 1e-12);
}

// ----------------------------------------------------------------------------
// Plant
// ----------------------------------------------------------------------------
Plant::Plant(const Params& params, std::uint64_t seed, Faults faults)
    : params_(params), faults_(faults), random_(seed), vctrl_(params.vctrl_min_v) {}

void Plant::anchor(int band, double vctrl, double freq) {
    offset_hz_ = 0.0;
    offset_hz_ = freq - frequency(band, vctrl);
}

void Plant::set_vctrl(double vctrl) {
    vctrl_ = std::clamp(vctrl, params_.vctrl_min_v, params_.vctrl_max_v);
}

double Plant::frequency(int band) const { return frequency(band, vctrl_); }

double Plant::frequency(int band, double vctrl) const {
    return faults_.osc_scale * osc_frequency(params_, band, vctrl) + offset_hz_;
}

// Box-Muller on the raw generator, so a seed gives the same run with any library
double Plant::gaussian() {
    constexpr double scale = 1.0 / 9007199254740992.0;
    double u1 = (static_cast<double>(random_() >> 11) + 1.0) * scale;
    double u2 = static_cast<double>(random_() >> 11) * scale;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

// UP when T_ref + sigma n > T_flip, n ~ N(0, 1), so P(UP) = Phi((T_ref - T_flip) / sigma)
Judgement Plant::judge(const Controls& controls, double period) {
    Judgement judgement;
    judgement.ramp = next_;
    judgement.period = period;
    next_ = next_ == Ramp::a ? Ramp::b : Ramp::a;

    // A ramp that was never released has not left 0 V, so it reads DN and not alive.
    if (!released_) {
        released_ = true;
        return judgement;
    }

    judgement.flip = flip_period_s(params_, controls.trim + faults_.trim_offset, judgement.ramp);
    double noise = noise_ ? params_.window_ps * 1e-12 * gaussian() : 0.0;
    judgement.up = period + noise > judgement.flip;
    judgement.alive = true;
    if (faults_.stuck_decision >= 0) judgement.up = faults_.stuck_decision == 1;

    RampFault fault = judgement.ramp == Ramp::a ? faults_.ramp_a : faults_.ramp_b;
    if (fault != RampFault::none) {
        judgement.up = fault == RampFault::stuck_high;
        judgement.alive = false;
    }
    return judgement;
}

void Plant::pump(const Judgement& judgement, const Controls& controls) {
    if (!controls.cpen) return;
    set_vctrl(vctrl_ + pump_step_v(params_, judgement.up, controls.hi));
}

// v -> pre_v + (v - pre_v) exp(-t / tau)
void Plant::relax(const Controls& controls, double interval) {
    if (!controls.pre || interval <= 0.0) return;
    set_vctrl(params_.pre_v + (vctrl_ - params_.pre_v) * std::exp(-interval / kPresetTau));
}

}  // namespace hammock::model
