#pragma once

#include <string>

namespace measure {

struct MergedNetlist {
    std::string text;
    long fingers;
    long devices;
    long capacitors;
    double capacitance;
};

// A value with an optional SPICE scale suffix (f, p, n, u, m, k, meg, g, t), nothing after it.
double spice_value(const std::string& text, const std::string& what);

// Parallel fingers of a flat extracted .subckt merged into one finger repeated by m, every device
// set to pre_layout=1; capacitors and comments pass unchanged. path names the source in messages.
MergedNetlist merge_fingers(const std::string& text, const std::string& path);

}
