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

std::vector<PhaseSample> phase_samples(const std::vector<double>& reference, const std::vector<double>& feedback);

double held_error(const std::vector<PhaseSample>& samples, std::size_t cycles);

double mean_error(const std::vector<PhaseSample>& samples, std::size_t cycles);

double lock_time(const std::vector<PhaseSample>& samples, double lock_limit);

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
