#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace measure {

enum class Direction { rising, falling };

// an edge counts only after the signal was beyond the level by this much on the other side
double default_hysteresis(double level);

std::vector<double> find_edges(const Trace& trace, double level, Direction direction, double hysteresis);

std::vector<double> edges_within(const std::vector<double>& edges, double from, double to);

struct ClockFigures {
    double frequency_hz;
    double duty_pct;
};

ClockFigures clock_figures(const std::vector<double>& rising, const std::vector<double>& falling);

struct PhaseSample {
    double reference_time;
    double error;
};

// every edge of either clock needs a partner within half a reference period, unless that
// half period reaches past the record's start or end, where its partner may lie
std::vector<PhaseSample> phase_samples(const std::vector<double>& reference, const std::vector<double>& feedback,
                                       double record_start, double record_end);

double held_error(const std::vector<PhaseSample>& samples, std::size_t cycles);

double mean_error(const std::vector<PhaseSample>& samples, std::size_t cycles);

// change of the mean error from the cycles before the last ones to the last ones, in magnitude
double settle_drift(const std::vector<PhaseSample>& samples, std::size_t cycles);

double lock_time(const std::vector<PhaseSample>& samples, double lock_limit, double release);

// the response to a phase step of one run, its times counted from the release
struct StepShape {
    double peak;
    double peak_time;
    double final_value;
    double settle_time;
};

// The peak is the largest |error| (the first on a tie). The run settles when it enters, for good,
// final +- 10 % of |peak|, the final value being the mean of the last 10 edges; the entry is
// interpolated between the last edge outside and the next.
StepShape step_shape(const std::vector<PhaseSample>& samples);

struct StepComparison {
    std::size_t edges;
    StepShape transistor;
    StepShape model;
    double cycle_difference;
    double cycle_pct;
    double peak_time_pct;
    double settle_time_pct;
    double worst_pct;
};

// both runs' reference edges paired in order, each pair within a quarter of the reference period
StepComparison compare_steps(const std::vector<PhaseSample>& transistor, const std::vector<PhaseSample>& model);

struct PulseFigures {
    std::size_t count;
    std::size_t fewest_points;
    double shortest;
    double longest;
};

// whole high pulses in the window, and the fewest time points any of them holds
PulseFigures pulse_figures(const Trace& trace, double level, double hysteresis, double from, double to);

double average_power(const Trace& current, double supply);

double tone_amplitude(const Trace& trace, double frequency);

double spur_dbc(double kvco, double amplitude, double reference_frequency);

double overlap_pct(double top, double bottom);

enum class Worst { max, min, absmax };

Worst parse_worst(const std::string& mode);

double worst(Worst mode, const std::vector<double>& values);

double slope(const Trace& trace);

double charge(const std::vector<Trace>& currents);

double zero_crossing(double x1, double y1, double x2, double y2);

double oscillator_gain(double below, double above, double step);

struct Settling {
    double time;
    double final_value;
};

Settling settling(const Trace& trace, double from, double tolerance);

}
