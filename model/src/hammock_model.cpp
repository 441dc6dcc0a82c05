// ----------------------------------------------------------------------------
// hammock_model.cpp : command line of the loop model
// ----------------------------------------------------------------------------
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "figures.hpp"
#include "params.hpp"
#include "response.hpp"

using namespace hammock::model;

namespace {

const char* kUsage =
    "usage: hammock_model figures PARAMS\n"
    "       hammock_model bandwidth PARAMS\n"
    "       hammock_model predict PARAMS BAND TRIM VCTRL_V START_FREQ_HZ PERIODS\n"
    "       hammock_model flip PARAMS TRIM\n";

double number(const std::string& text) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParamsError("'" + text + "' is not a number");
    return value;
}

int whole(const std::string& text) {
    double value = number(text);
    if (value != std::floor(value) || std::fabs(value) > 1e9) throw ParamsError("'" + text + "' is not a whole number");
    return static_cast<int>(value);
}

void figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// ----------------------------------------------------------------------------
// Figures of the model bench
// ----------------------------------------------------------------------------
// The spread figure is the linearised loop's, printed beside the fitted one
int bandwidth_figures(const Params& params) {
    Bandwidth loop = bandwidth(params);
    double period = kDivide / osc_frequency(params, loop.peak.band, loop.peak.vctrl);
    double spread = spread_gain(params, loop.peak.band, loop.peak.vctrl, period, true);
    figure("bandwidth_mhz", loop.mhz);
    figure("bandwidth_gain", loop.gain);
    figure("bandwidth_band", loop.peak.band);
    figure("bandwidth_vctrl_v", loop.peak.vctrl);
    figure("kvco_peak_mhz_per_v", loop.peak.kvco * 1e-6);
    figure("bandwidth_spread_gain", spread);
    figure("bandwidth_spread_mhz", discrete_bandwidth(spread, period) * 1e-6);
    return 0;
}

int figures(const Params& params) {
    double lock = lock_time_us(params);
    figure("lock_time_us", lock);

    bandwidth_figures(params);
    figure("stall_periods", static_cast<double>(stall_periods(params)));
    figure("pj_dither_ps", pj_dither_ps(params));
    figure("lock_split_pct", lock_split_pct(params));
    return 0;
}

// ----------------------------------------------------------------------------
// Periods for the loop bench's comparison
// ----------------------------------------------------------------------------
int prediction(const Params& params, const std::vector<std::string>& args) {
    auto run = predict(params, whole(args[3]), whole(args[4]), number(args[5]), number(args[6]), whole(args[7]));
    for (const auto& period : run) std::printf("period %d %.9e %d\n", period.index, period.freq, period.up ? 1 : 0);
    return 0;
}

// Flip periods of a trim code, the mean and each ramp's own
int flip(const Params& params, const std::string& code) {
    int trim = whole(code);
    if (trim < 0 || trim >= kTrimCodes) throw ParamsError("trim out of 0..127");
    std::printf("flip_ns = %.9g\n", ramp_law_s(params, trim) * 1e9);
    std::printf("flip_a_ns = %.9g\n", flip_period_s(params, trim, Ramp::a) * 1e9);
    std::printf("flip_b_ns = %.9g\n", flip_period_s(params, trim, Ramp::b) * 1e9);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv, argv + argc);
    try {
        if (args.size() == 3 && args[1] == "figures") return figures(Params::load(args[2]));
        if (args.size() == 3 && args[1] == "bandwidth") return bandwidth_figures(Params::load(args[2]));
        if (args.size() == 8 && args[1] == "predict")
            return prediction(Params::load(args[2], Scope::prediction), args);
        if (args.size() == 4 && args[1] == "flip") return flip(Params::load(args[2], Scope::prediction), args[3]);
        std::cerr << kUsage;
        return 2;
    } catch (const MissingBand& error) {
        // The bench runs the band and starts again
        std::printf("missing_band = %d\n", error.band);
        std::cerr << "hammock_model: " << error.what() << "\n";
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "hammock_model: " << error.what() << "\n";
        return 1;
    }
}
