// ----------------------------------------------------------------------------
// meas_ramp.cpp : ramp crossings, trim law, flip search and tempco
// ----------------------------------------------------------------------------
#include "meas_ramp.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "command.hpp"

namespace hammock {

// ----------------------------------------------------------------------------
// Ramp crossing
// ----------------------------------------------------------------------------

Crossing ramp_crossing(const std::vector<double>& t, const std::vector<double>& ckr,
                       const std::vector<double>& gate_a, const std::vector<double>& gate_b,
                       const std::vector<double>& mux_a, const std::vector<double>& mux_b,
                       const std::vector<double>& ract, const std::vector<double>& vth,
                       double level) {
    for (const auto* wave : {&ckr, &gate_a, &gate_b, &mux_a, &mux_b, &ract, &vth})
        if (wave->size() != t.size()) throw MeasureError("ramp waveforms differ in length");
    auto rises = crossings(t, ckr, level, Edge::rise, 0.1 * level);
    if (rises.empty()) throw MeasureError("no CKR rise");
    double edge = rises.front();
    double release = INFINITY;
    for (const auto* gate : {&gate_a, &gate_b})
        for (double x : crossings(t, *gate, level, Edge::fall, 0.1 * level))
            if (x > edge) { release = std::min(release, x); break; }
    if (!std::isfinite(release)) throw MeasureError("no steering gate opens after the CKR rise");
    if (release > edge + 2e-9) throw MeasureError("steering gate opens over 2 ns after the CKR rise");
    double fall = -1.0;
    for (double x : crossings(t, ckr, level, Edge::fall, 0.1 * level))
        if (x > edge) { fall = x; break; }
    if (fall < 0.0) throw MeasureError("no CKR fall after the release");

    // RACT holds the judged ramp until the mux swaps after the CKR fall. The
    // swap is the first mux gate to rise after the fall, and the fresh ramp
    // counts once RACT lies well below VTH, so a shallow dip of the held ramp
    // around VTH before the swap is never taken for it.
    double swap = INFINITY;
    for (const auto* gate : {&mux_a, &mux_b})
        for (double x : crossings(t, *gate, level, Edge::rise, 0.1 * level))
            if (x > fall) { swap = std::min(swap, x); break; }
    if (!std::isfinite(swap)) throw MeasureError("no mux gate rises after the CKR fall");
    if (swap > fall + 2e-9) throw MeasureError("mux swaps over 2 ns after the CKR fall");
    std::vector<double> difference(t.size());
    for (size_t i = 0; i < t.size(); ++i) difference[i] = ract[i] - vth[i];
    double start = -1.0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= swap && difference[i] < -0.05 * level) { start = t[i]; break; }
    if (start < 0.0 || start > swap + 1e-9) throw MeasureError("RACT shows no fresh ramp within 1 ns of the mux swap");

    double cross = -1.0;
    for (double x : crossings(t, difference, 0.0, Edge::rise))
        if (x > start) { cross = x; break; }
    if (cross < 0.0) throw MeasureError("RACT never crosses VTH");

    double span = 0.2e-9;
    if (cross - span < t.front() || cross + span > t.back())
        throw MeasureError("crossing too close to the end of the waveform");
    double slope = (sample(t, difference, cross + span) - sample(t, difference, cross - span)) /
                   (2.0 * span);
    if (!(slope > 0.0)) throw MeasureError("ramp is not rising at the crossing");
    return {cross - release, slope};
}

// ----------------------------------------------------------------------------
// Trim law
// ----------------------------------------------------------------------------

TrimSummary trim_summary(const std::vector<double>& crossing, double target) {
    if (crossing.size() < 2) throw MeasureError("trim table needs at least two codes");
    for (double x : crossing)
        if (!(x > 0.0) || !std::isfinite(x)) throw MeasureError("crossing time not positive");

    TrimSummary summary{0.0, 0, 0.0, 0, 0};
    for (size_t code = 0; code + 1 < crossing.size(); ++code) {
        // frequency goes as 1/crossing
        double step = std::fabs(crossing[code] / crossing[code + 1] - 1.0) * 100.0;
        if (step > summary.worst_step_pct) {
            summary.worst_step_pct = step;
            summary.worst_step_code = static_cast<int>(code);
        }
        if (crossing[code + 1] < crossing[code]) ++summary.reversals;
    }
    summary.span = maximum(crossing) / minimum(crossing);
    double best = std::fabs(crossing[0] - target);
    for (size_t code = 1; code < crossing.size(); ++code) {
        if (std::fabs(crossing[code] - target) < best) {
            best = std::fabs(crossing[code] - target);
            summary.nominal_code = static_cast<int>(code);
        }
    }
    return summary;
}

double rc_span(const std::vector<double>& slope) {
    if (slope.size() < 2) throw MeasureError("RC span needs at least two codes");
    for (double x : slope)
        if (!(x > 0.0) || !std::isfinite(x)) throw MeasureError("slope not positive");
    return maximum(slope) / minimum(slope);
}

StepSummary adjacent_steps(const std::map<int, double>& crossing) {
    StepSummary summary{0.0, 0, 0};
    for (const auto& [code, time] : crossing) {
        if (!(time > 0.0)) throw MeasureError("crossing time not positive");
        auto next = crossing.find(code + 1);
        if (next == crossing.end()) continue;
        double step = std::fabs(time / next->second - 1.0) * 100.0;
        ++summary.pairs;
        if (step > summary.worst_step_pct) {
            summary.worst_step_pct = step;
            summary.worst_step_code = code;
        }
    }
    if (summary.pairs == 0) throw MeasureError("no adjacent codes in the table");
    return summary;
}

static double predicted_crossing(const std::map<int, double>& crossing, int code) {
    auto exact = crossing.find(code);
    if (exact != crossing.end()) return exact->second;
    auto above = crossing.lower_bound(code);
    std::map<int, double>::const_iterator low, high;
    if (above == crossing.begin()) {
        low = above;
        high = std::next(above);
    } else if (above == crossing.end()) {
        high = std::prev(above);
        low = std::prev(high);
    } else {
        high = above;
        low = std::prev(above);
    }
    double fraction = double(code - low->first) / double(high->first - low->first);
    return low->second * std::pow(high->second / low->second, fraction);
}

int pick_code(const std::map<int, double>& crossing, double target, double offset,
              double& predicted) {
    if (crossing.size() < 2) throw MeasureError("need at least two measured codes");
    for (const auto& [code, time] : crossing) {
        if (code < 0 || code > 127) throw MeasureError("code outside 0..127");
        if (!(time > 0.0)) throw MeasureError("crossing time not positive");
    }
    int best = -1;
    double distance = INFINITY;
    for (int code = 0; code < 128; ++code) {
        double time = predicted_crossing(crossing, code);
        if (std::fabs(time - offset - target) < distance) {
            distance = std::fabs(time - offset - target);
            best = code;
            predicted = time;
        }
    }
    return best;
}

int code_from_name(const std::string& path) {
    auto at = path.rfind("code_");
    if (at == std::string::npos) throw MeasureError(path + ": no code in the name");
    size_t used = 0;
    int code = -1;
    try {
        code = std::stoi(path.substr(at + 5), &used);
    } catch (const std::exception&) {
        throw MeasureError(path + ": no code in the name");
    }
    if (used == 0 || code < 0 || code > 127) throw MeasureError(path + ": bad code in the name");
    return code;
}

// ----------------------------------------------------------------------------
// Flip search
// ----------------------------------------------------------------------------

Flip flip_from_trials(const std::vector<Trial>& trials) {
    double below = -INFINITY, above = INFINITY;
    for (const auto& trial : trials) {
        if (trial.up != 0 && trial.up != 1) throw MeasureError("decision is neither UP nor DN");
        if (!(trial.period > 0.0)) throw MeasureError("trial period not positive");
        if (trial.up) above = std::min(above, trial.period);
        else below = std::max(below, trial.period);
    }
    if (!std::isfinite(below)) throw MeasureError("no trial was judged DN");
    if (!std::isfinite(above)) throw MeasureError("no trial was judged UP");
    if (below >= above) throw MeasureError("decisions are not monotonic in the period");
    return {below, above};
}

// ----------------------------------------------------------------------------
// Decision curve
// ----------------------------------------------------------------------------

// First period where the curve reaches the level (strict: where it passes above it)
static double level_crossing(const std::vector<CurvePoint>& points, double level, bool strict) {
    for (size_t i = 0; i + 1 < points.size(); ++i) {
        const auto& a = points[i];
        const auto& b = points[i + 1];
        bool below = strict ? a.up_fraction <= level : a.up_fraction < level;
        bool reached = strict ? b.up_fraction > level : b.up_fraction >= level;
        if (below && reached)
            return a.period + (level - a.up_fraction) * (b.period - a.period) /
                                  (b.up_fraction - a.up_fraction);
    }
    throw MeasureError("decision curve never reaches " + std::to_string(level));
}

CurveSummary decision_curve(std::vector<CurvePoint> points) {
    if (points.size() < 2) throw MeasureError("decision curve needs at least two periods");
    std::sort(points.begin(), points.end(),
              [](const CurvePoint& a, const CurvePoint& b) { return a.period < b.period; });
    for (size_t i = 0; i < points.size(); ++i) {
        if (points[i].up_fraction < 0.0 || points[i].up_fraction > 1.0)
            throw MeasureError("UP fraction outside 0..1");
        if (i > 0 && points[i].period == points[i - 1].period)
            throw MeasureError("period listed twice");
        if (i > 0 && points[i].up_fraction < points[i - 1].up_fraction)
            throw MeasureError("decision curve falls with a longer period");
    }
    if (points.front().up_fraction > 0.1 || points.back().up_fraction < 0.9)
        throw MeasureError("sweep does not span the decision curve");

    CurveSummary summary{};
    // a shelf at 50% is split in the middle, where the loop would settle
    summary.half = 0.5 * (level_crossing(points, 0.5, false) + level_crossing(points, 0.5, true));
    int inside = 0;
    for (const auto& point : points)
        if (point.up_fraction > 0.1 && point.up_fraction < 0.9) ++inside;
    summary.window = inside == 0 ? 0.0 : level_crossing(points, 0.9, false) - level_crossing(points, 0.1, true);
    summary.shelf = inside > 1;
    return summary;
}

// ----------------------------------------------------------------------------
// Frequency error
// ----------------------------------------------------------------------------

TempcoReport tempco_report(const std::vector<TempcoPoint>& points, double ref_temp,
                           double ref_vdd, double half_step_pct, double target) {
    if (points.empty()) throw MeasureError("no tempco points");
    if (!(half_step_pct >= 0.0)) throw MeasureError("half step must not be negative");
    if (!(target > 0.0)) throw MeasureError("target period not positive");
    const TempcoPoint* reference = nullptr;
    for (const auto& point : points) {
        if (!(point.period > 0.0)) throw MeasureError("flip period not positive");
        if (std::fabs(point.temp - ref_temp) < 1e-6 && std::fabs(point.vdd - ref_vdd) < 1e-6) {
            if (reference) throw MeasureError("reference point listed twice");
            reference = &point;
        }
    }
    if (!reference) throw MeasureError("reference point missing");

    TempcoReport report{};
    for (const auto& point : points)
        report.error_pct.push_back((target / point.period - 1.0) * 100.0);
    double high = maximum(report.error_pct), low = minimum(report.error_pct);
    report.max_pct = high + half_step_pct;
    report.min_pct = low - half_step_pct;
    report.centre_offset_pct = -0.5 * (high + low);
    return report;
}

// ----------------------------------------------------------------------------
// Trim reach
// ----------------------------------------------------------------------------

int spare_codes(int code) {
    if (code < 0 || code > 127) throw MeasureError("trim code outside 0..127");
    return std::min(code, 127 - code);
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

// Rows of numbers, blank lines and '#' comments skipped
static std::vector<std::vector<double>> read_rows(const std::string& path, size_t columns) {
    std::ifstream file(path);
    if (!file) throw MeasureError(path + ": cannot open");
    std::vector<std::vector<double>> rows;
    std::string line;
    size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;
        if (tokens.size() != columns)
            throw MeasureError(path + ":" + std::to_string(number) + ": expected " +
                               std::to_string(columns) + " fields");
        std::vector<double> row;
        for (const auto& token : tokens) row.push_back(to_number(token));
        rows.push_back(row);
    }
    if (rows.empty()) throw MeasureError(path + ": no rows");
    return rows;
}

static void usage_error(const std::string& usage) { throw MeasureError("usage: hmeas " + usage); }

// ----------------------------------------------------------------------------
// Flips from held differences
// ----------------------------------------------------------------------------

// lead of ramp A and ramp B in one run
static std::pair<double, double> held_leads(const HeldRun& run, double half) {
    bool high[3];
    for (int edge = 0; edge < 3; ++edge) high[edge] = run.ph[edge] > half;
    if (high[0] == high[1] || high[0] != high[2])
        throw MeasureError("judged edges do not alternate between the ramps");
    double outer = 0.5 * (run.lead[0] + run.lead[2]);
    return high[0] ? std::make_pair(outer, run.lead[1]) : std::make_pair(run.lead[1], outer);
}

HeldFlips held_flips(const HeldRun& first, const HeldRun& second, double half) {
    if (second.period == first.period) throw MeasureError("both runs at one period");
    auto [a1, b1] = held_leads(first, half);
    auto [a2, b2] = held_leads(second, half);
    double span = second.period - first.period;
    double slope_a = (a2 - a1) / span;
    double slope_b = (b2 - b1) / span;
    if (!(slope_a > 0.0) || !(slope_b > 0.0) || slope_a > 2.0 * slope_b || slope_b > 2.0 * slope_a)
        throw MeasureError("held slopes of the two ramps do not agree");
    return {first.period - a1 / slope_a, first.period - b1 / slope_b, 0.5 * (slope_a + slope_b)};
}

// ramp-trim TARGET LEVEL TABLE FILE... (files in code order)
static void run_trim(const Arguments& args, std::ostream& out) {
    if (args.size() < 5) usage_error(commands()["ramp-trim"].usage);
    double target = to_number(args[0]), level = to_number(args[1]);
    std::vector<double> crossing, slope;
    for (size_t i = 3; i < args.size(); ++i) {
        auto table = read_table(args[i]);
        auto result = ramp_crossing(table.time(), table.column("v(ckr)"), table.column("v(xr.ga)"),
                                    table.column("v(xr.gb)"), table.column("v(xr.ma)"),
                                    table.column("v(xr.mb)"), table.column("v(ract)"),
                                    table.column("v(vth)"), level);
        crossing.push_back(result.time);
        slope.push_back(result.slope);
    }
    auto summary = trim_summary(crossing, target);

    std::ofstream table(args[2]);
    if (!table) throw MeasureError(args[2] + ": cannot write");
    table << "# code crossing_s slope_v_per_s\n";
    for (size_t code = 0; code < crossing.size(); ++code)
        table << code << " " << std::setprecision(9) << crossing[code] << " " << slope[code] << "\n";

    print_figure(out, "trim_step_pct", summary.worst_step_pct);
    print_figure(out, "worst_step_code", summary.worst_step_code);
    print_figure(out, "span_ratio", rc_span(slope));
    print_figure(out, "crossing_span_ratio", summary.span);
    print_figure(out, "code_nominal", summary.nominal_code);
    print_figure(out, "crossing_nominal_ns", crossing[summary.nominal_code] * 1e9);
    print_figure(out, "slope_mv_per_ns", slope[summary.nominal_code] * 1e-6);
    print_figure(out, "reversals", summary.reversals);
}

// ramp-steps NAME TABLE FILE..., codes taken from the file names
static void run_steps(const Arguments& args, std::ostream& out) {
    if (args.size() < 4) usage_error(commands()["ramp-steps"].usage);
    double level = to_number(args[1]);
    std::map<int, double> crossing, slope;
    for (size_t i = 3; i < args.size(); ++i) {
        int code = code_from_name(args[i]);
        auto table = read_table(args[i]);
        auto result = ramp_crossing(table.time(), table.column("v(ckr)"), table.column("v(xr.ga)"),
                                    table.column("v(xr.gb)"), table.column("v(xr.ma)"),
                                    table.column("v(xr.mb)"), table.column("v(ract)"),
                                    table.column("v(vth)"), level);
        crossing[code] = result.time;
        slope[code] = result.slope;
    }
    auto summary = adjacent_steps(crossing);
    std::ofstream table(args[2]);
    if (!table) throw MeasureError(args[2] + ": cannot write");
    table << "# code crossing_s slope_v_per_s\n";
    for (const auto& [code, time] : crossing)
        table << code << " " << std::setprecision(9) << time << " " << slope[code] << "\n";
    print_figure(out, args[0] + "_step_pct", summary.worst_step_pct);
    print_figure(out, args[0] + "_step_code", summary.worst_step_code);
    print_figure(out, args[0] + "_step_pairs", summary.pairs);
}

// ramp-pick TABLE TARGET OFFSET, table rows "code crossing slope"
static void run_pick(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) usage_error(commands()["ramp-pick"].usage);
    std::map<int, double> crossing;
    for (const auto& row : read_rows(args[0], 3)) {
        if (row[0] != std::floor(row[0])) throw MeasureError(args[0] + ": code not an integer");
        crossing[static_cast<int>(row[0])] = row[1];
    }
    double predicted = 0.0;
    int code = pick_code(crossing, to_number(args[1]), to_number(args[2]), predicted);
    print_figure(out, "code", code);
    print_figure(out, "crossing", predicted);
}

// ramp-flip NAME FILE, rows "period up"
static void run_flip(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage_error(commands()["ramp-flip"].usage);
    std::vector<Trial> trials;
    for (const auto& row : read_rows(args[1], 2)) {
        if (row[1] != 0.0 && row[1] != 1.0) throw MeasureError(args[1] + ": decision not 0 or 1");
        trials.push_back({row[0], static_cast<int>(row[1])});
    }
    auto flip = flip_from_trials(trials);
    print_figure(out, args[0], flip.estimate());
    print_figure(out, args[0] + "_width", flip.width());
}

// ramp-held FILE HALF_V, two rows "period lead1 lead2 lead3 ph1 ph2 ph3"
static void run_held(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage_error(commands()["ramp-held"].usage);
    auto rows = read_rows(args[0], 7);
    if (rows.size() != 2) throw MeasureError(args[0] + ": two runs expected");
    HeldRun runs[2];
    for (int i = 0; i < 2; ++i) {
        runs[i].period = rows[i][0];
        for (int edge = 0; edge < 3; ++edge) {
            runs[i].lead[edge] = rows[i][1 + edge];
            runs[i].ph[edge] = rows[i][4 + edge];
        }
    }
    auto flips = held_flips(runs[0], runs[1], to_number(args[1]));
    print_figure(out, "flip_a_ns", flips.flip_a * 1e9);
    print_figure(out, "flip_b_ns", flips.flip_b * 1e9);
    print_figure(out, "slope_mv_ns", flips.slope * 1e-6);
    print_figure(out, "ab_ps", (flips.flip_a - flips.flip_b) * 1e12);
}

// ramp-pair NAME FILE..., rows "period up_first up_second"; the worst pair over the files
static void run_pair(const Arguments& args, std::ostream& out) {
    if (args.size() < 2) usage_error(commands()["ramp-pair"].usage);
    double worst = -1.0, widest = 0.0;
    for (size_t file = 1; file < args.size(); ++file) {
        std::vector<Trial> first, second;
        for (const auto& row : read_rows(args[file], 3)) {
            for (int column : {1, 2})
                if (row[column] != 0.0 && row[column] != 1.0)
                    throw MeasureError(args[file] + ": decision not 0 or 1");
            first.push_back({row[0], static_cast<int>(row[1])});
            second.push_back({row[0], static_cast<int>(row[2])});
        }
        auto one = flip_from_trials(first);
        auto two = flip_from_trials(second);
        double difference = (one.estimate() - two.estimate()) * 1e12;
        if (args.size() == 2) {
            print_figure(out, args[0] + "_first", one.estimate());
            print_figure(out, args[0] + "_second", two.estimate());
        } else {
            print_figure(out, args[0] + "_diff_ps_" + std::to_string(file), difference);
        }
        worst = std::max(worst, std::fabs(difference));
        widest = std::max({widest, one.width() * 1e12, two.width() * 1e12});
    }
    print_figure(out, args[0] + "_ps", worst);
    print_figure(out, args[0] + "_width_ps", widest);
}

// ramp-curve NAME FILE, rows "period up_fraction"
static void run_curve(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) usage_error(commands()["ramp-curve"].usage);
    std::vector<CurvePoint> points;
    for (const auto& row : read_rows(args[1], 2)) points.push_back({row[0], row[1]});
    auto summary = decision_curve(points);
    print_figure(out, args[0] + "_half", summary.half);
    print_figure(out, args[0] + "_window", summary.window);
    print_figure(out, args[0] + "_shelf", summary.shelf ? 1.0 : 0.0);
}

// ramp-tempco FILE REF_TEMP REF_VDD HALF_STEP_PCT TARGET, rows "temp vdd period"
static void run_tempco(const Arguments& args, std::ostream& out) {
    if (args.size() != 5) usage_error(commands()["ramp-tempco"].usage);
    std::vector<TempcoPoint> points;
    for (const auto& row : read_rows(args[0], 3)) points.push_back({row[0], row[1], row[2]});
    double half = to_number(args[3]);
    auto report = tempco_report(points, to_number(args[1]), to_number(args[2]), half, to_number(args[4]));
    for (size_t i = 0; i < points.size(); ++i) {
        out << "# " << points[i].temp << " C " << points[i].vdd << " V: "
            << report.error_pct[i] << " %\n";
        print_figure(out, "err_pct", report.error_pct[i] + half);
        print_figure(out, "err_pct", report.error_pct[i] - half);
    }
    print_figure(out, "err_max_pct", report.max_pct);
    print_figure(out, "err_min_pct", report.min_pct);
    print_figure(out, "centre_offset_pct", report.centre_offset_pct);
}

// ramp-spare NAME CODE...: the fewest spare codes over the trim codes given
static void run_spare(const Arguments& args, std::ostream& out) {
    if (args.size() < 2) usage_error(commands()["ramp-spare"].usage);
    int least = 128;
    for (size_t i = 1; i < args.size(); ++i) {
        double code = to_number(args[i]);
        if (code != std::floor(code)) throw MeasureError("trim code not an integer '" + args[i] + "'");
        least = std::min(least, spare_codes(static_cast<int>(code)));
    }
    print_figure(out, args[0], least);
}

static RegisterCommand trim_command("ramp-trim", run_trim,
                                    "ramp-trim TARGET_S LEVEL_V TABLE_OUT FILE... (code order)");
static RegisterCommand steps_command("ramp-steps", run_steps,
                                    "ramp-steps NAME LEVEL_V TABLE_OUT FILE... (names hold code_N)");
static RegisterCommand pick_command("ramp-pick", run_pick, "ramp-pick TABLE TARGET_S OFFSET_S");
static RegisterCommand flip_command("ramp-flip", run_flip, "ramp-flip NAME TRIALS (rows: period up)");
static RegisterCommand pair_command("ramp-pair", run_pair,
                                    "ramp-pair NAME TRIALS... (rows: period up_first up_second)");
static RegisterCommand curve_command("ramp-curve", run_curve,
                                     "ramp-curve NAME POINTS (rows: period up_fraction)");
static RegisterCommand tempco_command("ramp-tempco", run_tempco,
                                      "ramp-tempco POINTS REF_TEMP REF_VDD HALF_STEP_PCT TARGET_S (rows: temp vdd period)");
static RegisterCommand held_command("ramp-held", run_held,
                                    "ramp-held RUNS HALF_V (two rows: period lead1 lead2 lead3 ph1 ph2 ph3)");
static RegisterCommand spare_command("ramp-spare", run_spare, "ramp-spare NAME CODE... (fewest codes to 0 or 127)");

}  // namespace hammock
