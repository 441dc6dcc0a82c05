// ----------------------------------------------------------------------------
// params.hpp : block figures that feed the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace hammock::model {

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A band that the model reads and the file does not hold
struct MissingBand : ParamsError {
    explicit MissingBand(int missing)
        : ParamsError("band " + std::to_string(missing) + " has no osc points"), band(missing) {}
    int band;
};

struct OscPoint {
    int band = 0;
    double vctrl = 0.0;     // V
    double freq = 0.0;      // Hz
};

// Keys that a file must hold. A prediction of the loop bench needs the ramp,
// the tracking pump, the rails and the osc points of its own band. In either
// scope a band may be left out, and reading it throws MissingBand.
enum class Scope { figures, prediction };

struct Params {
    std::string corner;
    double vdd_v = 0.0;

    double ramp_p0_ns = 0.0;                // flip period at code 0
    double ramp_ratio = 0.0;                // geometric ratio a code
    std::map<int, double> ramp_code_ns;     // measured flips, override the law

    double ab_ps = 0.0;                     // flip of ramp A minus ramp B
    double window_ps = 0.0;                 // decision sigma

    double q_up_fc = 0.0;
    double q_dn_fc = 0.0;
    double q_up_hi_fc = 0.0;
    double q_dn_hi_fc = 0.0;
    double c_total_pf = 0.0;
    double ripple_mv = 0.0;

    double pre_v = 0.0;
    double vctrl_min_v = 0.0;
    double vctrl_max_v = 0.0;

    std::vector<OscPoint> osc;              // sorted by band, then vctrl
    double start_us = 0.0;

    static Params load(const std::string& path, Scope scope = Scope::figures);
    static Params parse(std::istream& in, const std::string& source, Scope scope = Scope::figures);
};

constexpr int kBands = 32;
constexpr int kTrimCodes = 128;

}  // namespace hammock::model
