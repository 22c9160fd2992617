#include "command.hpp"

#include "figures.hpp"
#include "waveform.hpp"

#include <cmath>
#include <map>
#include <ostream>
#include <set>
#include <utility>

namespace measure {

namespace {

const char* const usage_text = R"(usage: shoclk-measure COMMAND [FILE] OPTIONS

FILE is a waveform written by ngspice's wrdata after 'set wr_vecnames' and
'set wr_singlescale'. Signals are named as in its header, such as v(clk) or
i(vdd). Times are in seconds, voltages in volts and frequencies in hertz.
--from and --to limit the window and default to the whole file.

Each figure is printed on stdout as 'name = number'. On any failure nothing is
printed there, a message goes to stderr and the exit status is 1 (2 for a
usage error).

  edges FILE --signal NAME --level V [--falling] [--from T] [--to T] [--hysteresis V]
      Crossing times through V, linearly interpolated between samples.
      Prints one 'edge = t' line (seconds) for each rising (default) or
      falling edge in the window.

  frequency FILE --signal NAME --level V [--from T] [--to T] [--prefix P] [--hysteresis V]
            [--target HZ [--within PCT]]
      Mean frequency over the whole cycles from the first to the last rising
      edge in the window (at least 4 edges), and the duty cycle as mean high
      time over mean period. Prints P_mhz and P_duty_pct (P is 'frequency'
      unless given). With --target, also P_error_pct, 100 (f - target) /
      target; with --within as well, fails unless |P_error_pct| <= PCT.

  pulses FILE --signal NAME --level V [--from T] [--to T] [--prefix P] [--hysteresis V]
      Every whole high pulse in the window, from a rising edge to the next
      falling edge. Prints P_count, P_points_min (the fewest time points of
      the file from the rising to the falling crossing of any pulse, which
      says whether the time step resolved it), P_width_min_ps and
      P_width_max_ps (P is 'pulse' unless given). Fails when no whole pulse
      lies in the window.

  phase-error FILE --ref NAME --fb NAME --level V --release T [--cycles 20] [--lock-ps 100]
              [--hysteresis V]
      t_fb - t_ref from each rising reference edge to the nearest rising
      feedback edge. Every edge of either clock must have a partner within
      half a reference period; only an edge whose half period reaches past
      the start or the end of the record, where its partner may lie, is left
      without one. Any other edge without a partner (a feedback that stops
      or slips a cycle, an extra feedback edge, a reference that stops)
      fails. Prints first_error_ps (the error at the first partnered
      reference edge, the phase step a loop run starts from),
      held_error_ps (largest magnitude over the last N reference edges),
      mean_error_ps (signed mean over the same edges, positive when the
      feedback is late), settle_drift_ps (magnitude of the change of the
      mean over the last 10 reference edges from the mean over the 10
      before) and lock_time_us (from the release T to the first reference
      edge from which every error stays below --lock-ps; fails if the last
      one does not).

  compare FILE --ref NAME --fb NAME --level V --release T --model MODEL --model-release T
          [--hysteresis V]
      The model against the transistors on the response to a phase step.
      The transistors' t_fb - t_ref for each reference edge after the
      release T is found as phase-error finds it, failing on any edge
      without a partner. MODEL is the file that shoclk-model step writes:
      '#' comments, the header 'reference_time_s error_s', then one row per
      reference edge. Each run's times are counted from its own release, and
      the two runs' edges are paired in order; different counts, or a pair
      more than a quarter of the reference period apart, fail. The peak is
      the largest |t_fb - t_ref| of a run (the first on a tie), and a run
      settles when it enters, for good, its final value (the mean over the
      last 10 edges) +- 10 % of its peak, the entry interpolated between
      edges; a run that ends outside fails. Prints compare_edges,
      transistor_ and model_ peak_ps, peak_time_ns and settle_time_ns,
      cycle_difference_ps (the largest |model - transistor| over all
      edges), cycle_error_pct (that over the transistors' |peak|),
      peak_time_error_pct and settle_time_error_pct (|model - transistor|
      over the transistors' time), and model_error_pct, the worst of the
      three.

  power FILE --current NAME --supply V [--from T] [--to T]
      Average power delivered by a supply source connected from its node to
      ground, over the window. ngspice counts a source's current as flowing
      into its positive terminal, so it is negative while the source delivers
      and the power is -V x i. A source that absorbs energy gives a negative
      figure. Prints power_mw.

  spur FILE --signal NAME --fref HZ --kvco HZ_PER_V [--from T] [--to T]
      Peak amplitude A1 of the fref tone of a control voltage over the last
      whole reference periods in the window, after the least-squares line
      over those periods is taken off, and the reference spur it makes
      on an oscillator of gain Kvco by narrow-band FM,
      20 log10(Kvco x A1 / (2 fref)). Prints ripple_mv and spur_dbc.

  slope FILE --signal NAME --from T --to T
      Least-squares slope over the window, fitted in continuous time to the
      linearly interpolated signal, so crowded time steps around pump pulses
      carry no extra weight. Prints slope_v_per_us.

  charge FILE --current NAME [--current NAME ...] --from T --to T [--name N]
      Charge carried by the sum of the currents over the window, the
      trapezoidal integral on the file's time steps, in fC. --from and --to
      are required. The sign is the file's: ngspice counts the current of a
      0 V probe source as positive when it flows into the probe's first node
      and out of its second, so a probe placed from the pump's output to the
      filter reads positive while the pump sources charge into the filter.
      Prints N (charge_fc unless given).

  crossing --at X1 --value Y1 --at X2 --value Y2 [--name N]
      X where the straight line through the two points is zero, interpolated
      or extrapolated, in the unit of X. Fails when Y1 equals Y2. Prints N
      (crossing unless given).

  gain BELOW_FILE ABOVE_FILE --signal NAME --level V --step V [--from T] [--prefix P]
      Oscillator gain from two runs whose control voltages are --step apart,
      the second file above the first: the mean frequency of each as
      'frequency' finds it, and (f_above - f_below) / step, left negative if
      it is. Prints P_below_mhz, P_above_mhz and P_mhz_per_v (P is 'gain'
      unless given).

  settle FILE --signal NAME --tolerance FRACTION [--from T] [--prefix P]
      Settling time of a step, from --from to the last entry into the band of
      +- FRACTION x |final| around the final value, which is the last sample;
      0 when the signal stays inside from --from on. Fails if the last 5 % of
      the record is not inside the band. Prints P_ns and P_final_v (P is
      'settle' unless given).

  overlap --top F_TOP --bottom F_BOTTOM
      Band overlap 100 x (f_top - f_bottom) / f_bottom, any frequency unit.
      Prints overlap_pct.

  worst max|min|absmax --name N VALUE...
      Largest, smallest, or largest in magnitude keeping its sign (the
      positive one on a tie). Prints N.

  help
      Prints this text.

An edge counts only after the signal has been on the other side of the level
by the hysteresis, 10 % of |level| unless --hysteresis is given, so noise near
the level is not counted twice.
)";

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

using Figures = std::vector<std::pair<std::string, double>>;

// named options after the command word, the rest positional; a repeated option keeps its order
class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& valued,
            const std::set<std::string>& flags, const std::set<std::string>& repeated = {})
    {
        for (std::size_t k = 1; k < words.size(); ++k) {
            const std::string& word = words[k];
            if (word.rfind("--", 0) != 0) {
                positional.push_back(word);
                continue;
            }
            if (repeated.count(word)) {
                if (k + 1 >= words.size())
                    throw UsageError("option " + word + " needs a value");
                lists_[word].push_back(words[++k]);
                continue;
            }
            if (values_.count(word) || flags_.count(word))
                throw UsageError("option " + word + " given twice");
            if (flags.count(word)) {
                flags_.insert(word);
            } else if (valued.count(word)) {
                if (k + 1 >= words.size())
                    throw UsageError("option " + word + " needs a value");
                values_[word] = words[++k];
            } else {
                throw UsageError("unknown option " + word + " for " + words.front());
            }
        }
    }

    std::vector<std::string> positional;

    bool flag(const std::string& name) const { return flags_.count(name) != 0; }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("option " + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const { return parse_number(text(name), "option " + name); }

    double number_or(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::vector<std::string> texts(const std::string& name) const
    {
        auto found = lists_.find(name);
        return found == lists_.end() ? std::vector<std::string>{} : found->second;
    }

private:
    std::map<std::string, std::string> values_;
    std::map<std::string, std::vector<std::string>> lists_;
    std::set<std::string> flags_;
};

std::string figure_name(const std::string& name)
{
    if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
        throw UsageError("figure name '" + name + "' must be one word without '='");
    return name;
}

Waveform file_argument(const Options& options)
{
    if (options.positional.size() != 1)
        throw UsageError("expected exactly one waveform file");
    return read_waveform(options.positional.front());
}

// a failure in measuring a file names the file, as a failure in reading it does
template <typename Body>
Figures on_file(const std::string& path, Body body)
{
    try {
        return body();
    } catch (const UsageError&) {
        throw;
    } catch (const MeasureError& error) {
        std::string message = error.what();
        if (message.rfind(path, 0) == 0)
            throw;
        throw MeasureError(path + ": " + message);
    }
}

std::pair<double, double> window_of(const Options& options, const Trace& trace)
{
    double from = options.number_or("--from", trace.time.front());
    double to = options.number_or("--to", trace.time.back());
    check_window(trace, from, to);
    return {from, to};
}

double hysteresis_of(const Options& options, double level)
{
    return options.number_or("--hysteresis", default_hysteresis(level));
}

ClockFigures clock_of(const Trace& trace, double level, double hysteresis, double from, double to)
{
    std::vector<double> rising = edges_within(find_edges(trace, level, Direction::rising, hysteresis), from, to);
    std::vector<double> falling = edges_within(find_edges(trace, level, Direction::falling, hysteresis), from, to);
    return clock_figures(rising, falling);
}

Figures edges_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--level", "--from", "--to", "--hysteresis"}, {"--falling"});
    Waveform waveform = file_argument(options);
    std::string signal = options.text("--signal");
    Trace trace = waveform.trace(signal);
    double level = options.number("--level");
    Direction direction = options.flag("--falling") ? Direction::falling : Direction::rising;

    return on_file(waveform.path, [&]() -> Figures {
        auto [from, to] = window_of(options, trace);
        std::vector<double> edges =
            edges_within(find_edges(trace, level, direction, hysteresis_of(options, level)), from, to);
        if (edges.empty())
            throw MeasureError(std::string("no ") + (options.flag("--falling") ? "falling" : "rising") +
                               " edge of " + signal + " through " + format_number(level) + " V in the window");

        Figures figures;
        for (double t : edges)
            figures.emplace_back("edge", t);
        return figures;
    });
}

Figures frequency_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--level", "--from", "--to", "--prefix", "--hysteresis", "--target", "--within"},
                    {});
    Waveform waveform = file_argument(options);
    Trace trace = waveform.trace(options.text("--signal"));
    double level = options.number("--level");
    double hysteresis = hysteresis_of(options, level);
    std::string prefix = figure_name(options.has("--prefix") ? options.text("--prefix") : "frequency");
    if (options.has("--within") && !options.has("--target"))
        throw UsageError("--within needs --target");
    double target = options.number_or("--target", 1.0);
    if (!(target > 0.0))
        throw UsageError("--target must be positive");
    double within = options.number_or("--within", 0.0);
    if (options.has("--within") && !(within > 0.0))
        throw UsageError("--within must be positive");

    return on_file(waveform.path, [&]() -> Figures {
        auto [from, to] = window_of(options, trace);
        ClockFigures clock = clock_of(trace, level, hysteresis, from, to);
        Figures figures{{prefix + "_mhz", clock.frequency_hz * 1e-6}, {prefix + "_duty_pct", clock.duty_pct}};
        if (!options.has("--target"))
            return figures;

        double error = 100.0 * (clock.frequency_hz - target) / target;
        if (options.has("--within") && !(std::fabs(error) <= within))
            throw MeasureError(prefix + " runs at " + format_number(clock.frequency_hz * 1e-6) + " MHz, " +
                               format_number(error) + " % from " + format_number(target * 1e-6) +
                               " MHz, outside +-" + format_number(within) + " %");
        figures.emplace_back(prefix + "_error_pct", error);
        return figures;
    });
}

Figures pulses_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--level", "--from", "--to", "--prefix", "--hysteresis"}, {});
    Waveform waveform = file_argument(options);
    Trace trace = waveform.trace(options.text("--signal"));
    double level = options.number("--level");
    double hysteresis = hysteresis_of(options, level);
    std::string prefix = figure_name(options.has("--prefix") ? options.text("--prefix") : "pulse");

    return on_file(waveform.path, [&]() -> Figures {
        auto [from, to] = window_of(options, trace);
        PulseFigures pulses = pulse_figures(trace, level, hysteresis, from, to);
        return {{prefix + "_count", static_cast<double>(pulses.count)},
                {prefix + "_points_min", static_cast<double>(pulses.fewest_points)},
                {prefix + "_width_min_ps", pulses.shortest * 1e12},
                {prefix + "_width_max_ps", pulses.longest * 1e12}};
    });
}

Figures phase_error_command(const std::vector<std::string>& words)
{
    Options options(words, {"--ref", "--fb", "--level", "--release", "--cycles", "--lock-ps", "--hysteresis"}, {});
    Waveform waveform = file_argument(options);
    Trace reference = waveform.trace(options.text("--ref"));
    Trace feedback = waveform.trace(options.text("--fb"));
    double level = options.number("--level");
    double hysteresis = hysteresis_of(options, level);
    double release = options.number("--release");
    double cycles = options.number_or("--cycles", 20.0);
    if (cycles < 1.0 || cycles != std::floor(cycles) || cycles > 1e9)
        throw UsageError("--cycles must be a positive whole number");
    double lock_limit = options.number_or("--lock-ps", 100.0) * 1e-12;
    if (!(lock_limit > 0.0))
        throw UsageError("--lock-ps must be positive");

    return on_file(waveform.path, [&]() -> Figures {
        std::vector<PhaseSample> samples =
            phase_samples(find_edges(reference, level, Direction::rising, hysteresis),
                          find_edges(feedback, level, Direction::rising, hysteresis), waveform.time.front(),
                          waveform.time.back());
        std::size_t count = static_cast<std::size_t>(cycles);

        // the plan's settling test: the last 10 reference cycles against the 10 before
        return {{"first_error_ps", samples.front().error * 1e12},
                {"held_error_ps", held_error(samples, count) * 1e12},
                {"mean_error_ps", mean_error(samples, count) * 1e12},
                {"settle_drift_ps", settle_drift(samples, 10) * 1e12},
                {"lock_time_us", lock_time(samples, lock_limit, release) * 1e6}};
    });
}

Figures compare_command(const std::vector<std::string>& words)
{
    Options options(words, {"--ref", "--fb", "--level", "--release", "--model", "--model-release", "--hysteresis"}, {});
    Waveform waveform = file_argument(options);
    Trace reference = waveform.trace(options.text("--ref"));
    Trace feedback = waveform.trace(options.text("--fb"));
    double level = options.number("--level");
    double hysteresis = hysteresis_of(options, level);
    double release = options.number("--release");
    std::string model_path = options.text("--model");
    double model_release = options.number("--model-release");
    ErrorTable table = read_error_table(model_path);

    // transistors' edges after release, then the model's, each from its own release
    std::vector<PhaseSample> transistor;
    on_file(waveform.path, [&]() -> Figures {
        for (const PhaseSample& sample :
             phase_samples(find_edges(reference, level, Direction::rising, hysteresis),
                           find_edges(feedback, level, Direction::rising, hysteresis), waveform.time.front(),
                           waveform.time.back()))
            if (sample.reference_time >= release)
                transistor.push_back(PhaseSample{sample.reference_time - release, sample.error});
        return {};
    });
    std::vector<PhaseSample> model;
    for (std::size_t k = 0; k < table.reference_time.size(); ++k)
        model.push_back(PhaseSample{table.reference_time[k] - model_release, table.error[k]});

    StepComparison comparison;
    try {
        comparison = compare_steps(transistor, model);
    } catch (const MeasureError& error) {
        throw MeasureError(waveform.path + " against " + model_path + ": " + error.what());
    }
    return {{"compare_edges", static_cast<double>(comparison.edges)},
            {"transistor_peak_ps", comparison.transistor.peak * 1e12},
            {"model_peak_ps", comparison.model.peak * 1e12},
            {"transistor_peak_time_ns", comparison.transistor.peak_time * 1e9},
            {"model_peak_time_ns", comparison.model.peak_time * 1e9},
            {"transistor_settle_time_ns", comparison.transistor.settle_time * 1e9},
            {"model_settle_time_ns", comparison.model.settle_time * 1e9},
            {"cycle_difference_ps", comparison.cycle_difference * 1e12},
            {"cycle_error_pct", comparison.cycle_pct},
            {"peak_time_error_pct", comparison.peak_time_pct},
            {"settle_time_error_pct", comparison.settle_time_pct},
            {"model_error_pct", comparison.worst_pct}};
}

Figures power_command(const std::vector<std::string>& words)
{
    Options options(words, {"--current", "--supply", "--from", "--to"}, {});
    Waveform waveform = file_argument(options);
    Trace current = waveform.trace(options.text("--current"));
    double supply = options.number("--supply");

    return on_file(waveform.path, [&]() -> Figures {
        auto [from, to] = window_of(options, current);
        return {{"power_mw", average_power(window(current, from, to), supply) * 1e3}};
    });
}

Figures spur_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--fref", "--kvco", "--from", "--to"}, {});
    Waveform waveform = file_argument(options);
    Trace trace = waveform.trace(options.text("--signal"));
    double reference_frequency = options.number("--fref");
    double kvco = options.number("--kvco");

    return on_file(waveform.path, [&]() -> Figures {
        auto [from, to] = window_of(options, trace);
        double amplitude = tone_amplitude(window(trace, from, to), reference_frequency);
        return {{"ripple_mv", amplitude * 1e3}, {"spur_dbc", spur_dbc(kvco, amplitude, reference_frequency)}};
    });
}

Figures slope_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--from", "--to"}, {});
    Waveform waveform = file_argument(options);
    Trace trace = waveform.trace(options.text("--signal"));
    double from = options.number("--from");
    double to = options.number("--to");

    return on_file(waveform.path,
                   [&]() -> Figures { return {{"slope_v_per_us", slope(window(trace, from, to)) * 1e-6}}; });
}

Figures charge_command(const std::vector<std::string>& words)
{
    Options options(words, {"--from", "--to", "--name"}, {}, {"--current"});
    Waveform waveform = file_argument(options);
    std::vector<std::string> names = options.texts("--current");
    if (names.empty())
        throw UsageError("option --current is required");
    for (std::size_t k = 0; k < names.size(); ++k)
        for (std::size_t j = 0; j < k; ++j)
            if (names[j] == names[k])
                throw UsageError("current " + names[k] + " given twice");
    std::string name = figure_name(options.has("--name") ? options.text("--name") : "charge_fc");
    double from = options.number("--from");
    double to = options.number("--to");

    std::vector<Trace> traces;
    for (const std::string& current : names)
        traces.push_back(waveform.trace(current));
    return on_file(waveform.path, [&]() -> Figures {
        std::vector<Trace> currents;
        for (const Trace& trace : traces)
            currents.push_back(window(trace, from, to));
        return {{name, charge(currents) * 1e15}};
    });
}

Figures crossing_command(const std::vector<std::string>& words)
{
    Options options(words, {"--name"}, {}, {"--at", "--value"});
    if (!options.positional.empty())
        throw UsageError("crossing takes no file or value besides --at and --value");
    std::vector<std::string> at = options.texts("--at");
    std::vector<std::string> value = options.texts("--value");
    if (at.size() != 2 || value.size() != 2)
        throw UsageError("crossing needs exactly two points, each given as --at X --value Y");
    std::string name = figure_name(options.has("--name") ? options.text("--name") : "crossing");

    double x1 = parse_number(at[0], "first --at");
    double y1 = parse_number(value[0], "first --value");
    double x2 = parse_number(at[1], "second --at");
    double y2 = parse_number(value[1], "second --value");
    return {{name, zero_crossing(x1, y1, x2, y2)}};
}

double run_frequency(const std::string& path, const Options& options)
{
    Waveform waveform = read_waveform(path);
    Trace trace = waveform.trace(options.text("--signal"));
    double level = options.number("--level");
    double from = options.number_or("--from", trace.time.front());

    // the window and edge messages do not name the file, and two are read
    try {
        check_window(trace, from, trace.time.back());
        return clock_of(trace, level, default_hysteresis(level), from, trace.time.back()).frequency_hz;
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

Figures gain_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--level", "--step", "--from", "--prefix"}, {});
    if (options.positional.size() != 2)
        throw UsageError("expected two waveform files, the run below and then the run above");
    double step = options.number("--step");
    std::string prefix = figure_name(options.has("--prefix") ? options.text("--prefix") : "gain");

    double below = run_frequency(options.positional[0], options);
    double above = run_frequency(options.positional[1], options);
    return {{prefix + "_below_mhz", below * 1e-6},
            {prefix + "_above_mhz", above * 1e-6},
            {prefix + "_mhz_per_v", oscillator_gain(below, above, step) * 1e-6}};
}

Figures settle_command(const std::vector<std::string>& words)
{
    Options options(words, {"--signal", "--tolerance", "--from", "--prefix"}, {});
    Waveform waveform = file_argument(options);
    Trace trace = waveform.trace(options.text("--signal"));
    double tolerance = options.number("--tolerance");
    double from = options.number_or("--from", trace.time.front());
    std::string prefix = figure_name(options.has("--prefix") ? options.text("--prefix") : "settle");

    return on_file(waveform.path, [&]() -> Figures {
        Settling step = settling(trace, from, tolerance);
        return {{prefix + "_ns", step.time * 1e9}, {prefix + "_final_v", step.final_value}};
    });
}

Figures overlap_command(const std::vector<std::string>& words)
{
    Options options(words, {"--top", "--bottom"}, {});
    if (!options.positional.empty())
        throw UsageError("overlap takes no file or value besides --top and --bottom");

    return {{"overlap_pct", overlap_pct(options.number("--top"), options.number("--bottom"))}};
}

Figures worst_command(const std::vector<std::string>& words)
{
    Options options(words, {"--name"}, {});
    if (options.positional.empty())
        throw UsageError("worst needs a mode: max, min or absmax");
    Worst mode = parse_worst(options.positional.front());
    std::string name = figure_name(options.text("--name"));

    std::vector<double> values;
    for (std::size_t k = 1; k < options.positional.size(); ++k)
        values.push_back(parse_number(options.positional[k], "value " + std::to_string(k)));

    return {{name, worst(mode, values)}};
}

}

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty()) {
        err << usage_text;
        return 2;
    }
    const std::string& command = arguments.front();
    if (command == "help" || command == "--help" || command == "-h") {
        out << usage_text;
        return 0;
    }

    // all figures are computed before any is printed, so a failure prints none
    try {
        Figures figures;
        if (command == "edges")
            figures = edges_command(arguments);
        else if (command == "frequency")
            figures = frequency_command(arguments);
        else if (command == "pulses")
            figures = pulses_command(arguments);
        else if (command == "phase-error")
            figures = phase_error_command(arguments);
        else if (command == "compare")
            figures = compare_command(arguments);
        else if (command == "power")
            figures = power_command(arguments);
        else if (command == "spur")
            figures = spur_command(arguments);
        else if (command == "slope")
            figures = slope_command(arguments);
        else if (command == "charge")
            figures = charge_command(arguments);
        else if (command == "crossing")
            figures = crossing_command(arguments);
        else if (command == "gain")
            figures = gain_command(arguments);
        else if (command == "settle")
            figures = settle_command(arguments);
        else if (command == "overlap")
            figures = overlap_command(arguments);
        else if (command == "worst")
            figures = worst_command(arguments);
        else
            throw UsageError("unknown command '" + command + "'");

        for (const auto& [name, value] : figures)
            out << name << " = " << format_number(value) << "\n";
        out.flush();
        return 0;
    } catch (const UsageError& error) {
        err << "shoclk-measure " << command << ": " << error.what() << "\n"
            << "run 'shoclk-measure help' for usage\n";
        return 2;
    } catch (const std::exception& error) {
        err << "shoclk-measure " << command << ": " << error.what() << "\n";
        return 1;
    }
}

}
