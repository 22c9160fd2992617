#include "tests/measure/signals.hpp"

#include <algorithm>
#include <cstdio>
#include <random>
#include <stdexcept>

namespace signals {

namespace {

// raw mt19937 output is fixed by the standard, unlike its distributions
double unit(std::mt19937& generator)
{
    return generator() / 4294967296.0;
}

// a last step far shorter than the others would print as a repeated time
void finish(std::vector<double>& grid, double stop, double shortest)
{
    if (!grid.empty() && stop - grid.back() < 0.5 * shortest)
        grid.pop_back();
    grid.push_back(stop);
}

}

std::vector<double> uneven_grid(double start, double stop, std::vector<double> busy_times, double zone,
                                double fine_step, double coarse_step, unsigned seed)
{
    std::sort(busy_times.begin(), busy_times.end());
    std::mt19937 generator(seed);
    std::vector<double> grid;
    for (double t = start; t < stop;) {
        grid.push_back(t);
        auto next = std::lower_bound(busy_times.begin(), busy_times.end(), t - zone);
        double step;
        if (next != busy_times.end() && *next - zone <= t) {
            step = fine_step * (0.2 + 0.8 * unit(generator));
        } else {
            step = coarse_step * (0.25 + 0.75 * unit(generator));
            if (next != busy_times.end())
                step = std::max(std::min(step, *next - zone - t), 0.2 * fine_step);
        }
        t += step;
    }
    finish(grid, stop, 0.2 * fine_step);
    return grid;
}

std::vector<double> random_grid(double start, double stop, double min_step, double max_step, unsigned seed)
{
    std::mt19937 generator(seed);
    std::vector<double> grid;
    for (double t = start; t < stop; t += min_step + (max_step - min_step) * unit(generator))
        grid.push_back(t);
    finish(grid, stop, min_step);
    return grid;
}

double pulse_train(const std::vector<double>& starts, const PulseShape& shape, double t)
{
    auto after = std::upper_bound(starts.begin(), starts.end(), t);
    if (after == starts.begin())
        return shape.low;
    double phase = t - *(after - 1);
    double swing = shape.high - shape.low;

    if (phase < shape.ramp)
        return shape.low + swing * phase / shape.ramp;
    if (phase < shape.high_time)
        return shape.high;
    if (phase < shape.high_time + shape.ramp)
        return shape.high - swing * (phase - shape.high_time) / shape.ramp;
    return shape.low;
}

std::vector<double> periodic_starts(double delay, double period, int count)
{
    std::vector<double> starts;
    for (int k = 0; k < count; ++k)
        starts.push_back(delay + k * period);
    return starts;
}

void write_waveform(const std::string& path, const std::vector<std::string>& names, const std::vector<double>& time,
                    const std::vector<std::vector<double>>& columns)
{
    write_table(path, "time", names, time, columns);
}

void write_table(const std::string& path, const std::string& scale, const std::vector<std::string>& names,
                 const std::vector<double>& scale_values, const std::vector<std::vector<double>>& columns)
{
    const std::vector<double>& time = scale_values;
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);

    // same layout as ngspice wrdata with wr_vecnames and wr_singlescale
    std::fprintf(file, " %-17s", scale.c_str());
    for (const std::string& name : names)
        std::fprintf(file, " %-17s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t k = 0; k < time.size(); ++k) {
        std::fprintf(file, " %.12e", time[k]);
        for (const auto& column : columns)
            std::fprintf(file, " %.12e", column[k]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

}
