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
StepResponse step_response(const Params& params, const StepSetup& setup) {
    Params stepped = params;
    stepped.ramp_code_ns.clear();
    stepped.ramp_p0_ns = setup.period * 1e9;
    stepped.ramp_ratio = (setup.period + setup.step) / setup.period;

    const int tail = std::min(100, setup.length / 4);
    StepResponse response;
    response.mean_freq.assign(setup.length, 0.0);
    double before = 0.0;

    for (int run = 0; run < setup.runs; ++run) {
        Plant plant(stepped, 1 + run);
        plant.set_vctrl(setup.vctrl);
        plant.release_ramps();
        Controls controls{setup.band, 0, true, setup.hi, false};

        for (int k = 0; k < setup.settle + setup.length; ++k) {
            if (k == setup.settle) controls.trim = 1;
            double freq = plant.frequency(setup.band);
            if (k >= setup.settle)
                response.mean_freq[k - setup.settle] += freq;
            else if (k >= setup.settle - tail)
                before += freq;
            plant.pump(plant.judge(controls, kDivide / freq), controls);
        }
    }

    for (double& freq : response.mean_freq) freq /= setup.runs;
    response.before = before / (static_cast<double>(setup.runs) * tail);
    double after = 0.0;
    for (int n = setup.length - tail; n < setup.length; ++n) after += response.mean_freq[n];
    response.after = after / tail;
    return response;
}

// A response already past its 1 - 1/e point in the first period, or past its
// final value by half the step where it first crosses that point, comes from a
// pole 1 - g at or below zero. Its gain is taken as one, which puts the
// bandwidth at the Nyquist frequency, because no finer figure can be fitted.
double fitted_gain(const StepResponse& response) {
    double span = response.after - response.before;
    if (!(std::fabs(span) > 0.0) || response.mean_freq.size() < 2)
        throw ParamsError("the step moved the loop's frequency by nothing");

    const double target = 1.0 - std::exp(-1.0);
    const double ringing = 1.5;
    double previous = 0.0;
    for (size_t n = 0; n < response.mean_freq.size(); ++n) {
        double settled = (response.mean_freq[n] - response.before) / span;
        if (!std::isfinite(settled)) throw ParamsError("the step response holds a sample that is not a number");
        if (settled >= target) {
            if (n == 0 || settled > ringing) return 1.0;
            double crossing = (n - 1) + (target - previous) / (settled - previous);
            return 1.0 - std::exp(-1.0 / crossing);
        }
        previous = settled;
    }
    throw ParamsError("the step response never reached its 1 - 1/e point");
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
