// ----------------------------------------------------------------------------
// meas_osc.hpp : oscillator frequency, bands and gain
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "wave.hpp"

namespace hammock {

// One settled transient run of the oscillator
struct Oscillation {
    double frequency = 0.0;   // from the rising edges of the buffered clock
    double cycles = 0.0;      // whole periods measured
    double drift = 0.0;       // relative change of the period, second half against first
    double amplitude = 0.0;   // differential peak of the tank
};

// Frequency from rising edges at level, after t_from, over an even number of
// periods; fails with fewer than min_cycles periods or with a period that
// still drifts by more than max_drift.
Oscillation oscillation(const std::vector<double>& t, const std::vector<double>& clock, double level,
                        double t_from, size_t min_cycles, double max_drift);

// Tank amplitude, (max - min) / 2 of LP - LN over the trace
double differential_peak(const std::vector<double>& lp, const std::vector<double>& ln);

// Mean of a supply current over [begin, end), trapezoidal
double mean_between(const std::vector<double>& t, const std::vector<double>& v, double begin,
                    double end);

struct BandPoint {
    double vctrl = 0.0;
    double frequency = 0.0;
};

// Band number to its points, each band sorted by vctrl
using BandTable = std::map<int, std::vector<BandPoint>>;

// From a table with columns band, vctrl and freq_hz; fails on a fractional or
// negative band, a frequency that is not positive, or a repeated point.
BandTable band_table(const Table& table);

// Frequencies at the two ends of the control range
struct BandSpan {
    int band = 0;
    double low = 0.0;    // lower of f(vctrl_low) and f(vctrl_high)
    double high = 0.0;   // higher of the two
};

// Every band must have points at both ends of the range (within 1 mV).
std::vector<BandSpan> band_spans(const BandTable& table, double vctrl_low, double vctrl_high);

struct BandMargin {
    int band = -1;
    double percent = 0.0;   // of f0; negative when no band holds f0 +- tolerance
};

// Largest margin by which f0 (1 -+ tolerance) lies inside one band's span:
// min(f0 (1 - tolerance) - low, high - f0 (1 + tolerance)) / f0 * 100.
// Ties go to the lower band.
BandMargin band_margin(const std::vector<BandSpan>& spans, double f0, double tolerance);

// Least overlap of numerically adjacent bands, percent of f0, negative for a
// gap. The bands must be contiguous.
struct BandOverlap {
    int band = -1;          // lower band of the worst pair
    double percent = 0.0;
};
BandOverlap band_overlap(const std::vector<BandSpan>& spans, double f0);

// Mean gain over the range, (f(high) - f(low)) / (high - low), signed
double mean_gain(const BandTable& table, int band, double vctrl_low, double vctrl_high);

// Largest |df/dvctrl| between neighbouring points of the given bands
double peak_gain(const BandTable& table, const std::vector<int>& bands);

// Bands whose span holds f0
std::vector<int> bands_holding(const std::vector<BandSpan>& spans, double f0);

// Loop presets: the band whose frequency at vctrl is nearest f, and the
// control voltage that gives f in a band, interpolated between its points.
// The latter fails when f lies outside the band's measured points.
int nearest_band(const BandTable& table, double vctrl, double f);

// df/dvctrl of the band's segment that holds vctrl, the end segments extended
double local_gain(const BandTable& table, int band, double vctrl);
double control_for(const BandTable& table, int band, double f);

// Largest voltage across any two terminals of the bank switches in one run.
// Bit k's switch has its plates on v(xosc.aK) and v(xosc.nK), its gate on
// v(bK) and its body on VSS (0 V).
struct SwitchStress {
    double worst = 0.0;       // largest difference of any two terminals
    double plate_max = 0.0;   // highest plate voltage
    int bit = -1;             // bit of the worst difference
};

SwitchStress switch_stress(const Table& table, int bits);

// Largest voltage across any two of LP, LN, VDD and VSS over one run: the
// cross-coupled pairs, the tail and the varactors all sit between them
double tank_stress(const Table& table, double vdd);

// Quadratic f = f0 + k1 (v - centre) + k2 (v - centre)^2 through the band's
// points at centre - span, centre and centre + span (the behavioural twin's law)
struct TuningFit {
    double f0 = 0.0, k1 = 0.0, k2 = 0.0;
};
TuningFit tuning_fit(const BandTable& table, int band, double centre, double span);

}  // namespace hammock
