#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// every failed measurement is reported through this, never through a default value
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    Trace trace(const std::string& name) const;
};

Waveform read_waveform(const std::string& path);

// a DC sweep or a noise spectrum: any increasing first column, such as v-sweep or frequency
Waveform read_sweep(const std::string& path);

// t_fb - t_ref per reference edge, as shoclk-model step writes it
struct ErrorTable {
    std::string path;
    std::vector<double> reference_time;
    std::vector<double> error;
};

ErrorTable read_error_table(const std::string& path);

double parse_number(const std::string& text, const std::string& what);

std::string format_number(double number);

void check_window(const Trace& trace, double from, double to);

Trace window(const Trace& trace, double from, double to);

}
