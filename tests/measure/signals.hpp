#pragma once

#include <string>
#include <vector>

namespace signals {

// random steps, fine within zone of each busy time and coarse elsewhere, as a simulator's around edges
std::vector<double> uneven_grid(double start, double stop, std::vector<double> busy_times, double zone,
                                double fine_step, double coarse_step, unsigned seed);

std::vector<double> random_grid(double start, double stop, double min_step, double max_step, unsigned seed);

// trapezoidal pulses, each starting its rising ramp at a start time; low before the first
struct PulseShape {
    double low;
    double high;
    double ramp;
    double high_time;
};

double pulse_train(const std::vector<double>& starts, const PulseShape& shape, double t);

std::vector<double> periodic_starts(double delay, double period, int count);

template <typename Shape>
std::vector<double> sample(const std::vector<double>& grid, Shape shape)
{
    std::vector<double> values;
    for (double t : grid)
        values.push_back(shape(t));
    return values;
}

void write_waveform(const std::string& path, const std::vector<std::string>& names, const std::vector<double>& time,
                    const std::vector<std::vector<double>>& columns);

// a DC sweep or a noise spectrum, its first column named scale
void write_table(const std::string& path, const std::string& scale, const std::vector<std::string>& names,
                 const std::vector<double>& scale_values, const std::vector<std::vector<double>>& columns);

}
