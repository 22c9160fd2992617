#include "figures.hpp"

#include <algorithm>
#include <cmath>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

double integrate(const std::vector<double>& time, const std::vector<double>& values)
{
    double sum = 0.0;
    for (std::size_t k = 1; k < time.size(); ++k)
        sum += 0.5 * (values[k] + values[k - 1]) * (time[k] - time[k - 1]);
    return sum;
}

double span(const Trace& trace)
{
    if (trace.time.size() < 2 || !(trace.time.back() > trace.time.front()))
        throw MeasureError("window holds fewer than two samples");
    return trace.time.back() - trace.time.front();
}

}

double default_hysteresis(double level)
{
    return 0.1 * std::fabs(level);
}

std::vector<double> find_edges(const Trace& trace, double level, Direction direction, double hysteresis)
{
    if (hysteresis < 0.0)
        throw MeasureError("hysteresis must not be negative");

    // a falling edge is a rising edge of the negated signal
    double sign = direction == Direction::rising ? 1.0 : -1.0;
    double threshold = sign * level;

    std::vector<double> edges;
    bool armed = false;
    for (std::size_t k = 0; k < trace.time.size(); ++k) {
        double v = sign * trace.value[k];
        if (v < threshold && threshold - v >= hysteresis) {
            armed = true;
        } else if (armed && v >= threshold) {
            double v0 = sign * trace.value[k - 1];
            double t0 = trace.time[k - 1];
            double t1 = trace.time[k];
            edges.push_back(t0 + (threshold - v0) * (t1 - t0) / (v - v0));
            armed = false;
        }
    }
    return edges;
}

std::vector<double> edges_within(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= from && t <= to)
            inside.push_back(t);
    return inside;
}

ClockFigures clock_figures(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 4)
        throw MeasureError("found " + std::to_string(rising.size()) + " rising edges, need at least 4");

    std::size_t cycles = rising.size() - 1;
    double period = (rising.back() - rising.front()) / cycles;

    // high time of each whole cycle
    double high = 0.0;
    for (std::size_t i = 0; i < cycles; ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (fall == falling.end() || *fall >= rising[i + 1])
            throw MeasureError("no falling edge between rising edges at " + format_number(rising[i]) +
                               " s and " + format_number(rising[i + 1]) + " s");
        high += *fall - rising[i];
    }

    return ClockFigures{1.0 / period, 100.0 * (high / cycles) / period};
}

std::vector<PhaseSample> phase_samples(const std::vector<double>& reference, const std::vector<double>& feedback,
                                       double record_start, double record_end)
{
    if (reference.size() < 2)
        throw MeasureError("found " + std::to_string(reference.size()) + " reference edges, need at least 2");
    if (feedback.empty())
        throw MeasureError("found no feedback edges");
    double period = (reference.back() - reference.front()) / (reference.size() - 1);
    double reach = 0.5 * period;
    auto inside = [&](double t) { return t - reach >= record_start && t + reach <= record_end; };

    // nearest feedback edge to each reference edge
    std::vector<PhaseSample> samples;
    std::vector<bool> taken(feedback.size(), false);
    for (double t : reference) {
        auto after = std::lower_bound(feedback.begin(), feedback.end(), t);
        auto nearest = after;
        if (after == feedback.end() || (after != feedback.begin() && t - *(after - 1) < *after - t))
            nearest = after - 1;
        double error = *nearest - t;
        if (std::fabs(error) <= reach) {
            taken[nearest - feedback.begin()] = true;
            samples.push_back(PhaseSample{t, error});
        } else if (inside(t)) {
            throw MeasureError("reference edge at " + format_number(t) +
                               " s has no feedback edge within half a reference period (nearest at " +
                               format_number(*nearest) + " s)");
        }
    }

    // a feedback edge that no reference edge took is an extra or a lone edge
    for (std::size_t k = 0; k < feedback.size(); ++k)
        if (!taken[k] && inside(feedback[k]))
            throw MeasureError("feedback edge at " + format_number(feedback[k]) +
                               " s is not the nearest to any reference edge within half a reference period");
    if (samples.empty())
        throw MeasureError("no reference edge has a feedback edge within half a reference period");
    return samples;
}

namespace {

double mean_over(const std::vector<PhaseSample>& samples, std::size_t first, std::size_t count)
{
    double sum = 0.0;
    for (std::size_t k = first; k < first + count; ++k)
        sum += samples[k].error;
    return sum / count;
}

void need_samples(const std::vector<PhaseSample>& samples, std::size_t cycles)
{
    if (cycles == 0 || samples.size() < cycles)
        throw MeasureError(std::to_string(samples.size()) + " reference edges have a feedback partner, need " +
                           std::to_string(cycles));
}

}

double held_error(const std::vector<PhaseSample>& samples, std::size_t cycles)
{
    need_samples(samples, cycles);
    double held = 0.0;
    for (std::size_t k = samples.size() - cycles; k < samples.size(); ++k)
        held = std::max(held, std::fabs(samples[k].error));
    return held;
}

double mean_error(const std::vector<PhaseSample>& samples, std::size_t cycles)
{
    need_samples(samples, cycles);
    return mean_over(samples, samples.size() - cycles, cycles);
}

double settle_drift(const std::vector<PhaseSample>& samples, std::size_t cycles)
{
    need_samples(samples, 2 * cycles);
    std::size_t last = samples.size() - cycles;
    return std::fabs(mean_over(samples, last, cycles) - mean_over(samples, last - cycles, cycles));
}

double lock_time(const std::vector<PhaseSample>& samples, double lock_limit, double release)
{
    if (samples.empty())
        throw MeasureError("no reference edge has a feedback partner");
    auto above = [lock_limit](const PhaseSample& sample) { return std::fabs(sample.error) >= lock_limit; };

    auto last_above = std::find_if(samples.rbegin(), samples.rend(), above);
    if (last_above == samples.rbegin())
        throw MeasureError("not locked: phase error at the last reference edge (" +
                           format_number(samples.back().reference_time) + " s) is " +
                           format_number(samples.back().error * 1e12) + " ps, limit " +
                           format_number(lock_limit * 1e12) + " ps");
    double locked = last_above == samples.rend() ? samples.front().reference_time : last_above.base()->reference_time;
    if (locked < release)
        throw MeasureError("lock at " + format_number(locked) + " s comes before the release at " +
                           format_number(release) + " s");
    return locked - release;
}

StepShape step_shape(const std::vector<PhaseSample>& samples)
{
    const std::size_t last = 10;
    if (samples.size() < 2 * last)
        throw MeasureError(std::to_string(samples.size()) + " reference edges, need " + std::to_string(2 * last) +
                           " for a step response");

    // peak
    std::size_t peak = 0;
    for (std::size_t k = 1; k < samples.size(); ++k)
        if (std::fabs(samples[k].error) > std::fabs(samples[peak].error))
            peak = k;
    StepShape shape{samples[peak].error, samples[peak].reference_time, mean_over(samples, samples.size() - last, last),
                    0.0};
    double band = 0.1 * std::fabs(shape.peak);
    if (!(band > 0.0))
        throw MeasureError("every error is 0, so the step has no peak");

    // last edge outside the band
    auto outside = [&](std::size_t k) { return std::fabs(samples[k].error - shape.final_value) > band; };
    if (outside(samples.size() - 1))
        throw MeasureError("not settled: the error at the last reference edge (" +
                           format_number(samples.back().reference_time) + " s) is " +
                           format_number(samples.back().error) + " s, outside " + format_number(shape.final_value) +
                           " +- " + format_number(band) + " s");
    std::size_t k = samples.size() - 1;
    while (k > 0 && !outside(k - 1))
        --k;
    if (k == 0) {
        shape.settle_time = samples.front().reference_time;
        return shape;
    }

    // entry through the near side of the band
    const PhaseSample& before = samples[k - 1];
    const PhaseSample& after = samples[k];
    double edge = shape.final_value + (before.error > shape.final_value ? band : -band);
    shape.settle_time = before.reference_time + (edge - before.error) * (after.reference_time - before.reference_time) /
                                                    (after.error - before.error);
    return shape;
}

StepComparison compare_steps(const std::vector<PhaseSample>& transistor, const std::vector<PhaseSample>& model)
{
    if (transistor.size() != model.size())
        throw MeasureError("the transistor run has " + std::to_string(transistor.size()) +
                           " reference edges and the model " + std::to_string(model.size()));
    if (transistor.size() < 2)
        throw MeasureError("fewer than two reference edges to compare");
    double period = (transistor.back().reference_time - transistor.front().reference_time) / (transistor.size() - 1);

    // edge by edge
    StepComparison comparison{};
    comparison.edges = transistor.size();
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        double shift = model[k].reference_time - transistor[k].reference_time;
        if (!(std::fabs(shift) <= 0.25 * period))
            throw MeasureError("reference edge " + std::to_string(k + 1) + " lies at " +
                               format_number(transistor[k].reference_time) + " s after release on transistors and " +
                               format_number(model[k].reference_time) +
                               " s in the model, more than a quarter period apart");
        comparison.cycle_difference =
            std::max(comparison.cycle_difference, std::fabs(model[k].error - transistor[k].error));
    }

    // peak and settling of each
    comparison.transistor = step_shape(transistor);
    comparison.model = step_shape(model);
    if (!(comparison.transistor.peak_time > 0.0 && comparison.transistor.settle_time > 0.0))
        throw MeasureError("the transistor run peaks or settles at or before its release");

    comparison.cycle_pct = 100.0 * comparison.cycle_difference / std::fabs(comparison.transistor.peak);
    comparison.peak_time_pct = 100.0 * std::fabs(comparison.model.peak_time - comparison.transistor.peak_time) /
                               comparison.transistor.peak_time;
    comparison.settle_time_pct = 100.0 * std::fabs(comparison.model.settle_time - comparison.transistor.settle_time) /
                                 comparison.transistor.settle_time;
    comparison.worst_pct = std::max({comparison.cycle_pct, comparison.peak_time_pct, comparison.settle_time_pct});
    return comparison;
}

PulseFigures pulse_figures(const Trace& trace, double level, double hysteresis, double from, double to)
{
    std::vector<double> rising = edges_within(find_edges(trace, level, Direction::rising, hysteresis), from, to);
    std::vector<double> falling = edges_within(find_edges(trace, level, Direction::falling, hysteresis), from, to);

    // a pulse is a rising edge and the next falling edge, both in the window
    PulseFigures figures{0, 0, 0.0, 0.0};
    for (double rise : rising) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rise);
        if (fall == falling.end())
            break;
        auto first = std::lower_bound(trace.time.begin(), trace.time.end(), rise);
        auto last = std::upper_bound(trace.time.begin(), trace.time.end(), *fall);
        std::size_t points = static_cast<std::size_t>(last - first);
        double width = *fall - rise;
        if (figures.count == 0) {
            figures = PulseFigures{1, points, width, width};
        } else {
            ++figures.count;
            figures.fewest_points = std::min(figures.fewest_points, points);
            figures.shortest = std::min(figures.shortest, width);
            figures.longest = std::max(figures.longest, width);
        }
    }
    if (figures.count == 0)
        throw MeasureError("no whole pulse above " + format_number(level) + " V in the window " +
                           format_number(from) + " to " + format_number(to) + " s");
    return figures;
}

double average_power(const Trace& current, double supply)
{
    // a source from its node to ground delivers -V x i, since ngspice counts its current into the node
    std::vector<double> delivered;
    for (double i : current.value)
        delivered.push_back(-supply * i);
    return integrate(current.time, delivered) / span(current);
}

double tone_amplitude(const Trace& trace, double frequency)
{
    if (!(frequency > 0.0))
        throw MeasureError("tone frequency must be positive");

    // last whole periods of the window
    double periods = std::floor(span(trace) * frequency * (1.0 + 1e-9));
    if (periods < 1.0)
        throw MeasureError("window of " + format_number(span(trace)) + " s is shorter than one period at " +
                           format_number(frequency) + " Hz");
    double end = trace.time.back();
    double start = std::max(trace.time.front(), end - periods / frequency);
    Trace whole = window(trace, start, end);
    double duration = end - start;

    // a settling control voltage ramps, and a ramp leaks slope / (pi f) into the tone, so the
    // least-squares line comes off first
    double mean = integrate(whole.time, whole.value) / duration;
    double ramp = slope(whole);
    double centre = 0.5 * (start + end);
    std::vector<double> in_phase;
    std::vector<double> quadrature;
    for (std::size_t k = 0; k < whole.time.size(); ++k) {
        double angle = 2.0 * pi * frequency * (whole.time[k] - start);
        double rest = whole.value[k] - mean - ramp * (whole.time[k] - centre);
        in_phase.push_back(rest * std::cos(angle));
        quadrature.push_back(rest * std::sin(angle));
    }
    double a = 2.0 / duration * integrate(whole.time, in_phase);
    double b = 2.0 / duration * integrate(whole.time, quadrature);
    double amplitude = std::hypot(a, b);

    // ngspice writes ten digits, so anything below that is rounding and has no level
    double largest = 0.0;
    for (double v : whole.value)
        largest = std::max(largest, std::fabs(v));
    if (amplitude <= 1e-10 * largest)
        throw MeasureError("ripple at " + format_number(frequency) + " Hz is below the resolution of the data");
    return amplitude;
}

double spur_dbc(double kvco, double amplitude, double reference_frequency)
{
    if (!(kvco > 0.0) || !(reference_frequency > 0.0))
        throw MeasureError("oscillator gain and reference frequency must be positive");
    if (!(amplitude > 0.0))
        throw MeasureError("ripple amplitude is zero, the spur has no level");

    // narrow-band FM: sideband = modulation index / 2 = Kvco A1 / (2 fref)
    return 20.0 * std::log10(kvco * amplitude / (2.0 * reference_frequency));
}

double overlap_pct(double top, double bottom)
{
    if (!(top > 0.0) || !(bottom > 0.0))
        throw MeasureError("band frequencies must be positive");
    return 100.0 * (top - bottom) / bottom;
}

Worst parse_worst(const std::string& mode)
{
    if (mode == "max")
        return Worst::max;
    if (mode == "min")
        return Worst::min;
    if (mode == "absmax")
        return Worst::absmax;
    throw MeasureError("worst mode '" + mode + "' is not max, min or absmax");
}

double worst(Worst mode, const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no values to pick the worst from");

    double pick = values.front();
    for (double v : values) {
        switch (mode) {
        case Worst::max:
            pick = std::max(pick, v);
            break;
        case Worst::min:
            pick = std::min(pick, v);
            break;
        case Worst::absmax:
            // on equal magnitudes the positive value wins, so the order of the list does not matter
            if (std::fabs(v) > std::fabs(pick) || (std::fabs(v) == std::fabs(pick) && v > pick))
                pick = v;
            break;
        }
    }
    return pick;
}

double slope(const Trace& trace)
{
    double width = span(trace);
    double centre = 0.5 * (trace.time.front() + trace.time.back());

    // least squares in continuous time over the linearly interpolated signal, so dense
    // samples around pump pulses carry no extra weight; exact for a piecewise linear signal
    double moment = 0.0;
    for (std::size_t k = 1; k < trace.time.size(); ++k) {
        double h = trace.time[k] - trace.time[k - 1];
        double u0 = trace.time[k - 1] - centre;
        double u1 = trace.time[k] - centre;
        double v0 = trace.value[k - 1];
        double v1 = trace.value[k];
        moment += h / 6.0 * (u0 * (2.0 * v0 + v1) + u1 * (v0 + 2.0 * v1));
    }
    return moment / (width * width * width / 12.0);
}


double charge(const std::vector<Trace>& currents)
{
    // Q = integral of the summed currents; on one time grid the trapezoidal sums add
    double total = 0.0;
    for (const Trace& current : currents)
        total += integrate(current.time, current.value);
    return total;
}

double zero_crossing(double x1, double y1, double x2, double y2)
{
    if (y1 == y2)
        throw MeasureError("both points have the value " + format_number(y1) + ", the line has no zero crossing");

    // y = y1 + (y2 - y1) (x - x1) / (x2 - x1) solved for y = 0
    return x1 - y1 * (x2 - x1) / (y2 - y1);
}

double oscillator_gain(double below, double above, double step)
{
    if (!(step > 0.0))
        throw MeasureError("control step must be positive");
    return (above - below) / step;
}

Settling settling(const Trace& trace, double from, double tolerance)
{
    if (!(tolerance > 0.0 && tolerance < 1.0))
        throw MeasureError("tolerance " + format_number(tolerance) + " is not a fraction between 0 and 1");
    double final_value = trace.value.back();
    double band = tolerance * std::fabs(final_value);
    if (!(band > 0.0))
        throw MeasureError("final value is 0, so a band relative to it has no width");
    auto outside = [&](double v) { return std::fabs(v - final_value) > band; };

    // a record still moving in its last 5 % has not shown its final value
    double start = trace.time.front();
    double end = trace.time.back();
    Trace tail = window(trace, end - 0.05 * (end - start), end);
    for (std::size_t k = 0; k < tail.time.size(); ++k)
        if (outside(tail.value[k]))
            throw MeasureError("not settled: at " + format_number(tail.time[k]) + " s, in the last 5 % of the record, " +
                               format_number(tail.value[k]) + " is outside " + format_number(final_value) + " +- " +
                               format_number(band));

    // last sample outside the band, then the entry through its near edge
    Trace after = window(trace, from, end);
    std::size_t k = after.time.size() - 1;
    while (k > 0 && !outside(after.value[k - 1]))
        --k;
    if (k == 0)
        return Settling{0.0, final_value};
    double t0 = after.time[k - 1];
    double t1 = after.time[k];
    double v0 = after.value[k - 1];
    double v1 = after.value[k];
    double edge = v0 > final_value ? final_value + band : final_value - band;
    return Settling{t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - from, final_value};
}

}
