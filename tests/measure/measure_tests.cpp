#include "measure/command.hpp"
#include "measure/figures.hpp"
#include "tests/harness.hpp"
#include "tests/measure/signals.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

// a failing case stays in the run and is listed here with its reason, so it does not fail the run
const std::map<std::string, std::string> known_misses = {};

const double pi = 3.14159265358979323846;

std::string cases_folder = "tests/cases/measure";
std::string scratch_folder = "build/tests/measure";

using harness::Result;

Result run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    int code = measure::run_command(arguments, out, err);
    return Result{code, out.str(), err.str()};
}

std::vector<double> figures_named(const Result& result, const std::string& name)
{
    return harness::figures_named(result, name, measure::parse_number);
}

double figure(const Result& result, const std::string& name)
{
    return harness::figure(result, name, measure::parse_number);
}

std::string case_file(const std::string& name)
{
    return cases_folder + "/" + name;
}

std::string scratch_file(const std::string& name)
{
    return scratch_folder + "/" + name;
}

class Check {
public:
    std::vector<std::string> problems;

    void near(const std::string& what, double value, double expected, double tolerance)
    {
        if (!(std::fabs(value - expected) <= tolerance))
            problems.push_back(what + ": " + measure::format_number(value) + ", expected " +
                               measure::format_number(expected) + " within " + measure::format_number(tolerance));
    }

    void holds(const std::string& what, bool condition)
    {
        if (!condition)
            problems.push_back(what);
    }

    void fails(const std::string& what, const Result& result, const std::string& message_part = "")
    {
        if (result.code == 0)
            problems.push_back(what + ": exit 0, expected a failure");
        if (result.err.empty())
            problems.push_back(what + ": no message on stderr");
        if (!result.out.empty())
            problems.push_back(what + ": printed on stdout: " + result.out);
        if (!message_part.empty() && result.err.find(message_part) == std::string::npos)
            problems.push_back(what + ": message lacks '" + message_part + "': " + result.err);
    }
};

// clocks
const double clock_ramp = 40e-12;
const double clock_period = 1.0 / 600e6;

std::string write_clock_600mhz()
{
    std::vector<double> starts = signals::periodic_starts(0.3e-9, clock_period, 60);
    std::vector<double> busy = starts;
    for (double s : starts)
        busy.push_back(s + 0.4 * clock_period);
    std::vector<double> grid = signals::uneven_grid(0.0, 100e-9, busy, 100e-12, 15e-12, 150e-12, 11);
    signals::PulseShape shape{0.0, 1.2, clock_ramp, 0.4 * clock_period};
    std::vector<double> clock = signals::sample(grid, [&](double t) { return signals::pulse_train(starts, shape, t); });

    std::string path = scratch_file("clock_600mhz.txt");
    signals::write_waveform(path, {"v(clk)"}, grid, {clock});
    return path;
}

void clock_frequency_and_duty(Check& check)
{
    std::string path = write_clock_600mhz();
    Result result = run({"frequency", path, "--signal", "v(clk)", "--level", "0.6"});
    check.near("frequency_mhz", figure(result, "frequency_mhz"), 600.0, 0.6);
    check.near("frequency_duty_pct", figure(result, "frequency_duty_pct"), 40.0, 0.2);

    Result named = run({"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--prefix", "ring_low"});
    check.near("ring_low_mhz", figure(named, "ring_low_mhz"), 600.0, 0.6);
}

void clock_rising_and_falling_edges(Check& check)
{
    std::string path = write_clock_600mhz();
    std::vector<double> rising = figures_named(run({"edges", path, "--signal", "v(clk)", "--level", "0.6"}), "edge");
    std::vector<double> falling =
        figures_named(run({"edges", path, "--signal", "v(clk)", "--level", "0.6", "--falling"}), "edge");

    check.holds("60 rising edges, got " + std::to_string(rising.size()), rising.size() == 60);
    check.holds("60 falling edges, got " + std::to_string(falling.size()), falling.size() == 60);
    for (std::size_t k = 0; k < rising.size() && k < 60; ++k)
        check.near("rising edge " + std::to_string(k), rising[k], 0.3e-9 + k * clock_period + 0.5 * clock_ramp, 0.1e-12);
    for (std::size_t k = 0; k < falling.size() && k < 60; ++k)
        check.near("falling edge " + std::to_string(k), falling[k],
                   0.3e-9 + (k + 0.4) * clock_period + 0.5 * clock_ramp, 0.1e-12);
}

void clock_edges_in_window(Check& check)
{
    std::string path = write_clock_600mhz();
    Result result = run({"edges", path, "--signal", "v(clk)", "--level", "0.6", "--from", "10e-9", "--to", "20e-9"});
    std::vector<double> edges = figures_named(result, "edge");

    // rising crossings at 0.32 ns + k x 1.6667 ns, k = 6 to 11 inside 10 to 20 ns
    check.holds("6 edges in 10 to 20 ns, got " + std::to_string(edges.size()), edges.size() == 6);
    if (!edges.empty())
        check.near("first edge in window", edges.front(), 0.32e-9 + 6 * clock_period, 0.1e-12);
}

void frequency_in_window(Check& check)
{
    // 20 cycles at 300 MHz, then 30 at 600 MHz with 40 % duty from 67 ns on
    double slow_period = 2 * clock_period;
    std::vector<double> starts = signals::periodic_starts(0.3e-9, slow_period, 20);
    for (double s : signals::periodic_starts(starts.back() + slow_period, clock_period, 30))
        starts.push_back(s);
    std::vector<double> busy = starts;
    for (double s : starts)
        busy.push_back(s + 0.4 * clock_period);
    std::vector<double> grid = signals::uneven_grid(0.0, 117e-9, busy, 100e-12, 15e-12, 150e-12, 18);
    signals::PulseShape shape{0.0, 1.2, clock_ramp, 0.4 * clock_period};
    std::vector<double> clock = signals::sample(grid, [&](double t) { return signals::pulse_train(starts, shape, t); });
    std::string path = scratch_file("clock_two_rates.txt");
    signals::write_waveform(path, {"v(clk)"}, grid, {clock});

    Result fast = run({"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--from", "70e-9"});
    check.near("frequency_mhz after the change", figure(fast, "frequency_mhz"), 600.0, 0.6);
    check.near("frequency_duty_pct after the change", figure(fast, "frequency_duty_pct"), 40.0, 0.2);

    Result slow = run({"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--to", "60e-9"});
    check.near("frequency_mhz before the change", figure(slow, "frequency_mhz"), 300.0, 0.3);
    check.near("frequency_duty_pct before the change", figure(slow, "frequency_duty_pct"), 20.0, 0.2);
}

void frequency_against_target(Check& check)
{
    std::string path = write_clock_600mhz();
    auto against = [&](const std::string& target, const std::string& within) {
        std::vector<std::string> arguments = {"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--prefix",
                                              "clk", "--target", target};
        if (!within.empty())
            arguments.insert(arguments.end(), {"--within", within});
        return run(arguments);
    };

    // 600 MHz against targets 0.083 % below and above it
    Result below = against("599.5e6", "0.1");
    check.near("clk_mhz", figure(below, "clk_mhz"), 600.0, 0.6);
    check.near("clk_duty_pct", figure(below, "clk_duty_pct"), 40.0, 0.2);
    check.near("clk_error_pct above its target", figure(below, "clk_error_pct"), 100.0 * 0.5 / 599.5, 0.002);
    Result above = against("600.5e6", "0.1");
    check.near("clk_error_pct below its target", figure(above, "clk_error_pct"), -100.0 * 0.5 / 600.5, 0.002);
    Result unjudged = against("700e6", "");
    check.near("clk_error_pct without a limit", figure(unjudged, "clk_error_pct"), -100.0 / 7.0, 0.01);

    // 0.17 % off either way fails, and names the file
    check.fails("target 601 MHz", against("601e6", "0.1"), "outside");
    check.fails("target 599 MHz", against("599e6", "0.1"), "clock_600mhz.txt");
    check.fails("limit without target",
                run({"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--within", "0.1"}), "--target");
    check.fails("garbled target", against("600MHz", "0.1"), "600MHz");
    check.fails("zero limit", against("600e6", "0"), "positive");
}

std::string write_pulses(const std::string& name, double step)
{
    // up pulses of 120 and 470 ps, alternately, with 20 ps ramps every 20 ns from 1 ns, on a uniform grid
    std::vector<double> grid;
    for (int k = 0; k * step < 100e-9; ++k)
        grid.push_back(k * step);
    auto up = [](double t) {
        double since = t - 1e-9;
        if (since < 0.0)
            return 0.0;
        int count = static_cast<int>(std::floor(since / 20e-9));
        double phase = since - count * 20e-9;
        double high = count % 2 == 0 ? 120e-12 : 470e-12;
        if (phase < 20e-12)
            return 1.2 * phase / 20e-12;
        if (phase < high)
            return 1.2;
        if (phase < high + 20e-12)
            return 1.2 * (1.0 - (phase - high) / 20e-12);
        return 0.0;
    };
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(up)"}, grid, {signals::sample(grid, up)});
    return path;
}

void pulse_resolution(Check& check)
{
    // crossings at 1.01 ns + 20k ns and 120 or 470 ps later; 20 ps steps put 6 points in a short
    // pulse (1.02 to 1.12 ns), 50 ps steps miss the ramps and put 2 (1.05 and 1.10 ns)
    std::string fine_path = write_pulses("pulses_fine.txt", 20e-12);
    Result fine = run({"pulses", fine_path, "--signal", "v(up)", "--level", "0.6"});
    check.near("pulse_count", figure(fine, "pulse_count"), 5.0, 0.0);
    check.near("pulse_points_min at 20 ps", figure(fine, "pulse_points_min"), 6.0, 0.0);
    check.near("pulse_width_min_ps", figure(fine, "pulse_width_min_ps"), 120.0, 0.01);
    check.near("pulse_width_max_ps", figure(fine, "pulse_width_max_ps"), 470.0, 0.01);

    std::string coarse_path = write_pulses("pulses_coarse.txt", 50e-12);
    Result coarse = run({"pulses", coarse_path, "--signal", "v(up)", "--level", "0.6", "--prefix", "up"});
    check.near("up_points_min at 50 ps", figure(coarse, "up_points_min"), 2.0, 0.0);

    // a window that cuts the short pulses at 41 and 81 ns keeps the long one at 61 ns alone
    Result window = run({"pulses", fine_path, "--signal", "v(up)", "--level", "0.6", "--from", "41.05e-9", "--to",
                         "81.1e-9"});
    check.near("pulses in the window", figure(window, "pulse_count"), 1.0, 0.0);
    check.near("shortest pulse in the window", figure(window, "pulse_width_min_ps"), 470.0, 0.01);

    check.fails("no pulse", run({"pulses", coarse_path, "--signal", "v(up)", "--level", "0.6", "--to", "1e-9"}),
                "pulses_coarse.txt: no whole pulse");
    check.fails("missing column", run({"pulses", coarse_path, "--signal", "v(dn)", "--level", "0.6"}), "v(dn)");
    check.fails("missing level", run({"pulses", coarse_path, "--signal", "v(up)"}), "--level");
}

void noisy_edges_counted_once(Check& check)
{
    // a 20 mV ripple forty times faster crosses the level several times on every slow edge
    double frequency = 10e6;
    std::vector<double> grid = signals::random_grid(0.0, 0.95e-6, 5e-12, 60e-12, 12);
    std::vector<double> noisy = signals::sample(grid, [&](double t) {
        return 0.6 + 0.6 * std::sin(2 * pi * frequency * t) + 0.02 * std::sin(2 * pi * 40 * frequency * t);
    });
    std::string path = scratch_file("noisy.txt");
    signals::write_waveform(path, {"v(slow)"}, grid, {noisy});

    std::vector<double> edges = figures_named(run({"edges", path, "--signal", "v(slow)", "--level", "0.6"}), "edge");
    std::vector<double> bare =
        figures_named(run({"edges", path, "--signal", "v(slow)", "--level", "0.6", "--hysteresis", "0"}), "edge");

    // the record starts on the level, so no edge is armed at 0; each edge is the first
    // crossing, which the ripple can move by up to half its own period
    check.holds("9 rising edges with hysteresis, got " + std::to_string(edges.size()), edges.size() == 9);
    for (std::size_t k = 0; k < edges.size() && k < 9; ++k)
        check.near("edge " + std::to_string(k), edges[k], (k + 1) / frequency, 1.25e-9);
    check.holds("more crossings without hysteresis, got " + std::to_string(bare.size()), bare.size() > 9);

    Result result = run({"frequency", path, "--signal", "v(slow)", "--level", "0.6"});
    check.near("frequency_mhz", figure(result, "frequency_mhz"), 10.0, 0.01);
}

void ngspice_written_file(Check& check)
{
    // pulse(0 1.2 0 50p 50p 1n 2n) and 1.2 mA drawn from a 1.2 V source
    std::string path = case_file("ngspice_pulse.txt");
    Result clock = run({"frequency", path, "--signal", "v(clk)", "--level", "0.6"});
    check.near("frequency_mhz", figure(clock, "frequency_mhz"), 500.0, 0.05);
    check.near("frequency_duty_pct", figure(clock, "frequency_duty_pct"), 52.5, 0.1);

    std::vector<double> falling =
        figures_named(run({"edges", path, "--signal", "v(clk)", "--level", "0.6", "--falling"}), "edge");
    check.holds("4 falling edges, got " + std::to_string(falling.size()), falling.size() == 4);
    if (!falling.empty())
        check.near("first falling edge", falling.front(), 1.075e-9, 0.1e-12);

    Result power = run({"power", path, "--current", "i(vdd)", "--supply", "1.2"});
    check.near("power_mw", figure(power, "power_mw"), 1.44, 1.44e-3);
}

// reference and feedback clocks, feedback delayed per cycle
const double reference_period = 20e-9;

// feedback edges past feedback_count are left out, as from a divider that stops
std::string write_clock_pair(const std::string& name, const std::vector<double>& delays,
                             std::size_t feedback_count = 1000000)
{
    std::vector<double> reference_starts = signals::periodic_starts(1e-9, reference_period, delays.size());
    std::vector<double> feedback_starts;
    for (std::size_t k = 0; k < delays.size() && k < feedback_count; ++k)
        feedback_starts.push_back(reference_starts[k] + delays[k]);

    // different duty cycles, so a falling edge taken for a rising one shows
    signals::PulseShape reference_shape{0.0, 1.2, clock_ramp, 0.3 * reference_period};
    signals::PulseShape feedback_shape{0.0, 1.2, clock_ramp, 0.5 * reference_period};

    std::vector<double> busy;
    for (double s : reference_starts)
        busy.insert(busy.end(), {s, s + reference_shape.high_time});
    for (double s : feedback_starts)
        busy.insert(busy.end(), {s, s + feedback_shape.high_time});
    double stop = reference_starts.back() + 0.4 * reference_period;
    std::vector<double> grid = signals::uneven_grid(0.0, stop, busy, 100e-12, 15e-12, 500e-12, 13);

    std::vector<double> reference =
        signals::sample(grid, [&](double t) { return signals::pulse_train(reference_starts, reference_shape, t); });
    std::vector<double> feedback =
        signals::sample(grid, [&](double t) { return signals::pulse_train(feedback_starts, feedback_shape, t); });

    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(ref)", "v(fb)"}, grid, {reference, feedback});
    return path;
}

// the reference crosses 0.6 V 20 ps into its ramp, so edge k lies at 1.02 ns + k x 20 ns
const double first_crossing = 1e-9 + 0.5 * clock_ramp;

Result run_phase(const std::string& path, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6",
                                          "--release", "0"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run(arguments);
}

std::vector<double> step_delays(std::size_t at, double before, double after)
{
    std::vector<double> delays(60, before);
    for (std::size_t k = at; k < delays.size(); ++k)
        delays[k] = after;
    return delays;
}

std::vector<double> settling_delays(double before, double after)
{
    return step_delays(40, before, after);
}

void phase_error_feedback_late(Check& check)
{
    std::string path = write_clock_pair("fb_late.txt", settling_delays(300e-12, 50e-12));
    Result result = run_phase(path);
    check.near("first_error_ps", figure(result, "first_error_ps"), 300.0, 1.0);
    check.near("held_error_ps", figure(result, "held_error_ps"), 50.0, 1.0);
    check.near("mean_error_ps", figure(result, "mean_error_ps"), 50.0, 1.0);
    check.near("settle_drift_ps", figure(result, "settle_drift_ps"), 0.0, 0.5);
    check.near("lock_time_us", figure(result, "lock_time_us"), (first_crossing + 40 * reference_period) * 1e6, 1e-6);

    Result loose = run_phase(path, {"--lock-ps", "400"});
    check.near("lock_time_us under 400 ps", figure(loose, "lock_time_us"), first_crossing * 1e6, 1e-6);

    // the hold window reaches back into the 300 ps cycles
    Result longer = run_phase(path, {"--cycles", "30"});
    check.near("held_error_ps over 30", figure(longer, "held_error_ps"), 300.0, 1.0);
    check.near("mean_error_ps over 30", figure(longer, "mean_error_ps"), (10 * 300.0 + 20 * 50.0) / 30, 1.0);
}

void phase_error_feedback_early(Check& check)
{
    std::string path = write_clock_pair("fb_early.txt", settling_delays(-300e-12, -50e-12));
    Result result = run_phase(path);
    check.near("first_error_ps", figure(result, "first_error_ps"), -300.0, 1.0);
    check.near("held_error_ps", figure(result, "held_error_ps"), 50.0, 1.0);
    check.near("mean_error_ps", figure(result, "mean_error_ps"), -50.0, 1.0);
    check.near("settle_drift_ps", figure(result, "settle_drift_ps"), 0.0, 0.5);
    check.near("lock_time_us", figure(result, "lock_time_us"), (first_crossing + 40 * reference_period) * 1e6, 1e-6);
}

void phase_error_lock_time_from_release(Check& check)
{
    std::string path = write_clock_pair("fb_release.txt", settling_delays(300e-12, 50e-12));
    Result released = run({"phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--release",
                           "0.3e-6"});
    check.near("lock_time_us from 0.3 us", figure(released, "lock_time_us"),
               (first_crossing + 40 * reference_period - 0.3e-6) * 1e6, 1e-6);

    check.fails("no release", run({"phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6"}),
                "--release");
    check.fails("release after the lock",
                run({"phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--release", "0.9e-6"}),
                "before the release");
    check.fails("garbled release",
                run({"phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--release", "0.3us"}),
                "0.3us");
}

void phase_error_never_locked(Check& check)
{
    std::string path = write_clock_pair("fb_unlocked.txt", std::vector<double>(60, 300e-12));
    check.fails("lock never reached", run_phase(path), "not locked");
}

void phase_error_too_few_cycles(Check& check)
{
    std::string path = write_clock_pair("fb_short.txt", std::vector<double>(15, 50e-12));
    check.fails("15 cycles for 20", run_phase(path), "need 20");

    // 15 cycles hold 10, but not the 20 the settling test compares
    check.fails("15 cycles for the settling test", run_phase(path, {"--cycles", "10"}), "need 20");
}

void phase_error_feedback_stops(Check& check)
{
    // settled at 50 ps, then the divider stops 35 reference edges before the end
    std::string path = write_clock_pair("fb_stops.txt", std::vector<double>(60, 50e-12), 25);
    Result result = run_phase(path);
    check.fails("feedback stopped", result, "no feedback edge");
    check.fails("feedback stopped, edge named", result, "reference edge at 5.01");
    check.fails("feedback stopped, file named", result, "fb_stops.txt");

    // only the last edge without a partner, which lies past the record's end
    std::string last = write_clock_pair("fb_stops_at_end.txt", std::vector<double>(60, 50e-12), 59);
    Result kept = run_phase(last);
    check.near("held_error_ps, last edge left out", figure(kept, "held_error_ps"), 50.0, 1.0);
}

void phase_error_steady_drift(Check& check)
{
    // 9.5 ps a cycle through zero: every error of the last 20 within 95 ps, but far from settled
    std::vector<double> later(60);
    std::vector<double> earlier(60);
    for (std::size_t k = 0; k < 60; ++k) {
        later[k] = 9.5e-12 * (static_cast<double>(k) - 50.0);
        earlier[k] = -later[k];
    }

    Result rising = run_phase(write_clock_pair("fb_drift_later.txt", later), {"--lock-ps", "400"});
    check.near("held_error_ps drifting later", figure(rising, "held_error_ps"), 95.0, 1.0);
    check.near("mean_error_ps drifting later", figure(rising, "mean_error_ps"), -4.75, 1.0);
    check.near("settle_drift_ps drifting later", figure(rising, "settle_drift_ps"), 95.0, 0.5);

    Result falling = run_phase(write_clock_pair("fb_drift_earlier.txt", earlier), {"--lock-ps", "400"});
    check.near("held_error_ps drifting earlier", figure(falling, "held_error_ps"), 95.0, 1.0);
    check.near("mean_error_ps drifting earlier", figure(falling, "mean_error_ps"), 4.75, 1.0);
    check.near("settle_drift_ps drifting earlier", figure(falling, "settle_drift_ps"), 95.0, 0.5);
}

void phase_error_settling_in_both_orders(Check& check)
{
    // a step between the two halves of the last 20 cycles, down and then up
    Result down = run_phase(write_clock_pair("fb_step_down.txt", step_delays(50, 300e-12, 50e-12)), {"--lock-ps", "400"});
    check.near("settle_drift_ps 300 to 50 ps", figure(down, "settle_drift_ps"), 250.0, 0.5);
    check.near("held_error_ps 300 to 50 ps", figure(down, "held_error_ps"), 300.0, 1.0);

    Result up = run_phase(write_clock_pair("fb_step_up.txt", step_delays(50, 50e-12, 300e-12)), {"--lock-ps", "400"});
    check.near("settle_drift_ps 50 to 300 ps", figure(up, "settle_drift_ps"), 250.0, 0.5);
    check.near("held_error_ps 50 to 300 ps", figure(up, "held_error_ps"), 300.0, 1.0);
}

// a phase step: -800 ps peak at the second edge, entering 0 +- 80 ps 8 ns after the fifth
std::vector<double> step_response()
{
    std::vector<double> errors(60, 0.0);
    std::vector<double> start = {-300e-12, -800e-12, -400e-12, -200e-12, -100e-12, -50e-12};
    std::copy(start.begin(), start.end(), errors.begin());
    return errors;
}

// The transistor side releases 20 ps before the first reference edge's ramp and the model at
// 100 ns, so edge k lies 1 ns + k x 20 ns after either release.
const std::string step_release = "0.02e-9";
const std::string model_release = "100e-9";

std::string write_model_step(const std::string& name, const std::vector<double>& errors, double shift = 0.0)
{
    std::string path = scratch_file(name);
    std::ofstream file(path);
    file << "# t_fb - t_ref of a test sequence\nreference_time_s error_s\n";
    for (std::size_t k = 0; k < errors.size(); ++k)
        file << measure::format_number(101e-9 + k * reference_period + shift) << " "
             << measure::format_number(errors[k]) << "\n";
    return path;
}

Result run_compare(const std::string& waveform, const std::string& model,
                   const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"compare", waveform, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6",
                                          "--release", step_release, "--model", model};
    if (extra.empty())
        arguments.insert(arguments.end(), {"--model-release", model_release});
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run(arguments);
}

struct StepAnswer {
    double cycle_pct;
    double peak_time_pct;
    double settle_time_pct;
    double worst_pct;
};

void check_answer(Check& check, const std::string& what, const Result& result, const StepAnswer& answer)
{
    check.near(what + " cycle_error_pct", figure(result, "cycle_error_pct"), answer.cycle_pct, 0.2);
    check.near(what + " peak_time_error_pct", figure(result, "peak_time_error_pct"), answer.peak_time_pct, 0.2);
    check.near(what + " settle_time_error_pct", figure(result, "settle_time_error_pct"), answer.settle_time_pct, 0.2);
    check.near(what + " model_error_pct", figure(result, "model_error_pct"), answer.worst_pct, 0.2);
}

void compare_same_step(Check& check)
{
    std::vector<double> errors = step_response();
    Result result = run_compare(write_clock_pair("step.txt", errors), write_model_step("step_model.txt", errors));
    check.near("compare_edges", figure(result, "compare_edges"), 60.0, 0.0);
    check.near("transistor_peak_ps", figure(result, "transistor_peak_ps"), -800.0, 1.0);
    check.near("model_peak_ps", figure(result, "model_peak_ps"), -800.0, 1.0);
    check.near("transistor_peak_time_ns", figure(result, "transistor_peak_time_ns"), 21.0, 0.01);
    check.near("transistor_settle_time_ns", figure(result, "transistor_settle_time_ns"), 89.0, 0.05);
    check.near("model_settle_time_ns", figure(result, "model_settle_time_ns"), 89.0, 0.05);
    check_answer(check, "same", result, {0.0, 0.0, 0.0, 0.0});

    // fb late by as much settles alike, and against the early run differs by twice the peak
    std::vector<double> late = errors;
    for (double& e : late)
        e = -e;
    Result flipped = run_compare(write_clock_pair("step_late.txt", late), write_model_step("step_late_model.txt", late));
    check.near("late transistor_peak_ps", figure(flipped, "transistor_peak_ps"), 800.0, 1.0);
    check_answer(check, "late", flipped, {0.0, 0.0, 0.0, 0.0});
    Result opposite = run_compare(write_clock_pair("step.txt", errors), write_model_step("step_late_model.txt", late));
    check.near("opposite cycle_difference_ps", figure(opposite, "cycle_difference_ps"), 1600.0, 2.0);
    check.near("opposite cycle_error_pct", figure(opposite, "cycle_error_pct"), 200.0, 0.3);
}

void compare_cycle_difference(Check& check)
{
    // the third edge 60 ps further out in the model: 7.5 % of the 800 ps peak
    std::vector<double> errors = step_response();
    std::vector<double> model = errors;
    model[2] = -460e-12;
    Result result = run_compare(write_clock_pair("step.txt", errors), write_model_step("step_cycle.txt", model));
    check.near("cycle_difference_ps", figure(result, "cycle_difference_ps"), 60.0, 1.0);
    check_answer(check, "cycle", result, {7.5, 0.0, 0.0, 7.5});

    // in the other order the transistors' peak is the same, and so is the answer
    Result swapped = run_compare(write_clock_pair("step_cycle_wave.txt", model), write_model_step("step_model.txt", errors));
    check_answer(check, "cycle swapped", swapped, {7.5, 0.0, 0.0, 7.5});

    // a model at half the response differs by 400 ps at the peak, a share of the transistors' peak
    std::vector<double> half = errors;
    for (double& e : half)
        e *= 0.5;
    Result smaller = run_compare(write_clock_pair("step.txt", errors), write_model_step("step_half.txt", half));
    check.near("half model_peak_ps", figure(smaller, "model_peak_ps"), -400.0, 1.0);
    check_answer(check, "half", smaller, {50.0, 0.0, 0.0, 50.0});
    Result larger = run_compare(write_clock_pair("step_half_wave.txt", half), write_model_step("step_model.txt", errors));
    check_answer(check, "double", larger, {100.0, 0.0, 0.0, 100.0});
}

void compare_peak_time(Check& check)
{
    // the peak a cycle earlier in the model: 20 ns of the transistors' 21 ns
    std::vector<double> errors = step_response();
    std::vector<double> model = errors;
    model[0] = -800e-12;
    model[1] = -780e-12;
    errors[0] = -780e-12;
    Result result = run_compare(write_clock_pair("step_late_peak.txt", errors), write_model_step("step_early_peak.txt", model));
    check.near("model_peak_time_ns", figure(result, "model_peak_time_ns"), 1.0, 0.01);
    check_answer(check, "peak", result, {2.5, 100.0 * 20.0 / 21.0, 0.0, 100.0 * 20.0 / 21.0});

    // and the other way round, 20 ns of 1 ns
    Result swapped =
        run_compare(write_clock_pair("step_early_peak_wave.txt", model), write_model_step("step_late_peak_model.txt", errors));
    check_answer(check, "peak swapped", swapped, {2.5, 2000.0, 0.0, 2000.0});
}

void compare_settle_time(Check& check)
{
    // The fifth edge at -70 ps is inside the band, so the model enters it between the fourth and
    // the fifth at 61 + 20 x 120 / 130 ns against the transistors' 89 ns.
    std::vector<double> errors = step_response();
    std::vector<double> model = errors;
    model[4] = -70e-12;
    double early = 61.0 + 20.0 * 120.0 / 130.0;
    Result result = run_compare(write_clock_pair("step.txt", errors), write_model_step("step_settle.txt", model));
    check.near("model_settle_time_ns", figure(result, "model_settle_time_ns"), early, 0.05);
    check_answer(check, "settle", result, {3.75, 0.0, 100.0 * (89.0 - early) / 89.0, 100.0 * (89.0 - early) / 89.0});

    Result swapped = run_compare(write_clock_pair("step_settle_wave.txt", model), write_model_step("step_model.txt", errors));
    check_answer(check, "settle swapped", swapped, {3.75, 0.0, 100.0 * (89.0 - early) / early, 100.0 * (89.0 - early) / early});

    // settled around a final offset, not around zero
    std::vector<double> offset = errors;
    for (std::size_t k = 6; k < offset.size(); ++k)
        offset[k] = -40e-12;
    offset[5] = -40e-12;
    Result held = run_compare(write_clock_pair("step_offset.txt", offset), write_model_step("step_offset_model.txt", offset));
    check.near("offset settle_time_ns", figure(held, "transistor_settle_time_ns"), 61.0 + 20.0 * 80.0 / 100.0, 0.05);
}

void compare_failures(Check& check)
{
    std::vector<double> errors = step_response();
    std::string wave = write_clock_pair("step.txt", errors);
    std::string model = write_model_step("step_model.txt", errors);

    // alignment
    Result aligned = run_compare(wave, write_model_step("step_shifted_4ns.txt", errors, 4e-9));
    check_answer(check, "shifted 4 ns", aligned, {0.0, 20.0 * 100.0 / 21.0 * 0.2, 100.0 * 4.0 / 89.0, 100.0 * 20.0 / 21.0 * 0.2});
    check.fails("shifted 6 ns", run_compare(wave, write_model_step("step_shifted_6ns.txt", errors, 6e-9)), "quarter");
    check.fails("release 6 ns off", run_compare(wave, model, {"--model-release", "94e-9"}), "quarter");
    std::vector<double> shorter(errors.begin(), errors.end() - 1);
    check.fails("one edge fewer", run_compare(wave, write_model_step("step_short.txt", shorter)), "59");

    // transistor side
    check.fails("feedback stops", run_compare(write_clock_pair("step_stops.txt", errors, 30), model), "no feedback edge");
    std::vector<double> unsettled = errors;
    unsettled.back() = -300e-12;
    check.fails("not settled", run_compare(write_clock_pair("step_unsettled.txt", unsettled), model), "not settled");
    check.fails("model not settled", run_compare(wave, write_model_step("step_unsettled_model.txt", unsettled)),
                "not settled");
    check.fails("no such waveform", run_compare(case_file("no_such_file.txt"), model), "cannot open");
    check.fails("no fb column", run({"compare", wave, "--ref", "v(ref)", "--fb", "v(fbx)", "--level", "0.6", "--release",
                                     step_release, "--model", model, "--model-release", model_release}),
                "v(fbx)");

    // model file
    check.fails("no such model file", run_compare(wave, case_file("no_such_model.txt")), "cannot open");
    check.fails("garbled model row", run_compare(wave, case_file("step_garbled_row.txt")), "line 4");
    check.fails("model field no number", run_compare(wave, case_file("step_bad_number.txt")), "-8.0O-10");
    check.fails("model without header", run_compare(wave, case_file("step_no_header.txt")), "header");
    check.fails("model columns swapped", run_compare(wave, case_file("step_swapped_header.txt")), "header");
    check.fails("model time going back", run_compare(wave, case_file("step_backwards.txt")), "does not increase");
    check.fails("model header only", run_compare(wave, case_file("step_header_only.txt")), "fewer than two");
    check.fails("model empty", run_compare(wave, case_file("empty.txt")), "header");

    // options
    check.fails("no model", run({"compare", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--release",
                                 step_release, "--model-release", model_release}),
                "--model");
    check.fails("no model release", run({"compare", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6",
                                         "--release", step_release, "--model", model}),
                "--model-release");
    check.fails("no release", run({"compare", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--model",
                                   model, "--model-release", model_release}),
                "--release");
}

void phase_partners_at_the_ends(Check& check)
{
    std::vector<double> reference = signals::periodic_starts(0.0, reference_period, 10);
    std::vector<double> feedback;
    for (std::size_t k = 0; k < 9; ++k)
        feedback.push_back(reference[k] + 50e-12);

    // last reference edge lost its partner past the record's end
    double end = reference.back() + 0.4 * reference_period;
    std::vector<measure::PhaseSample> samples = measure::phase_samples(reference, feedback, -1e-9, end);
    check.holds("9 partnered edges, got " + std::to_string(samples.size()), samples.size() == 9);
    check.near("held error", measure::held_error(samples, 9), 50e-12, 1e-15);

    // the same edge with its whole half period inside the record
    auto fails = [&](const std::string& what, const std::vector<double>& fb, double record_end,
                     const std::string& part) {
        try {
            measure::phase_samples(reference, fb, -1e-9, record_end);
            check.holds(what + ": no failure", false);
        } catch (const measure::MeasureError& error) {
            check.holds(what + ": message lacks '" + part + "': " + error.what(),
                        std::string(error.what()).find(part) != std::string::npos);
        }
    };
    fails("last edge inside the record", feedback, reference.back() + 0.6 * reference_period, "reference edge at");

    // a feedback edge missing in the middle is a slipped cycle
    std::vector<double> slipped = feedback;
    slipped.erase(slipped.begin() + 4);
    fails("slipped cycle", slipped, end, "reference edge at 8e-08 s");

    // an extra feedback edge, and a lone one after the reference stops
    std::vector<double> extra = feedback;
    extra.insert(extra.begin() + 5, reference[4] + 5e-9);
    fails("extra feedback edge", extra, end, "feedback edge at 8.5e-08 s");

    std::vector<double> longer = feedback;
    longer.push_back(reference.back() + 50e-12);
    longer.push_back(reference.back() + reference_period + 50e-12);
    fails("reference stopped", longer, reference.back() + 1.6 * reference_period, "feedback edge at 2.0005e-07 s");
}

// supply current
const double pump_period = 20e-9;

std::string write_supply_current(const std::string& name, double sign)
{
    // a 10 mA surge in the first period, then 2 mA + 3 mA sin^2 with a mean of 3.5 mA
    std::vector<double> grid = signals::random_grid(0.0, 14 * pump_period, 5e-12, 50e-12, 14);
    std::vector<double> current = signals::sample(grid, [&](double t) {
        double drawn = t < pump_period ? 10e-3 : 2e-3 + 3e-3 * std::pow(std::sin(pi * t / pump_period), 2);
        return -sign * drawn;
    });
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"i(vdd)"}, grid, {current});
    return path;
}

void power_of_known_current(Check& check)
{
    std::string path = write_supply_current("supply.txt", 1.0);
    Result result = run({"power", path, "--current", "i(vdd)", "--supply", "1.2", "--from", "40e-9", "--to", "240e-9"});
    check.near("power_mw", figure(result, "power_mw"), 4.2, 4.2 * 0.001);

    Result whole = run({"power", path, "--current", "i(vdd)", "--supply", "1.2"});
    check.near("power_mw over the surge", figure(whole, "power_mw"), 1.2 * (10.0 + 13 * 3.5) / 14, 0.005 * 4.757);
}

void power_sign(Check& check)
{
    std::string path = write_supply_current("supply_absorbing.txt", -1.0);
    Result result = run({"power", path, "--current", "i(vdd)", "--supply", "1.2", "--from", "40e-9", "--to", "240e-9"});
    check.near("power_mw of an absorbing source", figure(result, "power_mw"), -4.2, 4.2 * 0.001);
}

// control voltage ripple
std::string write_ripple(const std::string& name, double fundamental, double harmonic)
{
    std::vector<double> grid = signals::random_grid(0.0, 1e-6, 20e-12, 200e-12, 15);
    std::vector<double> vctrl = signals::sample(grid, [&](double t) {
        return 0.6 + fundamental * std::sin(2 * pi * 50e6 * t + 0.7) + harmonic * std::sin(2 * pi * 100e6 * t + 0.3);
    });
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(vctrl)"}, grid, {vctrl});
    return path;
}

Result run_spur(const std::string& path)
{
    return run({"spur", path, "--signal", "v(vctrl)", "--fref", "50e6", "--kvco", "550e6", "--from", "0.13e-6",
                "--to", "0.973e-6"});
}

void spur_of_ripple(Check& check)
{
    // a harmonic twice the ripple's size at 100 MHz must not leak in
    Result result = run_spur(write_ripple("ripple.txt", 1.5e-3, 3e-3));
    check.near("ripple_mv", figure(result, "ripple_mv"), 1.5, 0.015);
    check.near("spur_dbc", figure(result, "spur_dbc"), -41.7, 0.1);
}

void spur_in_window(Check& check)
{
    // the ripple halves at 0.5 us, on a zero crossing of the tone
    std::vector<double> grid = signals::random_grid(0.0, 1e-6, 20e-12, 200e-12, 19);
    std::vector<double> vctrl = signals::sample(grid, [&](double t) {
        return 0.6 + (t < 0.5e-6 ? 3e-3 : 1.5e-3) * std::sin(2 * pi * 50e6 * t);
    });
    std::string path = scratch_file("ripple_settling.txt");
    signals::write_waveform(path, {"v(vctrl)"}, grid, {vctrl});

    Result settled = run({"spur", path, "--signal", "v(vctrl)", "--fref", "50e6", "--kvco", "550e6", "--from",
                          "0.52e-6", "--to", "0.98e-6"});
    check.near("ripple_mv after settling", figure(settled, "ripple_mv"), 1.5, 0.015);
    check.near("spur_dbc after settling", figure(settled, "spur_dbc"), -41.7, 0.1);
}

// sideband over carrier of a clock whose frequency swings by Kvco x A1 at 50 MHz, from its spectrum
double spectrum_spur_dbc(double kvco, double amplitude)
{
    // cos of the integrated frequency on a 40 ps grid for 1 us, so 550, 600 and 650 MHz are whole bins
    double carrier = 600e6;
    double modulation = 50e6;
    double index = kvco * amplitude / modulation;
    auto bin = [&](double frequency) {
        double real = 0.0;
        double imaginary = 0.0;
        for (int k = 0; k < 25000; ++k) {
            double t = k * 40e-12;
            double phase = 2 * pi * carrier * t - index * std::cos(2 * pi * modulation * t + 0.7);
            real += std::cos(phase) * std::cos(2 * pi * frequency * t);
            imaginary -= std::cos(phase) * std::sin(2 * pi * frequency * t);
        }
        return std::hypot(real, imaginary);
    };
    double sidebands = 0.5 * (bin(carrier - modulation) + bin(carrier + modulation));
    return 20.0 * std::log10(sidebands / bin(carrier));
}

void spur_against_spectrum(Check& check)
{
    // the control-voltage tone against the spectrum of the clock it modulates, 1.5 and 5 mV
    for (double amplitude : {1.5e-3, 5e-3}) {
        std::string label = measure::format_number(amplitude * 1e3) + " mV";
        Result result = run_spur(write_ripple("tone_" + label.substr(0, 3) + ".txt", amplitude, 0.0));
        double expected = spectrum_spur_dbc(550e6, amplitude);
        check.near("spectrum of the clock at " + label, expected, 20 * std::log10(550e6 * amplitude / 100e6), 0.5);
        check.near("spur_dbc against the spectrum at " + label, figure(result, "spur_dbc"), expected, 0.1);
        check.near("ripple_mv at " + label, figure(result, "ripple_mv"), amplitude * 1e3, amplitude * 1e3 * 0.01);
    }
}

void spur_on_a_ramp(Check& check)
{
    // a ramp of 0.1 V/us leaks 0.64 mV into the 50 MHz tone unless it is taken off first
    for (double ramp : {0.1e6, -0.1e6}) {
        std::string label = ramp > 0 ? "rising" : "falling";
        std::vector<double> grid = signals::random_grid(0.0, 1e-6, 20e-12, 200e-12, 25);
        std::vector<double> vctrl = signals::sample(
            grid, [&](double t) { return 0.6 + ramp * t + 1.5e-3 * std::sin(2 * pi * 50e6 * t + 0.7); });
        std::string path = scratch_file("ripple_on_" + label + "_ramp.txt");
        signals::write_waveform(path, {"v(vctrl)"}, grid, {vctrl});
        Result result = run_spur(path);
        check.near("ripple_mv on a " + label + " ramp", figure(result, "ripple_mv"), 1.5, 0.015);
        check.near("spur_dbc on a " + label + " ramp", figure(result, "spur_dbc"), -41.7, 0.1);

        std::vector<double> bare = signals::sample(grid, [&](double t) { return 0.6 + ramp * t; });
        std::string bare_path = scratch_file("bare_" + label + "_ramp.txt");
        signals::write_waveform(bare_path, {"v(vctrl)"}, grid, {bare});
        check.fails("a " + label + " ramp alone", run_spur(bare_path), "below the resolution");
    }
}

void spur_harmonic_alone(Check& check)
{
    Result result = run_spur(write_ripple("harmonic.txt", 0.0, 5e-3));
    check.holds("ripple_mv below 0.01 mV, got " + std::to_string(figure(result, "ripple_mv")),
                figure(result, "ripple_mv") < 0.01);
}

void spur_without_ripple(Check& check)
{
    Result flat = run_spur(write_ripple("flat.txt", 0.0, 0.0));
    check.fails("flat control voltage", flat, "ripple");

    Result short_window = run({"spur", write_ripple("short.txt", 1.5e-3, 0.0), "--signal", "v(vctrl)", "--fref",
                               "50e6", "--kvco", "550e6", "--from", "0.5e-6", "--to", "0.51e-6"});
    check.fails("window under one period", short_window, "shorter than one period");
}

// slopes
std::string write_slope_case(const std::string& name, double (*shape)(double))
{
    std::vector<double> grid = signals::random_grid(0.0, 2e-6, 20e-12, 400e-12, 16);
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(vctrl)"}, grid, {signals::sample(grid, shape)});
    return path;
}

double slope_figure(const std::string& path, const std::string& from, const std::string& to)
{
    return figure(run({"slope", path, "--signal", "v(vctrl)", "--from", from, "--to", to}), "slope_v_per_us");
}

void slope_of_ramps(Check& check)
{
    std::string rising = write_slope_case("ramp_up.txt", [](double t) { return 0.4 + 0.25e6 * t; });
    check.near("rising ramp", slope_figure(rising, "0.3e-6", "1.7e-6"), 0.25, 1e-9);

    std::string falling = write_slope_case("ramp_down.txt", [](double t) { return 1.0 - 0.1e6 * t; });
    check.near("falling ramp", slope_figure(falling, "0.3e-6", "1.7e-6"), -0.1, 1e-9);

    std::string bent = write_slope_case("ramp_bent.txt", [](double t) {
        return t < 1e-6 ? 0.2 + 1e6 * t : 1.2 - 0.1e6 * (t - 1e-6);
    });
    check.near("window after the bend", slope_figure(bent, "1.2e-6", "2e-6"), -0.1, 1e-9);
}

void slope_of_pump_steps(Check& check)
{
    // 1 mV every 20 ns in 100 ps kicks; a fit over 40 steps is within 3 / 40^2 of the mean slope
    auto staircase = [](double t) {
        double since = t - 5e-9;
        if (since < 0)
            return 0.5;
        double steps = std::floor(since / pump_period);
        double kick = std::min((since - steps * pump_period) / 100e-12, 1.0);
        return 0.5 + 1e-3 * (steps + kick);
    };
    std::vector<double> busy = signals::periodic_starts(5e-9, pump_period, 100);
    std::vector<double> grid = signals::uneven_grid(0.0, 2e-6, busy, 200e-12, 10e-12, 400e-12, 17);
    std::string path = scratch_file("pump_steps.txt");
    signals::write_waveform(path, {"v(vctrl)"}, grid, {signals::sample(grid, staircase)});

    check.near("pump staircase", slope_figure(path, "0.2e-6", "1.0e-6"), 0.05, 0.05 * 0.005);
}

// picking and overlap
void worst_in_both_orders(Check& check)
{
    check.near("max 3 7", figure(run({"worst", "max", "--name", "n", "3", "7"}), "n"), 7, 0);
    check.near("max 7 3", figure(run({"worst", "max", "--name", "n", "7", "3"}), "n"), 7, 0);
    check.near("min 3 7", figure(run({"worst", "min", "--name", "n", "3", "7"}), "n"), 3, 0);
    check.near("min 7 3", figure(run({"worst", "min", "--name", "n", "7", "3"}), "n"), 3, 0);
    check.near("min -2 -5", figure(run({"worst", "min", "--name", "n", "-2", "-5"}), "n"), -5, 0);
    check.near("absmax -9 5", figure(run({"worst", "absmax", "--name", "n", "-9", "5"}), "n"), -9, 0);
    check.near("absmax 5 -9", figure(run({"worst", "absmax", "--name", "n", "5", "-9"}), "n"), -9, 0);
    check.near("absmax 9 -3", figure(run({"worst", "absmax", "--name", "n", "9", "-3"}), "n"), 9, 0);
    check.near("absmax -4 4", figure(run({"worst", "absmax", "--name", "n", "-4", "4"}), "n"), 4, 0);
    check.near("absmax 4 -4", figure(run({"worst", "absmax", "--name", "n", "4", "-4"}), "n"), 4, 0);
    check.near("named figure", figure(run({"worst", "max", "--name", "spur_dbc", "-41.2", "-38.5", "-40"}), "spur_dbc"),
               -38.5, 0);

    check.fails("no values", run({"worst", "max", "--name", "n"}), "no values");
    check.fails("garbled value", run({"worst", "max", "--name", "n", "3", "7x"}), "7x");
    check.fails("unknown mode", run({"worst", "largest", "--name", "n", "3"}), "largest");
}

void band_overlap(Check& check)
{
    check.near("overlap 700 over 500", figure(run({"overlap", "--top", "700e6", "--bottom", "500e6"}), "overlap_pct"),
               40.0, 1e-9);
    check.near("top below bottom", figure(run({"overlap", "--top", "450", "--bottom", "500"}), "overlap_pct"), -10.0,
               1e-9);
    check.fails("zero bottom", run({"overlap", "--top", "450", "--bottom", "0"}), "positive");
    check.fails("negative top", run({"overlap", "--top", "-450", "--bottom", "500"}), "positive");
    check.fails("non-numeric top", run({"overlap", "--top", "fast", "--bottom", "500"}), "fast");
}

// pump charge
std::string write_pump_current(const std::string& name, double sign)
{
    // up: 20 uA for 150 ps every 20 ns from 5 ns; down: 10 uA drawn for 100 ps every 20 ns from 15 ns
    std::vector<double> up_starts = signals::periodic_starts(5e-9, pump_period, 6);
    std::vector<double> down_starts = signals::periodic_starts(15e-9, pump_period, 6);
    signals::PulseShape up_shape{0.0, sign * 20e-6, 30e-12, 150e-12};
    signals::PulseShape down_shape{0.0, -sign * 10e-6, 30e-12, 100e-12};

    std::vector<double> busy;
    for (double s : up_starts)
        busy.insert(busy.end(), {s, s + up_shape.high_time});
    for (double s : down_starts)
        busy.insert(busy.end(), {s, s + down_shape.high_time});
    std::vector<double> grid = signals::uneven_grid(0.0, 120e-9, busy, 100e-12, 10e-12, 500e-12, 20);

    std::vector<double> up = signals::sample(grid, [&](double t) { return signals::pulse_train(up_starts, up_shape, t); });
    std::vector<double> down =
        signals::sample(grid, [&](double t) { return signals::pulse_train(down_starts, down_shape, t); });
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"i(vup)", "i(vdown)"}, grid, {up, down});
    return path;
}

void charge_of_pump_pulses(Check& check)
{
    // 4 pulses of each in 20 to 100 ns: 4 x 20 uA x 150 ps = 12 fC up, 4 x 10 uA x 100 ps = 4 fC down
    std::string path = write_pump_current("pump_current.txt", 1.0);
    Result up = run({"charge", path, "--current", "i(vup)", "--from", "20e-9", "--to", "100e-9"});
    check.near("charge_fc up", figure(up, "charge_fc"), 12.0, 12.0 * 0.005);

    Result down = run({"charge", path, "--current", "i(vdown)", "--from", "20e-9", "--to", "100e-9", "--name", "down_fc"});
    check.near("down_fc", figure(down, "down_fc"), -4.0, 4.0 * 0.005);

    Result both = run({"charge", path, "--current", "i(vup)", "--from", "20e-9", "--to", "100e-9", "--current",
                       "i(vdown)"});
    check.near("charge_fc of both", figure(both, "charge_fc"), 8.0, 8.0 * 0.005);

    // 6 up pulses and 6 down pulses over the whole file
    Result whole = run({"charge", path, "--current", "i(vup)", "--current", "i(vdown)", "--from", "0", "--to", "120e-9"});
    check.near("charge_fc over the file", figure(whole, "charge_fc"), 12.0, 12.0 * 0.005);
}

void charge_sign(Check& check)
{
    std::string path = write_pump_current("pump_current_reversed.txt", -1.0);
    Result up = run({"charge", path, "--current", "i(vup)", "--from", "20e-9", "--to", "100e-9"});
    check.near("charge_fc reversed", figure(up, "charge_fc"), -12.0, 12.0 * 0.005);

    Result both = run({"charge", path, "--current", "i(vup)", "--current", "i(vdown)", "--from", "20e-9", "--to",
                       "100e-9"});
    check.near("charge_fc of both reversed", figure(both, "charge_fc"), -8.0, 8.0 * 0.005);
}

void charge_failures(Check& check)
{
    std::string path = case_file("ngspice_pulse.txt");
    check.fails("missing file",
                run({"charge", case_file("no_such_file.txt"), "--current", "i(vdd)", "--from", "0", "--to", "1e-9"}),
                "cannot open");
    check.fails("missing column", run({"charge", path, "--current", "i(vss)", "--from", "0", "--to", "1e-9"}), "i(vss)");
    check.fails("window past the end", run({"charge", path, "--current", "i(vdd)", "--from", "0", "--to", "9e-9"}),
                "outside the data");
    check.fails("garbled window", run({"charge", path, "--current", "i(vdd)", "--from", "0", "--to", "1ns"}), "1ns");
    check.fails("no window", run({"charge", path, "--current", "i(vdd)"}), "--from");
    check.fails("no current", run({"charge", path, "--from", "0", "--to", "1e-9"}), "--current");
    check.fails("current twice",
                run({"charge", path, "--current", "i(vdd)", "--current", "i(vdd)", "--from", "0", "--to", "1e-9"}),
                "twice");
}

// line crossing
double crossing_of(const std::string& x1, const std::string& y1, const std::string& x2, const std::string& y2)
{
    return figure(run({"crossing", "--at", x1, "--value", y1, "--at", x2, "--value", y2}), "crossing");
}

void crossing_of_two_points(Check& check)
{
    check.near("between the points", crossing_of("-100", "-3", "100", "5"), -25.0, 1e-12);
    check.near("points swapped", crossing_of("100", "5", "-100", "-3"), -25.0, 1e-12);
    check.near("extrapolated", crossing_of("10", "2", "20", "1"), 30.0, 1e-12);
    check.near("extrapolated below", crossing_of("20", "1", "30", "3"), 15.0, 1e-12);

    Result named = run({"crossing", "--name", "vctrl_at_zero_mv", "--at", "0.4", "--value", "-12", "--at", "0.6",
                        "--value", "28"});
    check.near("named crossing", figure(named, "vctrl_at_zero_mv"), 0.46, 1e-12);
}

void crossing_failures(Check& check)
{
    check.fails("equal values", run({"crossing", "--at", "1", "--value", "2", "--at", "3", "--value", "2"}), "no zero");
    check.fails("garbled value", run({"crossing", "--at", "1", "--value", "2mV", "--at", "3", "--value", "4"}), "2mV");
    check.fails("garbled position", run({"crossing", "--at", "one", "--value", "2", "--at", "3", "--value", "4"}), "one");
    check.fails("one point", run({"crossing", "--at", "1", "--value", "2"}), "exactly two points");
    check.fails("three points",
                run({"crossing", "--at", "1", "--value", "2", "--at", "3", "--value", "4", "--at", "5", "--value", "6"}),
                "exactly two points");
    check.fails("value missing", run({"crossing", "--at", "1", "--value", "2", "--at", "3"}), "exactly two points");
    check.fails("stray value", run({"crossing", "7", "--at", "1", "--value", "2", "--at", "3", "--value", "4"}));
}

// oscillator gain
std::string write_oscillator(const std::string& name, double frequency, int cycles)
{
    double period = 1.0 / frequency;
    std::vector<double> starts = signals::periodic_starts(0.2e-9, period, cycles);
    std::vector<double> busy = starts;
    for (double s : starts)
        busy.push_back(s + 0.5 * period);
    double stop = starts.back() + period;
    std::vector<double> grid = signals::uneven_grid(0.0, stop, busy, 100e-12, 15e-12, 150e-12, 21);
    signals::PulseShape shape{0.0, 1.2, clock_ramp, 0.5 * period};
    std::vector<double> clock = signals::sample(grid, [&](double t) { return signals::pulse_train(starts, shape, t); });

    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(out)"}, grid, {clock});
    return path;
}

Result run_gain(const std::string& below, const std::string& above)
{
    return run({"gain", below, above, "--signal", "v(out)", "--level", "0.6", "--step", "0.04"});
}

void gain_of_two_runs(Check& check)
{
    std::string below = write_oscillator("ring_590mhz.txt", 590e6, 60);
    std::string above = write_oscillator("ring_610mhz.txt", 610e6, 60);

    Result result = run_gain(below, above);
    check.near("gain_below_mhz", figure(result, "gain_below_mhz"), 590.0, 0.01);
    check.near("gain_above_mhz", figure(result, "gain_above_mhz"), 610.0, 0.01);
    check.near("gain_mhz_per_v", figure(result, "gain_mhz_per_v"), 500.0, 500.0 * 0.002);

    Result swapped = run_gain(above, below);
    check.near("gain_mhz_per_v swapped", figure(swapped, "gain_mhz_per_v"), -500.0, 500.0 * 0.002);

    Result named = run({"gain", below, above, "--signal", "v(out)", "--level", "0.6", "--step", "0.04", "--from",
                        "20e-9", "--prefix", "band2"});
    check.near("band2_mhz_per_v", figure(named, "band2_mhz_per_v"), 500.0, 500.0 * 0.002);
}

void gain_failures(Check& check)
{
    std::string above = write_oscillator("ring_610mhz_long.txt", 610e6, 60);
    std::string short_run = write_oscillator("ring_590mhz_short.txt", 590e6, 3);

    Result few = run_gain(short_run, above);
    check.fails("3 edges in the run below", few, "need at least 4");
    check.fails("short run named", few, "ring_590mhz_short.txt");
    check.fails("missing file", run_gain(case_file("no_such_file.txt"), above), "cannot open");
    check.fails("missing column", run({"gain", above, above, "--signal", "v(clk)", "--level", "0.6", "--step", "0.04"}),
                "v(clk)");
    check.fails("start before the file",
                run({"gain", above, above, "--signal", "v(out)", "--level", "0.6", "--step", "0.04", "--from", "-1e-9"}),
                "outside the data");
    check.fails("garbled step", run({"gain", above, above, "--signal", "v(out)", "--level", "0.6", "--step", "40mV"}),
                "40mV");
    check.fails("zero step", run({"gain", above, above, "--signal", "v(out)", "--level", "0.6", "--step", "0"}),
                "positive");
    check.fails("one file", run({"gain", above, "--signal", "v(out)", "--level", "0.6", "--step", "0.04"}), "two");
}

// settling
const double rc_tau = 58e-9;

std::string write_step(const std::string& name, double start, double end)
{
    // step at 50 ns into an RC of 58 ns, 550 ns to settle
    std::vector<double> grid = signals::uneven_grid(0.0, 600e-9, {50e-9}, 2e-9, 50e-12, 2e-9, 22);
    std::vector<double> step = signals::sample(grid, [&](double t) {
        return t < 50e-9 ? start : end + (start - end) * std::exp(-(t - 50e-9) / rc_tau);
    });
    std::string path = scratch_file(name);
    signals::write_waveform(path, {"v(vctrl)"}, grid, {step});
    return path;
}

void settle_of_rc_step(Check& check)
{
    std::string rising = write_step("step_rising.txt", 0.0, 0.8);
    Result result = run({"settle", rising, "--signal", "v(vctrl)", "--tolerance", "0.01", "--from", "50e-9"});
    check.near("settle_ns to 1 %", figure(result, "settle_ns"), std::log(100.0) * rc_tau * 1e9, 267.1 * 0.01);
    check.near("settle_final_v", figure(result, "settle_final_v"), 0.8, 1e-3);

    Result loose = run({"settle", rising, "--signal", "v(vctrl)", "--tolerance", "0.1", "--from", "50e-9"});
    check.near("settle_ns to 10 %", figure(loose, "settle_ns"), std::log(10.0) * rc_tau * 1e9, 133.6 * 0.01);

    // from the file's start, which is 50 ns before the step
    Result whole = run({"settle", rising, "--signal", "v(vctrl)", "--tolerance", "0.01", "--prefix", "loop"});
    check.near("loop_ns", figure(whole, "loop_ns"), 50.0 + std::log(100.0) * rc_tau * 1e9, 317.1 * 0.01);

    // 0.6 V away from a final 0.2 V, so 1 % is reached at ln(300) tau
    std::string falling = write_step("step_falling.txt", 0.8, 0.2);
    Result down = run({"settle", falling, "--signal", "v(vctrl)", "--tolerance", "0.01", "--from", "50e-9"});
    check.near("settle_ns falling", figure(down, "settle_ns"), std::log(300.0) * rc_tau * 1e9, 330.8 * 0.01);
    check.near("settle_final_v falling", figure(down, "settle_final_v"), 0.2, 1e-3);
}

void settle_of_ringing(Check& check)
{
    // 1 - exp(-t / 50 ns) cos(2 pi t / 40 ns) leaves +-5 % last on the overshoot at 140 ns
    double tau = 50e-9;
    double omega = 2 * pi / 40e-9;
    auto ringing = [&](double t) { return 1.0 - std::exp(-t / tau) * std::cos(omega * t); };
    std::vector<double> grid = signals::random_grid(0.0, 1e-6, 50e-12, 500e-12, 23);
    std::string path = scratch_file("ringing.txt");
    signals::write_waveform(path, {"v(vctrl)"}, grid, {signals::sample(grid, ringing)});

    // the overshoot falls back through 1.05 once between its peak and the zero of the cosine at 150 ns
    double low = 140e-9;
    double high = 150e-9;
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (low + high);
        (ringing(middle) > 1.05 ? low : high) = middle;
    }

    Result result = run({"settle", path, "--signal", "v(vctrl)", "--tolerance", "0.05"});
    check.near("settle_ns at the last entry", figure(result, "settle_ns"), low * 1e9, 0.05);
    check.near("settle_final_v", figure(result, "settle_final_v"), 1.0, 1e-6);
}

void settle_inside_from_the_start(Check& check)
{
    std::string path = write_step("step_inside.txt", 0.0, 0.8);
    Result result = run({"settle", path, "--signal", "v(vctrl)", "--tolerance", "0.01", "--from", "400e-9"});
    check.near("settle_ns after settling", figure(result, "settle_ns"), 0.0, 0.0);
    check.near("settle_final_v", figure(result, "settle_final_v"), 0.8, 1e-3);
}

void settle_failures(Check& check)
{
    std::vector<double> grid = signals::random_grid(0.0, 1e-6, 1e-9, 5e-9, 24);
    std::string ramp = scratch_file("ramp_moving.txt");
    signals::write_waveform(ramp, {"v(vctrl)"}, grid, {signals::sample(grid, [](double t) { return 1e6 * t; })});
    check.fails("ramp still moving", run({"settle", ramp, "--signal", "v(vctrl)", "--tolerance", "0.01"}),
                "not settled");

    // a pulse back to exactly 0 V
    std::string pulse = scratch_file("pulse_to_zero.txt");
    signals::PulseShape shape{0.0, 0.8, 1e-9, 200e-9};
    signals::write_waveform(pulse, {"v(vctrl)"}, grid,
                            {signals::sample(grid, [&](double t) { return signals::pulse_train({50e-9}, shape, t); })});
    check.fails("final value zero", run({"settle", pulse, "--signal", "v(vctrl)", "--tolerance", "0.01"}), "no width");

    std::string path = write_step("step_checks.txt", 0.0, 0.8);
    check.fails("missing file",
                run({"settle", case_file("no_such_file.txt"), "--signal", "v(vctrl)", "--tolerance", "0.01"}),
                "cannot open");
    check.fails("missing column", run({"settle", path, "--signal", "v(out)", "--tolerance", "0.01"}), "v(out)");
    check.fails("start before the file",
                run({"settle", path, "--signal", "v(vctrl)", "--tolerance", "0.01", "--from", "-1e-9"}),
                "outside the data");
    check.fails("garbled tolerance", run({"settle", path, "--signal", "v(vctrl)", "--tolerance", "1%"}), "1%");
    check.fails("tolerance not a fraction", run({"settle", path, "--signal", "v(vctrl)", "--tolerance", "5"}),
                "fraction");
    check.fails("no tolerance", run({"settle", path, "--signal", "v(vctrl)"}), "--tolerance");
}

// bad input
void broken_files(Check& check)
{
    std::vector<std::string> clock = {"--signal", "v(clk)", "--level", "0.6"};
    auto frequency_of = [&](const std::string& path) {
        std::vector<std::string> arguments = {"frequency", path};
        arguments.insert(arguments.end(), clock.begin(), clock.end());
        return run(arguments);
    };

    check.fails("missing file", frequency_of(case_file("no_such_file.txt")), "cannot open");
    check.fails("empty file", frequency_of(case_file("empty.txt")), "empty");
    check.fails("header only", frequency_of(case_file("header_only.txt")), "fewer than two data rows");
    check.fails("garbled row", frequency_of(case_file("garbled_row.txt")), "line 4");
    check.fails("unparsable field", frequency_of(case_file("bad_field.txt")), "2.40000O0000e-01");
    check.fails("no time column", frequency_of(case_file("no_time.txt")), "time");
    check.fails("time going back", frequency_of(case_file("time_backwards.txt")), "does not increase");
    check.fails("missing column",
                run({"frequency", case_file("ngspice_pulse.txt"), "--signal", "v(out)", "--level", "0.6"}), "v(out)");
}

void too_few_edges_and_bad_windows(Check& check)
{
    std::string path = case_file("ngspice_pulse.txt");
    check.fails("3 edges in the window",
                run({"frequency", path, "--signal", "v(clk)", "--level", "0.6", "--to", "5e-9"}), "need at least 4");
    check.fails("no edge at all", run({"edges", path, "--signal", "v(clk)", "--level", "1.5"}), "no rising edge");
    check.fails("window past the end",
                run({"power", path, "--current", "i(vdd)", "--supply", "1.2", "--to", "9e-9"}), "outside the data");
    check.fails("window before the start",
                run({"power", path, "--current", "i(vdd)", "--supply", "1.2", "--from", "-1e-9"}), "outside the data");
    check.fails("window reversed",
                run({"slope", path, "--signal", "v(clk)", "--from", "4e-9", "--to", "3e-9"}), "not before");
}

void errors_name_the_file(Check& check)
{
    std::string pulse = case_file("ngspice_pulse.txt");
    check.fails("frequency", run({"frequency", pulse, "--signal", "v(clk)", "--level", "0.6", "--to", "5e-9"}),
                pulse + ": found 3 rising edges");
    check.fails("edges", run({"edges", pulse, "--signal", "v(clk)", "--level", "1.5"}), pulse + ": no rising edge");
    check.fails("power", run({"power", pulse, "--current", "i(vdd)", "--supply", "1.2", "--to", "9e-9"}),
                pulse + ": window");
    check.fails("slope", run({"slope", pulse, "--signal", "v(clk)", "--from", "4e-9", "--to", "3e-9"}),
                pulse + ": window");
    check.fails("charge", run({"charge", pulse, "--current", "i(vdd)", "--from", "0", "--to", "9e-9"}),
                pulse + ": window");
    check.fails("pulses", run({"pulses", pulse, "--signal", "v(clk)", "--level", "1.5"}), pulse + ": no whole pulse");

    std::string flat = write_ripple("flat_named.txt", 0.0, 0.0);
    check.fails("spur", run_spur(flat), flat + ": ripple");

    std::string unlocked = write_clock_pair("fb_unlocked_named.txt", std::vector<double>(60, 300e-12));
    check.fails("phase-error", run_phase(unlocked), unlocked + ": not locked");

    std::vector<double> grid = signals::random_grid(0.0, 1e-6, 1e-9, 5e-9, 26);
    std::string ramp = scratch_file("ramp_named.txt");
    signals::write_waveform(ramp, {"v(vctrl)"}, grid, {signals::sample(grid, [](double t) { return 1e6 * t; })});
    check.fails("settle", run({"settle", ramp, "--signal", "v(vctrl)", "--tolerance", "0.01"}),
                ramp + ": not settled");
}

void usage_errors(Check& check)
{
    check.fails("no arguments", run({}));
    check.fails("unknown command", run({"jitter", case_file("ngspice_pulse.txt")}), "unknown command");
    check.fails("missing level", run({"edges", case_file("ngspice_pulse.txt"), "--signal", "v(clk)"}), "--level");
    check.fails("unknown option",
                run({"edges", case_file("ngspice_pulse.txt"), "--signal", "v(clk)", "--level", "0.6", "--fall"}),
                "--fall");
    check.fails("garbled level",
                run({"edges", case_file("ngspice_pulse.txt"), "--signal", "v(clk)", "--level", "0.6V"}), "0.6V");
    check.fails("fractional cycles",
                run({"phase-error", case_file("ngspice_pulse.txt"), "--ref", "v(clk)", "--fb", "v(clk)", "--level",
                     "0.6", "--release", "0", "--cycles", "2.5"}),
                "--cycles");

    Result help = run({"help"});
    check.holds("help exits 0", help.code == 0);
    check.holds("help names every command",
                help.out.find("phase-error") != std::string::npos && help.out.find("absmax") != std::string::npos &&
                    help.out.find("charge FILE") != std::string::npos &&
                    help.out.find("crossing --at") != std::string::npos &&
                    help.out.find("gain BELOW_FILE") != std::string::npos &&
                    help.out.find("settle FILE") != std::string::npos &&
                    help.out.find("pulses FILE") != std::string::npos && help.out.find("--release") != std::string::npos);
}

using Case = harness::Case<Check>;

const std::vector<Case> cases = {
    {"clock_frequency_and_duty", clock_frequency_and_duty},
    {"clock_rising_and_falling_edges", clock_rising_and_falling_edges},
    {"clock_edges_in_window", clock_edges_in_window},
    {"frequency_in_window", frequency_in_window},
    {"frequency_against_target", frequency_against_target},
    {"pulse_resolution", pulse_resolution},
    {"noisy_edges_counted_once", noisy_edges_counted_once},
    {"ngspice_written_file", ngspice_written_file},
    {"phase_error_feedback_late", phase_error_feedback_late},
    {"phase_error_feedback_early", phase_error_feedback_early},
    {"phase_error_lock_time_from_release", phase_error_lock_time_from_release},
    {"phase_error_never_locked", phase_error_never_locked},
    {"phase_error_too_few_cycles", phase_error_too_few_cycles},
    {"phase_error_feedback_stops", phase_error_feedback_stops},
    {"phase_error_steady_drift", phase_error_steady_drift},
    {"phase_error_settling_in_both_orders", phase_error_settling_in_both_orders},
    {"phase_partners_at_the_ends", phase_partners_at_the_ends},
    {"compare_same_step", compare_same_step},
    {"compare_cycle_difference", compare_cycle_difference},
    {"compare_peak_time", compare_peak_time},
    {"compare_settle_time", compare_settle_time},
    {"compare_failures", compare_failures},
    {"power_of_known_current", power_of_known_current},
    {"power_sign", power_sign},
    {"spur_of_ripple", spur_of_ripple},
    {"spur_in_window", spur_in_window},
    {"spur_against_spectrum", spur_against_spectrum},
    {"spur_on_a_ramp", spur_on_a_ramp},
    {"spur_harmonic_alone", spur_harmonic_alone},
    {"spur_without_ripple", spur_without_ripple},
    {"slope_of_ramps", slope_of_ramps},
    {"slope_of_pump_steps", slope_of_pump_steps},
    {"worst_in_both_orders", worst_in_both_orders},
    {"band_overlap", band_overlap},
    {"charge_of_pump_pulses", charge_of_pump_pulses},
    {"charge_sign", charge_sign},
    {"charge_failures", charge_failures},
    {"crossing_of_two_points", crossing_of_two_points},
    {"crossing_failures", crossing_failures},
    {"gain_of_two_runs", gain_of_two_runs},
    {"gain_failures", gain_failures},
    {"settle_of_rc_step", settle_of_rc_step},
    {"settle_of_ringing", settle_of_ringing},
    {"settle_inside_from_the_start", settle_inside_from_the_start},
    {"settle_failures", settle_failures},
    {"broken_files", broken_files},
    {"too_few_edges_and_bad_windows", too_few_edges_and_bad_windows},
    {"errors_name_the_file", errors_name_the_file},
    {"usage_errors", usage_errors},
};

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_folder = argv[1];
    if (argc > 2)
        scratch_folder = argv[2];
    std::filesystem::create_directories(scratch_folder);

    return harness::run_cases(cases, known_misses);
}
