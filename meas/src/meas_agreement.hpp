// ----------------------------------------------------------------------------
// meas_agreement.hpp : model against transistors on a frequency step
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace hammock {

// Both runs slew from the same relative error toward their own flip. The
// correction of period k is (f0 - fk) / f0, signed to be positive toward lock.
struct Agreement {
    size_t compared = 0;            // periods before the transistor run's crossing
    size_t decisions = 0;           // decisions whose effect is compared, one less
    long crossing = -1;             // first transistor period past its flip, -1 when none
    double transistor_total = 0.0;  // correction at the last compared period
    double model_total = 0.0;
    double total_err_pct = 0.0;     // difference of the totals, in percent of the transistor's
    double worst_err_pct = 0.0;     // largest difference of any compared period, same scale
};

// transistor_hz and model_hz hold one frequency a judged period, the first
// at the same relative error; flip_hz is the transistor run's own flip
Agreement compare_response(const std::vector<double>& transistor_hz, const std::vector<double>& model_hz,
                           double flip_hz);

// Frequencies of a `hammock_model predict` listing
std::vector<double> predicted_frequencies(const std::string& text, const std::string& origin);

}  // namespace hammock
