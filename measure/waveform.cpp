#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

double interpolate(const Trace& trace, std::size_t after, double at)
{
    double t0 = trace.time[after - 1];
    double t1 = trace.time[after];
    double v0 = trace.value[after - 1];
    double v1 = trace.value[after];
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}

std::string format_number(double number)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", number);
    return text;
}

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(number))
        throw MeasureError(what + ": '" + text + "' is not a finite number");
    return number;
}

namespace {

Waveform read_columns(const std::string& path, bool time_scale)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    Waveform waveform;
    waveform.path = path;

    // header
    std::string line;
    std::size_t line_number = 0;
    while (waveform.names.empty() && std::getline(file, line)) {
        ++line_number;
        waveform.names = split_fields(line);
    }
    if (waveform.names.empty())
        throw MeasureError(path + ": file is empty");
    if (time_scale && lower(waveform.names.front()) != "time")
        throw MeasureError(path + ": first column of the header is '" + waveform.names.front() +
                           "', expected 'time' (wrdata needs wr_vecnames and wr_singlescale)");
    for (std::size_t i = 0; i < waveform.names.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(waveform.names[i]) == lower(waveform.names[j]))
                throw MeasureError(path + ": column '" + waveform.names[i] +
                                   "' appears twice in the header (is wr_singlescale set?)");

    // rows
    std::size_t width = waveform.names.size();
    waveform.columns.assign(width - 1, {});
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != width)
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                               std::to_string(width));
        double time = parse_number(fields[0], where);
        if (!waveform.time.empty() && time <= waveform.time.back())
            throw MeasureError(where + ": " + waveform.names.front() + " " + fields[0] + " does not increase");
        waveform.time.push_back(time);
        for (std::size_t k = 1; k < width; ++k)
            waveform.columns[k - 1].push_back(parse_number(fields[k], where));
    }
    if (waveform.time.size() < 2)
        throw MeasureError(path + ": fewer than two data rows");
    return waveform;
}

}

Waveform read_waveform(const std::string& path)
{
    return read_columns(path, true);
}

Waveform read_sweep(const std::string& path)
{
    return read_columns(path, false);
}

ErrorTable read_error_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    ErrorTable table;
    table.path = path;
    std::string line;
    std::size_t line_number = 0;
    bool header = false;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        std::string where = path + " line " + std::to_string(line_number);

        // header first
        if (!header) {
            if (fields != std::vector<std::string>{"reference_time_s", "error_s"})
                throw MeasureError(where + ": header is '" + line + "', expected 'reference_time_s error_s'");
            header = true;
            continue;
        }

        // rows
        if (fields.size() != 2)
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " fields, expected 2");
        double time = parse_number(fields[0], where);
        if (!table.reference_time.empty() && time <= table.reference_time.back())
            throw MeasureError(where + ": reference time " + fields[0] + " does not increase");
        table.reference_time.push_back(time);
        table.error.push_back(parse_number(fields[1], where));
    }
    if (!header)
        throw MeasureError(path + ": no header 'reference_time_s error_s'");
    if (table.reference_time.size() < 2)
        throw MeasureError(path + ": fewer than two reference edges");
    return table;
}

Trace Waveform::trace(const std::string& name) const
{
    for (std::size_t k = 1; k < names.size(); ++k)
        if (lower(names[k]) == lower(name))
            return Trace{time, columns[k - 1]};

    std::string available;
    for (std::size_t k = 1; k < names.size(); ++k)
        available += (k > 1 ? " " : "") + names[k];
    throw MeasureError(path + ": no column '" + name + "' (columns: " + available + ")");
}

void check_window(const Trace& trace, double from, double to)
{
    if (trace.time.size() < 2)
        throw MeasureError("trace has fewer than two samples");
    double first = trace.time.front();
    double last = trace.time.back();
    if (!(from < to))
        throw MeasureError("window start " + format_number(from) + " s is not before its end " +
                           format_number(to) + " s");
    if (from < first || to > last)
        throw MeasureError("window " + format_number(from) + " to " + format_number(to) +
                           " s lies outside the data, " + format_number(first) + " to " +
                           format_number(last) + " s");
}

Trace window(const Trace& trace, double from, double to)
{
    check_window(trace, from, to);

    // samples inside, with interpolated end points
    Trace inside;
    std::size_t k = 1;
    while (trace.time[k] < from)
        ++k;
    inside.time.push_back(from);
    inside.value.push_back(interpolate(trace, k, from));
    for (; k < trace.time.size() && trace.time[k] < to; ++k) {
        if (trace.time[k] > from) {
            inside.time.push_back(trace.time[k]);
            inside.value.push_back(trace.value[k]);
        }
    }
    std::size_t after = std::min(k, trace.time.size() - 1);
    inside.time.push_back(to);
    inside.value.push_back(interpolate(trace, after, to));
    return inside;
}

}
