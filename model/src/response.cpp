// ----------------------------------------------------------------------------
// response.cpp : step response, bandwidth, dither and prediction
// ----------------------------------------------------------------------------
#include "response.hpp"

#include <algorithm>
#include <cmath>

namespace hammock::model {

// ----------------------------------------------------------------------------
// Oscillator gain
// ----------------------------------------------------------------------------
KvcoPeak peak_kvco(const Params& params) {
    KvcoPeak peak;
    for (size_t i = 0; i + 1 < params.osc.size(); ++i) {
        const OscPoint& low = params.osc[i];
        const OscPoint& high = params.osc[i + 1];
        if (low.band != high.band) continue;
        double kvco = (high.freq - low.freq) / (high.vctrl - low.vctrl);
        if (kvco > peak.kvco) peak = {low.band, 0.5 * (low.vctrl + high.vctrl), kvco};
    }
    if (!(peak.kvco > 0.0)) throw ParamsError("the osc table rises with VCTRL in no band");
    return peak;
}

// ----------------------------------------------------------------------------
// Step response
// ----------------------------------------------------------------------------
// The reference is a ramp law of ratio (T + step) / T, so the step is a move
// from code 0 to code 1 and goes through the plant's own flip equation.
//
// Ramps A and B answer in alternate periods, and with ab of the order of the
// window the locked loop zigzags in step with them. Half of the runs therefore
// take the step before an A period and half before a B period, and each run
// is copied at the step into a twin that keeps the old reference and shares
// its random draws. The response is the mean difference of the pair, so the
// zigzag and the dither that both carry cancel, and what is left is the loop's
// answer to the step alone.
StepResponse step_response(const Params& params, const StepSetup& setup) {
    if (setup.runs < 2 || setup.settle < 1 || setup.length < 2)
        throw ParamsError("a step response needs two runs, a settling period and two periods after the step");
    Params stepped = params;
    stepped.ramp_code_ns.clear();
    stepped.ramp_p0_ns = setup.period * 1e9;
    stepped.ramp_ratio = (setup.period + setup.step) / setup.period;

    const int tail = std::min(100, setup.settle);
    StepResponse response;
    response.mean_freq.assign(setup.length, 0.0);
    double before = 0.0;

    for (int run = 0; run < setup.runs; ++run) {
        Plant plant(stepped, 1 + run);
        plant.set_vctrl(setup.vctrl);
        plant.release_ramps();
        Controls held_controls{setup.band, 0, true, setup.hi, false};

        // Settling, odd runs one period longer
        const int settle = setup.settle + run % 2;
        for (int k = 0; k < settle; ++k) {
            double freq = plant.frequency(setup.band);
            if (k >= settle - tail) before += freq;
            plant.pump(plant.judge(held_controls, kDivide / freq), held_controls);
        }

        // Stepped run against its twin
        Plant held = plant;
        Controls controls = held_controls;
        controls.trim = 1;
        for (int n = 0; n < setup.length; ++n) {
            double freq = plant.frequency(setup.band);
            double held_freq = held.frequency(setup.band);
            response.mean_freq[n] += freq - held_freq;
            plant.pump(plant.judge(controls, kDivide / freq), controls);
            held.pump(held.judge(held_controls, kDivide / held_freq), held_controls);
        }
    }

    // Both flips move by the step, so the lock period does too
    response.before = before / (static_cast<double>(setup.runs) * tail);
    for (double& freq : response.mean_freq) freq = response.before + freq / setup.runs;
    response.after = kDivide / (kDivide / response.before + setup.step);
    return response;
}

// The 1 - 1/e crossing is interpolated on log(1 - y), which is exact for a
// first-order response and moves smoothly with the samples. A response that
// reaches its final value in the period in which it crosses that point has a
// pole 1 - g at or below zero. Its gain is taken as one, which puts the
// bandwidth at the Nyquist frequency, because no finer figure can be fitted.
// A response that crosses in its first period is read from that period alone,
// because such a loop's wander can be far wider than the step, and its gain
// of at least 0.63 is far outside the row anyway.
double fitted_gain(const StepResponse& response) {
    double span = response.after - response.before;
    if (response.mean_freq.size() < 4) throw ParamsError("the step response is shorter than four periods");
    if (!(std::fabs(span) > 0.0)) throw ParamsError("the step moved the loop's frequency by nothing");

    std::vector<double> settled;
    for (double freq : response.mean_freq) {
        settled.push_back((freq - response.before) / span);
        if (!std::isfinite(settled.back())) throw ParamsError("the step response holds a sample that is not a number");
    }

    const double target = 1.0 - std::exp(-1.0);
    size_t n = 0;
    while (n < settled.size() && settled[n] < target) ++n;
    if (n == settled.size()) throw ParamsError("the step response never reached its 1 - 1/e point");
    if (n == 0 || settled[n] >= 1.0) return 1.0;

    // Settling over the last quarter
    const double settle_band = 0.25;
    for (size_t k = settled.size() - settled.size() / 4; n > 1 && k < settled.size(); ++k)
        if (std::fabs(settled[k] - 1.0) > settle_band)
            throw ParamsError("the step response did not settle to within a quarter of the step");

    double last = std::log(1.0 - settled[n - 1]);
    double crossing = (n - 1) + (1.0 + last) / (last - std::log(1.0 - settled[n]));
    return 1.0 - std::exp(-1.0 / crossing);
}

// |g / (e^jwT - (1 - g))|^2 = 1/2
double discrete_bandwidth(double gain, double period) {
    if (!(gain > 0.0)) throw ParamsError("loop gain must be positive");
    double nyquist = 0.5 / period;
    if (gain >= 1.0) return nyquist;
    double cosine = (1.0 + (1.0 - gain) * (1.0 - gain) - 2.0 * gain * gain) / (2.0 * (1.0 - gain));
    if (cosine <= -1.0) return nyquist;
    return std::acos(std::min(cosine, 1.0)) / (2.0 * M_PI * period);
}

double linear_gain(const Params& params, int band, double vctrl, double period, bool hi) {
    double step_v = 0.5 * (pump_step_v(params, true, hi) - pump_step_v(params, false, hi));
    double step_hz = osc_kvco(params, band, vctrl) * step_v;
    double freq = kDivide / period;
    return step_hz * 2.0 * period / (freq * params.window_ps * 1e-12 * std::sqrt(2.0 * M_PI));
}

// The locked period wanders about its flip with a sigma of about dT / sqrt(2 g)
// for a decision step dT, which widens the window the decisions see, and each
// ramp is judged ab / 2 from the mean flip, where the Gaussian is flatter.
double spread_gain(const Params& params, int band, double vctrl, double period, bool hi) {
    double linear = linear_gain(params, band, vctrl, period, hi);
    double step_v = 0.5 * (pump_step_v(params, true, hi) - pump_step_v(params, false, hi));
    double step_s = period * osc_kvco(params, band, vctrl) * step_v / (kDivide / period);
    double sigma = params.window_ps * 1e-12;
    double half_ab = 0.5 * params.ab_ps * 1e-12;

    double gain = linear;
    for (int pass = 0; pass < 50; ++pass) {
        double spread = std::sqrt(sigma * sigma + step_s * step_s / (2.0 * gain));
        gain = linear * sigma / spread * std::exp(-0.5 * half_ab * half_ab / (spread * spread));
    }
    return gain;
}

// ----------------------------------------------------------------------------
// Bandwidth
// ----------------------------------------------------------------------------
// A step of half the window keeps the mean decision within 4% of linear.
Bandwidth bandwidth(const Params& params) {
    Bandwidth result;
    result.peak = peak_kvco(params);

    StepSetup setup;
    setup.band = result.peak.band;
    setup.vctrl = result.peak.vctrl;
    setup.period = kDivide / osc_frequency(params, setup.band, setup.vctrl);
    setup.hi = true;

    for (double sign : {1.0, -1.0}) {
        setup.step = sign * 0.5 * params.window_ps * 1e-12;
        double gain = fitted_gain(step_response(params, setup));
        double mhz = discrete_bandwidth(gain, setup.period) * 1e-6;
        if (mhz > result.mhz) {
            result.mhz = mhz;
            result.gain = gain;
        }
    }
    return result;
}

// ----------------------------------------------------------------------------
// Dither
// ----------------------------------------------------------------------------
double period_jitter_ps(const std::vector<DitherSample>& samples) {
    if (samples.size() < 2) throw ParamsError("too few periods for a jitter figure");
    std::vector<double> periods;
    periods.reserve(4 * samples.size());
    for (const auto& sample : samples) {
        if (!(sample.freq > 0.0) || !(sample.spike_freq > 0.0)) throw ParamsError("a dither sample has no frequency");
        periods.push_back(kOutputDivide / sample.spike_freq);
        periods.push_back(kOutputDivide / sample.spike_freq);
        periods.push_back(kOutputDivide / sample.freq);
        periods.push_back(kOutputDivide / sample.freq);
    }

    double mean = 0.0;
    for (double period : periods) mean += period;
    mean /= periods.size();
    double sum = 0.0;
    for (double period : periods) sum += (period - mean) * (period - mean);
    return std::sqrt(sum / periods.size()) * 1e12;
}

// ----------------------------------------------------------------------------
// Lock point from either side
// ----------------------------------------------------------------------------
// A and B flips apart by ab leave a zone in which the two ramps read opposite
// ways, and a loop with matched pumps stops at the zone's near edge.
double lock_split_pct(const Params& params) {
    const int slew = 1024;
    const int average = 2048;
    int trim = nominal_trim(params);
    double lock = kDivide / ramp_law_s(params, trim);
    double mean[2] = {0.0, 0.0};

    for (int side = 0; side < 2; ++side) {
        Plant plant(params, 1);
        plant.set_vctrl(params.pre_v);
        plant.anchor(16, params.pre_v, lock * (side == 0 ? 1.005 : 0.995));
        plant.release_ramps();
        Controls controls{16, trim, true, false, false};
        for (int k = 0; k < slew + average; ++k) {
            double freq = plant.frequency(16);
            if (k >= slew) mean[side] += freq / average;
            plant.pump(plant.judge(controls, kDivide / freq), controls);
        }
    }
    return (mean[0] - mean[1]) / lock * 100.0;
}

// ----------------------------------------------------------------------------
// Prediction for the transistor run
// ----------------------------------------------------------------------------
std::vector<Predicted> predict(const Params& params, int band, int trim, double vctrl, double start_freq,
                               int periods) {
    if (band < 0 || band >= kBands) throw ParamsError("band out of 0..31");
    if (trim < 0 || trim >= kTrimCodes) throw ParamsError("trim out of 0..127");
    if (!(start_freq > 0.0)) throw ParamsError("start frequency must be positive");
    if (periods <= 0) throw ParamsError("periods must be positive");

    Plant plant(params, 1);
    plant.set_noise(false);
    plant.set_vctrl(vctrl);
    plant.anchor(band, plant.vctrl(), start_freq);
    plant.release_ramps();
    Controls controls{band, trim, true, false, false};

    std::vector<Predicted> run;
    for (int index = 0; index < periods; ++index) {
        double freq = plant.frequency(band);
        Judgement judgement = plant.judge(controls, kDivide / freq);
        run.push_back({index, freq, judgement.up});
        plant.pump(judgement, controls);
    }
    return run;
}

int nominal_trim(const Params& params) {
    int best = 0;
    for (int code = 1; code < kTrimCodes; ++code)
        if (std::fabs(ramp_law_s(params, code) - kReferencePeriod) <
            std::fabs(ramp_law_s(params, best) - kReferencePeriod))
            best = code;
    return best;
}

}  // namespace hammock::model
