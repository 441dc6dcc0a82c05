// ----------------------------------------------------------------------------
// meas_osc.cpp : oscillator frequency, bands and gain
// ----------------------------------------------------------------------------
#include "meas_osc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>

#include "command.hpp"

namespace hammock {

Oscillation oscillation(const std::vector<double>& t, const std::vector<double>& clock, double level,
                        double t_from, size_t min_cycles, double max_drift) {
    auto all = crossings(t, clock, level, Edge::rise, 0.2 * level);
    std::vector<double> edges;
    for (double edge : all)
        if (edge >= t_from) edges.push_back(edge);
    if (edges.size() < min_cycles + 1)
        throw MeasureError(std::to_string(edges.size()) + " clock edges after " + std::to_string(t_from) +
                           " s, " + std::to_string(min_cycles + 1) + " needed");

    // div2 loads alternate rising edges, so odd and even periods differ
    // slightly; an even count keeps that out of a short window's mean
    if ((edges.size() - 1) % 2) edges.pop_back();
    if (edges.size() < min_cycles + 1 || edges.size() < 5)
        throw MeasureError(std::to_string(edges.size() - 1) + " periods in whole pairs after " +
                           std::to_string(t_from) + " s, " + std::to_string(min_cycles) + " needed");

    Oscillation result;
    size_t periods = edges.size() - 1;
    result.cycles = static_cast<double>(periods);
    result.frequency = result.cycles / (edges.back() - edges.front());

    // Settling: mean period of the last whole pairs against the first
    size_t half = periods / 4 * 2;
    double first = (edges[half] - edges.front()) / static_cast<double>(half);
    double second = (edges.back() - edges[periods - half]) / static_cast<double>(half);
    result.drift = second / first - 1.0;
    if (std::fabs(result.drift) > max_drift)
        throw MeasureError("period still drifting by " + std::to_string(result.drift * 100.0) + " %");
    return result;
}

double differential_peak(const std::vector<double>& lp, const std::vector<double>& ln) {
    if (lp.size() != ln.size() || lp.empty()) throw MeasureError("tank traces differ in length");
    std::vector<double> difference(lp.size());
    for (size_t i = 0; i < lp.size(); ++i) difference[i] = lp[i] - ln[i];
    return (maximum(difference) - minimum(difference)) / 2.0;
}

double mean_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                    double end) {
    if (!(end > begin)) throw MeasureError("empty averaging window");
    if (begin < t.front() || end > t.back()) throw MeasureError("averaging window outside the trace");
    double area = 0.0;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], begin), b = std::min(t[i], end);
        if (b <= a) continue;
        area += 0.5 * (sample(t, v, a) + sample(t, v, b)) * (b - a);
    }
    return area / (end - begin);
}

BandTable band_table(const Table& table) {
    const auto& bands = table.column("band");
    const auto& vctrls = table.column("vctrl");
    const auto& frequencies = table.column("freq_hz");
    BandTable result;
    for (size_t i = 0; i < table.rows(); ++i) {
        double band = bands[i];
        if (band < 0 || band != std::floor(band) || band > 1e6)
            throw MeasureError("band " + std::to_string(band) + " is not a band number");
        if (!(frequencies[i] > 0.0))
            throw MeasureError("band " + std::to_string(band) + ": frequency not positive");
        auto& points = result[static_cast<int>(band)];
        for (const auto& point : points)
            if (std::fabs(point.vctrl - vctrls[i]) < 1e-6)
                throw MeasureError("band " + std::to_string(band) + ": vctrl " + std::to_string(vctrls[i]) +
                                   " given twice");
        points.push_back({vctrls[i], frequencies[i]});
    }
    for (auto& [band, points] : result)
        std::sort(points.begin(), points.end(),
                  [](const BandPoint& a, const BandPoint& b) { return a.vctrl < b.vctrl; });
    return result;
}

static double frequency_at(const std::vector<BandPoint>& points, int band, double vctrl) {
    for (const auto& point : points)
        if (std::fabs(point.vctrl - vctrl) < 1e-3) return point.frequency;
    throw MeasureError("band " + std::to_string(band) + " has no point at vctrl " + std::to_string(vctrl));
}

std::vector<BandSpan> band_spans(const BandTable& table, double vctrl_low, double vctrl_high) {
    if (table.empty()) throw MeasureError("no bands");
    std::vector<BandSpan> spans;
    for (const auto& [band, points] : table) {
        double a = frequency_at(points, band, vctrl_low), b = frequency_at(points, band, vctrl_high);
        spans.push_back({band, std::min(a, b), std::max(a, b)});
    }
    return spans;
}

BandMargin band_margin(const std::vector<BandSpan>& spans, double f0, double tolerance) {
    if (spans.empty()) throw MeasureError("no bands");
    BandMargin best;
    for (const auto& span : spans) {
        double margin = std::min(f0 * (1.0 - tolerance) - span.low, span.high - f0 * (1.0 + tolerance));
        double percent = margin / f0 * 100.0;
        if (best.band < 0 || percent > best.percent) best = {span.band, percent};
    }
    return best;
}

BandOverlap band_overlap(const std::vector<BandSpan>& spans, double f0) {
    if (spans.size() < 2) throw MeasureError("overlap needs two bands");
    BandOverlap worst;
    for (size_t i = 1; i < spans.size(); ++i) {
        const auto& a = spans[i - 1];
        const auto& b = spans[i];
        if (b.band != a.band + 1)
            throw MeasureError("bands " + std::to_string(a.band) + " and " + std::to_string(b.band) +
                               " are not adjacent");
        double percent = (std::min(a.high, b.high) - std::max(a.low, b.low)) / f0 * 100.0;
        if (worst.band < 0 || percent < worst.percent) worst = {a.band, percent};
    }
    return worst;
}

double mean_gain(const BandTable& table, int band, double vctrl_low, double vctrl_high) {
    auto found = table.find(band);
    if (found == table.end()) throw MeasureError("no band " + std::to_string(band));
    return (frequency_at(found->second, band, vctrl_high) - frequency_at(found->second, band, vctrl_low)) /
           (vctrl_high - vctrl_low);
}

double peak_gain(const BandTable& table, const std::vector<int>& bands) {
    double peak = 0.0;
    bool any = false;
    for (int band : bands) {
        auto found = table.find(band);
        if (found == table.end()) throw MeasureError("no band " + std::to_string(band));
        const auto& points = found->second;
        for (size_t i = 1; i < points.size(); ++i) {
            double gain = (points[i].frequency - points[i - 1].frequency) / (points[i].vctrl - points[i - 1].vctrl);
            peak = std::max(peak, std::fabs(gain));
            any = true;
        }
    }
    if (!any) throw MeasureError("no band with two points for the peak gain");
    return peak;
}

std::vector<int> bands_holding(const std::vector<BandSpan>& spans, double f0) {
    std::vector<int> bands;
    for (const auto& span : spans)
        if (span.low <= f0 && f0 <= span.high) bands.push_back(span.band);
    return bands;
}

int nearest_band(const BandTable& table, double vctrl, double f) {
    int best = -1;
    double distance = 0.0;
    for (const auto& [band, points] : table)
        for (const auto& point : points)
            if (std::fabs(point.vctrl - vctrl) < 1e-3 &&
                (best < 0 || std::fabs(point.frequency - f) < distance)) {
                best = band;
                distance = std::fabs(point.frequency - f);
            }
    if (best < 0) throw MeasureError("no band has a point at the control voltage");
    return best;
}

TuningFit tuning_fit(const BandTable& table, int band, double centre, double span) {
    auto found = table.find(band);
    if (found == table.end()) throw MeasureError("band not in the table");
    auto at = [&](double vctrl) {
        for (const auto& point : found->second)
            if (std::fabs(point.vctrl - vctrl) < 1e-3) return point.frequency;
        throw MeasureError("band has no point at the fit's control voltage");
    };
    double low = at(centre - span), middle = at(centre), high = at(centre + span);
    TuningFit fit;
    fit.f0 = middle;
    fit.k1 = (high - low) / (2.0 * span);
    fit.k2 = (high + low - 2.0 * middle) / (2.0 * span * span);
    return fit;
}

SwitchStress switch_stress(const Table& table, int bits) {
    if (bits < 1) throw MeasureError("no bank bits");
    if (table.rows() < 2) throw MeasureError("trace too short for the switch stress");
    SwitchStress stress;
    for (int bit = 0; bit < bits; ++bit) {
        std::string k = std::to_string(bit);
        const auto& a = table.column("v(xosc.a" + k + ")");
        const auto& n = table.column("v(xosc.n" + k + ")");
        const auto& gate = table.column("v(b" + k + ")");
        for (size_t i = 0; i < table.rows(); ++i) {
            double terminals[] = {a[i], n[i], gate[i], 0.0};
            for (int x = 0; x < 4; ++x)
                for (int y = x + 1; y < 4; ++y) {
                    double across = std::fabs(terminals[x] - terminals[y]);
                    if (across > stress.worst) stress = {across, stress.plate_max, bit};
                }
            stress.plate_max = std::max({stress.plate_max, a[i], n[i]});
        }
    }
    return stress;
}

double tank_stress(const Table& table, double vdd) {
    if (!(vdd > 0.0)) throw MeasureError("VDD must be positive");
    if (table.rows() < 2) throw MeasureError("trace too short for the tank stress");
    const auto& lp = table.column("v(lp)");
    const auto& ln = table.column("v(ln)");
    double worst = vdd;
    for (size_t i = 0; i < table.rows(); ++i) {
        double terminals[] = {lp[i], ln[i], vdd, 0.0};
        for (int x = 0; x < 4; ++x)
            for (int y = x + 1; y < 4; ++y) worst = std::max(worst, std::fabs(terminals[x] - terminals[y]));
    }
    return worst;
}

double local_gain(const BandTable& table, int band, double vctrl) {
    auto found = table.find(band);
    if (found == table.end() || found->second.size() < 2)
        throw MeasureError("band " + std::to_string(band) + " has fewer than two points");
    const auto& points = found->second;
    size_t i = 1;
    while (i + 1 < points.size() && vctrl > points[i].vctrl) ++i;
    return (points[i].frequency - points[i - 1].frequency) / (points[i].vctrl - points[i - 1].vctrl);
}

double control_for(const BandTable& table, int band, double f) {
    auto found = table.find(band);
    if (found == table.end() || found->second.size() < 2) throw MeasureError("band has fewer than two points");
    const auto& points = found->second;
    for (size_t i = 1; i < points.size(); ++i) {
        double f0 = points[i - 1].frequency, f1 = points[i].frequency;
        if ((f - f0) * (f - f1) <= 0.0 && f0 != f1)
            return points[i - 1].vctrl + (f - f0) / (f1 - f0) * (points[i].vctrl - points[i - 1].vctrl);
    }
    throw MeasureError("frequency outside the band's measured points");
}

namespace {

const double vctrl_low = 0.3, vctrl_high = 1.5;

// hmeas osc_wave FILE VDD T_FROM [MIN_CYCLES [MAX_DRIFT_PCT]]: one run's
// frequency and tank amplitude, and the supply power when the file holds
// i(vosc) and i(vbuf)
void run_wave(const Arguments& args, std::ostream& out) {
    if (args.size() < 3 || args.size() > 5)
        throw MeasureError("usage: hmeas osc_wave FILE VDD T_FROM [MIN_CYCLES [MAX_DRIFT_PCT]]");
    auto table = read_table(args[0]);
    double vdd = to_number(args[1]), t_from = to_number(args[2]);
    size_t min_cycles = args.size() >= 4 ? to_count(args[3]) : 20;
    if (min_cycles < 4) throw MeasureError("MIN_CYCLES must be at least 4");
    double max_drift = args.size() == 5 ? to_number(args[4]) / 100.0 : 1e-3;
    if (!(max_drift > 0.0)) throw MeasureError("MAX_DRIFT_PCT must be positive");
    const auto& t = table.time();
    auto result = oscillation(t, table.column("v(oscp)"), vdd / 2.0, t_from, min_cycles, max_drift);
    print_figure(out, "osc.freq_hz", result.frequency);
    print_figure(out, "osc.cycles", result.cycles);
    print_figure(out, "osc.drift_pct", result.drift * 100.0);

    std::vector<double> lp, ln;
    const auto& lp_all = table.column("v(lp)");
    const auto& ln_all = table.column("v(ln)");
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= t_from) {
            lp.push_back(lp_all[i]);
            ln.push_back(ln_all[i]);
        }
    print_figure(out, "osc.amplitude_v", differential_peak(lp, ln));

    bool has_supplies = false;
    for (const auto& name : table.names) has_supplies = has_supplies || name == "i(vosc)";
    if (has_supplies) {
        // Whole periods only, so the average holds no part cycle
        auto edges = crossings(t, table.column("v(oscp)"), vdd / 2.0, Edge::rise, 0.1 * vdd);
        std::vector<double> window;
        for (double edge : edges)
            if (edge >= t_from) window.push_back(edge);
        double begin = window.front(), end = window.back();
        double osc = -mean_between(t, table.column("i(vosc)"), begin, end) * vdd;
        double buffer = -mean_between(t, table.column("i(vbuf)"), begin, end) * vdd;
        print_figure(out, "osc.core_mw", osc * 1e3);
        print_figure(out, "osc.lcbuf_mw", buffer * 1e3);
        print_figure(out, "osc.power_mw", (osc + buffer) * 1e3);
    }
}

// hmeas osc_bands TABLE F0 BANDS: the band figures of a whole sweep. The lock
// band is the one of most margin, which is the one whose span is best centred
// on F0.
void run_bands(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas osc_bands TABLE F0 BANDS");
    auto table = band_table(read_table(args[0]));
    double f0 = to_number(args[1]);
    double count = to_number(args[2]);
    if (table.begin()->first != 0 || table.rbegin()->first + 1 != count)
        throw MeasureError("the table does not run from band 0 to band " + std::to_string(count - 1));
    auto spans = band_spans(table, vctrl_low, vctrl_high);
    auto margin = band_margin(spans, f0, 0.01);
    auto overlap = band_overlap(spans, f0);
    auto holding = bands_holding(spans, f0);
    if (holding.empty()) holding.push_back(margin.band);

    print_figure(out, "osc.band_margin_pct", margin.percent);
    print_figure(out, "osc.band_overlap_pct", overlap.percent);
    print_figure(out, "osc.worst_overlap_band", overlap.band);
    print_figure(out, "osc.lock_band", margin.band);
    print_figure(out, "osc.kvco_mhz_per_v", mean_gain(table, margin.band, vctrl_low, vctrl_high) * 1e-6);
    print_figure(out, "osc.kvco_peak_mhz_per_v", peak_gain(table, holding) * 1e-6);
    print_figure(out, "osc.bands_holding", static_cast<double>(holding.size()));
    double lowest = spans.front().low, highest = spans.front().high;
    for (const auto& span : spans) {
        lowest = std::min(lowest, span.low);
        highest = std::max(highest, span.high);
    }
    print_figure(out, "osc.fmin_ghz", lowest * 1e-9);
    print_figure(out, "osc.fmax_ghz", highest * 1e-9);
}

// hmeas osc_pick TABLE F0: bands whose span holds F0, one a line, for the gain
// sweep; the band of most margin alone when none does
void run_pick(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) throw MeasureError("usage: hmeas osc_pick TABLE F0");
    auto table = band_table(read_table(args[0]));
    double f0 = to_number(args[1]);
    auto spans = band_spans(table, vctrl_low, vctrl_high);
    auto holding = bands_holding(spans, f0);
    if (holding.empty()) holding.push_back(band_margin(spans, f0, 0.01).band);
    for (int band : holding) out << band << "\n";
}

// hmeas osc_nearest TABLE VCTRL F: the band nearest f at vctrl
void run_nearest(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas osc_nearest TABLE VCTRL F");
    auto table = band_table(read_table(args[0]));
    out << nearest_band(table, to_number(args[1]), to_number(args[2])) << "\n";
}

// hmeas osc_control TABLE BAND F: the control voltage giving f in the band
void run_control(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas osc_control TABLE BAND F");
    auto table = band_table(read_table(args[0]));
    double band = to_number(args[1]);
    if (band != static_cast<int>(band)) throw MeasureError("band must be whole");
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", control_for(table, static_cast<int>(band), to_number(args[2])));
    out << text << "\n";
}

// hmeas osc_gain TABLE BAND VCTRL: the table's local gain at a control voltage
void run_gain(const Arguments& args, std::ostream& out) {
    if (args.size() != 3) throw MeasureError("usage: hmeas osc_gain TABLE BAND VCTRL");
    auto table = band_table(read_table(args[0]));
    double band = to_number(args[1]);
    if (band != static_cast<int>(band)) throw MeasureError("band must be whole");
    print_figure(out, "osc.gain_mhz_per_v", local_gain(table, static_cast<int>(band), to_number(args[2])) * 1e-6);
}

// hmeas osc_fit TABLE BAND: twin parameters through 0.6, 0.9 and 1.2 V
void run_fit(const Arguments& args, std::ostream& out) {
    if (args.size() != 2) throw MeasureError("usage: hmeas osc_fit TABLE BAND");
    auto table = band_table(read_table(args[0]));
    double band = to_number(args[1]);
    if (band != static_cast<int>(band)) throw MeasureError("band must be whole");
    auto fit = tuning_fit(table, static_cast<int>(band), 0.9, 0.3);
    char text[128];
    std::snprintf(text, sizeof text, ".param twin_f0 = %.9g twin_kvco = %.9g twin_k2 = %.9g\n", fit.f0, fit.k1,
                  fit.k2);
    out << text;
}

// hmeas osc_stress VDD BITS FILE ...: the worst bank switch and tank device
// stress over the runs
void run_stress(const Arguments& args, std::ostream& out) {
    if (args.size() < 3) throw MeasureError("usage: hmeas osc_stress VDD BITS FILE ...");
    double vdd = to_number(args[0]);
    double bits = to_number(args[1]);
    if (bits < 1 || bits != std::floor(bits)) throw MeasureError("BITS must be a whole number");
    SwitchStress worst;
    double tank = 0.0;
    std::string where;
    for (size_t i = 2; i < args.size(); ++i) {
        auto table = read_table(args[i]);
        auto stress = switch_stress(table, static_cast<int>(bits));
        if (i == 2 || stress.worst > worst.worst) {
            where = args[i];
            worst.worst = stress.worst;
            worst.bit = stress.bit;
        }
        worst.plate_max = std::max(worst.plate_max, stress.plate_max);
        tank = std::max(tank, tank_stress(table, vdd));
    }
    std::cerr << "switch stress " << worst.worst << " V on bit " << worst.bit << " in " << where << "\n";
    print_figure(out, "osc.switch_stress_v", worst.worst);
    print_figure(out, "osc.plate_max_v", worst.plate_max);
    print_figure(out, "osc.tank_stress_v", tank);
}

RegisterCommand stress_command("osc_stress", run_stress, "osc_stress VDD BITS FILE ...");
RegisterCommand fit_command("osc_fit", run_fit, "osc_fit TABLE BAND");
RegisterCommand gain_command("osc_gain", run_gain, "osc_gain TABLE BAND VCTRL");
RegisterCommand nearest_command("osc_nearest", run_nearest, "osc_nearest TABLE VCTRL F");
RegisterCommand control_command("osc_control", run_control, "osc_control TABLE BAND F");
RegisterCommand wave_command("osc_wave", run_wave, "osc_wave FILE VDD T_FROM [MIN_CYCLES [MAX_DRIFT_PCT]]");
RegisterCommand bands_command("osc_bands", run_bands, "osc_bands TABLE F0 BANDS");
RegisterCommand pick_command("osc_pick", run_pick, "osc_pick TABLE F0");

}  // namespace
}  // namespace hammock
