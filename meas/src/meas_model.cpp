// ----------------------------------------------------------------------------
// meas_model.cpp : block figures for the loop model's parameters
// ----------------------------------------------------------------------------
#include "meas_model.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <string>

#include "command.hpp"
#include "meas_osc.hpp"
#include "meas_ramp.hpp"
#include "wave.hpp"

namespace hammock {

TrimLaw trim_law(const std::map<int, double>& period) {
    if (period.size() < 2) throw MeasureError("a trim law needs two codes or more");
    double n = 0.0, sum_c = 0.0, sum_y = 0.0, sum_cc = 0.0, sum_cy = 0.0;
    for (const auto& [code, value] : period) {
        if (!(value > 0.0) || !std::isfinite(value))
            throw MeasureError("period of code " + std::to_string(code) + " is not positive");
        double y = std::log(value);
        n += 1.0;
        sum_c += code;
        sum_y += y;
        sum_cc += double(code) * code;
        sum_cy += code * y;
    }
    double spread = n * sum_cc - sum_c * sum_c;
    double slope = (n * sum_cy - sum_c * sum_y) / spread;
    double intercept = (sum_y - slope * sum_c) / n;

    TrimLaw law;
    law.p0 = std::exp(intercept);
    law.ratio = std::exp(slope);
    for (const auto& [code, value] : period)
        law.worst_residual = std::max(law.worst_residual, std::fabs(law.p0 * std::pow(law.ratio, code) - value));
    return law;
}

DecisionCharge decision_charge(const std::vector<Decision>& decisions, bool warmup) {
    DecisionCharge result;
    bool seen_up = !warmup, seen_dn = !warmup;
    double up_width = 0.0, dn_width = 0.0;
    for (const auto& decision : decisions) {
        bool& seen = decision.up ? seen_up : seen_dn;
        if (!seen) {
            seen = true;
            continue;
        }
        if (decision.up) {
            result.up += decision.charge;
            up_width += decision.width();
            ++result.ups;
        } else {
            result.dn -= decision.charge;
            dn_width += decision.width();
            ++result.dns;
        }
        result.spike = std::max(result.spike, decision.spike);
    }
    if (result.ups == 0 || result.dns == 0) throw MeasureError("a run needs both UP and DN decisions");
    result.up /= result.ups;
    result.dn /= result.dns;
    result.up_width = up_width / result.ups;
    result.dn_width = dn_width / result.dns;
    if (!(result.up > 0.0) || !(result.dn > 0.0))
        throw MeasureError("decision charge has the wrong sign or is missing");
    return result;
}

double window_time(double noise_rms, double slope) {
    if (!(noise_rms > 0.0) || !std::isfinite(noise_rms))
        throw MeasureError("input noise must be positive");
    if (!(slope > 0.0) || !std::isfinite(slope)) throw MeasureError("ramp slope must be positive");
    return noise_rms / slope;
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

namespace {

// Rows "code crossing_s slope_v_per_s" as ramp-steps writes them
std::map<int, double> crossing_rows(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot read");
    std::map<int, double> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        double code = 0.0, crossing = 0.0, slope = 0.0;
        std::string extra;
        if (!(fields >> code >> crossing >> slope) || (fields >> extra) || code != std::floor(code) ||
            code < 0.0)
            throw MeasureError(path + ":" + std::to_string(number) + ": expected code, crossing, slope");
        rows[static_cast<int>(code)] = crossing;
    }
    if (rows.empty()) throw MeasureError(path + ": no rows");
    return rows;
}

void usage(const char* name) {
    throw MeasureError(std::string("usage: hmeas ") + commands()[name].usage);
}

// model-law TABLE OFFSET_S: flip periods are the crossings plus the sampler's offset
void run_law(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage("model-law");
    double offset = to_number(args[1]);
    auto periods = crossing_rows(args[0]);
    for (auto& [code, value] : periods) value += offset;
    auto law = trim_law(periods);
    print_figure(out, "law_p0_ns", law.p0 * 1e9);
    // ten digits, since the ratio is raised to the 127th power
    out << "law_ratio = " << std::setprecision(10) << law.ratio << "\n";
    print_figure(out, "law_residual_ps", law.worst_residual * 1e12);
}

// model-charge LEVEL FILE: one pump run as the pump_charge deck writes it
void run_charge(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage("model-charge");
    const double guard = 1e-9;
    auto table = read_table(args[1]);
    const auto& t = table.time();
    auto decisions = find_decisions(t, table.column("v(up)"), table.column("v(dn)"), to_number(args[0]), guard);
    measure_decisions(decisions, t, table.column("v(vctrl)"), table.column("i(vsense)"), guard);
    auto charge = decision_charge(decisions, true);
    print_figure(out, "q_up_fc", charge.up * 1e15);
    print_figure(out, "q_dn_fc", charge.dn * 1e15);
    print_figure(out, "up_width_ns", charge.up_width * 1e9);
    print_figure(out, "dn_width_ns", charge.dn_width * 1e9);
    print_figure(out, "spike_mv", charge.spike * 1e3);
}

// model-crossings LEVEL TABLE FILE...: crossing and slope of each ramp_code_N file
void run_crossings(const Arguments& args, std::ostream& out) {
    if (args.size() < 3) usage("model-crossings");
    double level = to_number(args[0]);
    std::map<int, Crossing> found;
    for (size_t i = 2; i < args.size(); ++i) {
        int code = code_from_name(args[i]);
        if (found.count(code)) throw MeasureError(args[i] + ": code given twice");
        auto table = read_table(args[i]);
        found[code] = ramp_crossing(table.time(), table.column("v(ckr)"), table.column("v(xr.ga)"),
                                    table.column("v(xr.gb)"), table.column("v(xr.ma)"), table.column("v(xr.mb)"),
                                    table.column("v(ract)"), table.column("v(vth)"), level);
    }
    std::ofstream table(args[1]);
    if (!table) throw MeasureError(args[1] + ": cannot write");
    table << "# code crossing_s slope_v_per_s\n";
    for (const auto& [code, crossing] : found)
        table << code << " " << std::setprecision(9) << crossing.time << " " << crossing.slope << "\n";
    print_figure(out, "codes", static_cast<double>(found.size()));
}

// model-window NOISE_V SLOPE_V_PER_S
void run_window(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage("model-window");
    print_figure(out, "window_ps", window_time(to_number(args[0]), to_number(args[1])) * 1e12);
}

// model-mean FILE COLUMN BEGIN END
void run_mean(const Arguments& args, std::ostream& out) {
    if (args.size() != 4) usage("model-mean");
    auto table = read_table(args[0]);
    double begin = to_number(args[2]), end = to_number(args[3]);
    const auto& t = table.time();
    if (!(end > begin) || begin < t.front() || end > t.back())
        throw MeasureError(args[0] + ": window outside the trace");
    print_figure(out, "mean", mean_between(t, table.column(args[1]), begin, end));
}

RegisterCommand law_command("model-law", run_law, "model-law TABLE OFFSET_S (rows: code crossing slope)");
RegisterCommand charge_command("model-charge", run_charge, "model-charge LEVEL FILE");
RegisterCommand crossings_command("model-crossings", run_crossings, "model-crossings LEVEL TABLE_OUT FILE... (names hold code_N)");
RegisterCommand window_command("model-window", run_window, "model-window NOISE_V SLOPE_V_PER_S");
RegisterCommand mean_command("model-mean", run_mean, "model-mean FILE COLUMN BEGIN END");

}  // namespace
}  // namespace hammock
