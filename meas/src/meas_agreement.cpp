// ----------------------------------------------------------------------------
// meas_agreement.cpp : model against transistors on a frequency step
// ----------------------------------------------------------------------------
#include "meas_agreement.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include "command.hpp"
#include "meas_lock.hpp"
#include "wave.hpp"

namespace hammock {

// The comparison stops before the transistor run crosses its flip. Past it
// both runs dither about their own flip, so their totals agree whatever the
// model's step, and only the slew can show a wrong gain.
Agreement compare_response(const std::vector<double>& transistor_hz, const std::vector<double>& model_hz,
                           double flip_hz) {
    if (transistor_hz.size() != model_hz.size())
        throw MeasureError("the model predicts " + std::to_string(model_hz.size()) + " periods for " +
                           std::to_string(transistor_hz.size()) + " judged ones");
    if (!(flip_hz > 0.0)) throw MeasureError("flip frequency must be positive");
    for (double freq : transistor_hz)
        if (!(freq > 0.0)) throw MeasureError("a transistor period has no frequency");
    for (double freq : model_hz)
        if (!(freq > 0.0)) throw MeasureError("a predicted period has no frequency");

    Agreement agreement;
    if (transistor_hz.empty() || transistor_hz[0] == flip_hz) throw MeasureError("the run starts at its flip");
    double sign = transistor_hz[0] > flip_hz ? 1.0 : -1.0;
    size_t end = transistor_hz.size();
    for (size_t k = 1; k < transistor_hz.size(); ++k)
        if ((transistor_hz[k] - flip_hz) * sign < 0.0) {
            agreement.crossing = static_cast<long>(k);
            end = k;
            break;
        }
    if (end < 2) throw MeasureError("the transistor run crossed its flip in its first judged period");
    agreement.compared = end;
    agreement.decisions = end - 1;

    auto correction = [sign](const std::vector<double>& hz, size_t k) { return sign * (hz[0] - hz[k]) / hz[0]; };
    agreement.transistor_total = correction(transistor_hz, end - 1);
    agreement.model_total = correction(model_hz, end - 1);
    if (!(agreement.transistor_total > 0.0))
        throw MeasureError("the transistor run did not move toward its flip before crossing it");

    double worst = 0.0;
    for (size_t k = 1; k < end; ++k)
        worst = std::max(worst, std::fabs(correction(model_hz, k) - correction(transistor_hz, k)));
    agreement.total_err_pct =
        std::fabs(agreement.model_total - agreement.transistor_total) / agreement.transistor_total * 100.0;
    agreement.worst_err_pct = worst / agreement.transistor_total * 100.0;
    return agreement;
}

// Lines "period INDEX FREQ_HZ DECISION", indices from 0 in order
std::vector<double> predicted_frequencies(const std::string& text, const std::string& origin) {
    std::vector<double> frequencies;
    std::istringstream lines(text);
    std::string line;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        if (fields.size() != 4 || fields[0] != "period") throw MeasureError(where + "not a period line");
        if (to_count(fields[1]) != frequencies.size()) throw MeasureError(where + "period out of order");
        double freq = to_number(fields[2]);
        if (!(freq > 0.0)) throw MeasureError(where + "frequency must be positive");
        if (fields[3] != "0" && fields[3] != "1") throw MeasureError(where + "decision must be 0 or 1");
        frequencies.push_back(freq);
    }
    if (frequencies.empty()) throw MeasureError(origin + ": no predicted period");
    return frequencies;
}

namespace {

// hmeas agreement FILE VDD SKIP PREDICTION: the transistor run's judged
// periods against the model's prediction from the same relative error
void run_agreement(const Arguments& args, std::ostream& out) {
    if (args.size() != 4) throw MeasureError("usage: hmeas agreement FILE VDD SKIP PREDICTION");
    auto table = read_table(args[0]);
    double level = to_number(args[1]) / 2.0;
    size_t skip = to_count(args[2]);
    std::ifstream file(args[3]);
    if (!file) throw MeasureError("cannot open " + args[3]);
    std::ostringstream text;
    text << file.rdbuf();
    auto model_hz = predicted_frequencies(text.str(), args[3]);

    auto periods = reference_periods(table.time(), table.column("v(ckr)"), table.column("v(up)"),
                                     table.column("v(dn)"), table.column("v(vctrl)"), nullptr, level);
    auto flip = find_flip(periods, skip);
    if (flip.side != 0) throw MeasureError("the transistor run's decisions never turned");

    // Decision i judges period i - 1, so the judged periods end one early
    std::vector<double> transistor_hz;
    for (size_t i = skip + 1; i < periods.size(); ++i) transistor_hz.push_back(32.0 / periods[i - 1].length);
    auto agreement = compare_response(transistor_hz, model_hz, 32.0 / flip.flip);

    print_figure(out, "loop.model_err_pct", agreement.worst_err_pct);
    print_figure(out, "loop.model_total_err_pct", agreement.total_err_pct);
    print_figure(out, "loop.model_compared_periods", static_cast<double>(agreement.compared));
    print_figure(out, "loop.model_decisions", static_cast<double>(agreement.decisions));
    print_figure(out, "loop.model_transistor_slew_pct", agreement.transistor_total * 100.0);
    print_figure(out, "loop.model_slew_pct", agreement.model_total * 100.0);
}

RegisterCommand agreement_command("agreement", run_agreement, "agreement FILE VDD SKIP PREDICTION");

}  // namespace
}  // namespace hammock
