#include "netlist.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace measure {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// the parameters that Magic writes on a transistor; any other fails, since it could not be summed
const std::vector<std::string> summed = {"w", "ng", "ad", "as", "pd", "ps"};
const std::set<std::string> known = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout"};

struct Device {
    std::string name;
    std::string drain, gate, source, bulk, model;
    double length;
    std::map<std::string, double> values;
};

Device device_of(const std::vector<std::string>& words, const std::string& where)
{
    // name, four nets and a model before the first parameter
    std::size_t first = 0;
    while (first < words.size() && words[first].find('=') == std::string::npos)
        ++first;
    if (first != 6)
        throw MeasureError(where + ": " + words.front() + " is not a device of four nets and a model");
    Device device{words[0], words[1], words[2], words[3], words[4], words[5], 0.0, {}};
    for (std::size_t k = first; k < words.size(); ++k) {
        std::size_t equals = words[k].find('=');
        std::string key = lower(words[k].substr(0, equals));
        if (equals == std::string::npos || !known.count(key))
            throw MeasureError(where + ": " + device.name + ": '" + words[k] + "' is none of w, l, ng, ad, as, pd, ps and pre_layout");
        if (device.values.count(key))
            throw MeasureError(where + ": " + device.name + ": " + key + " given twice");
        device.values[key] = spice_value(words[k].substr(equals + 1), where + ": " + device.name + " " + key);
    }
    for (const char* key : {"w", "l", "ad", "as", "pd", "ps"})
        if (!device.values.count(key))
            throw MeasureError(where + ": " + device.name + " has no " + key);
    device.values.emplace("ng", 1.0);
    double fingers = device.values["ng"];
    if (!(fingers >= 1.0) || fingers != std::floor(fingers))
        throw MeasureError(where + ": " + device.name + ": ng is not a whole number of one or more");
    if (!(device.values["w"] > 0.0) || !(device.values["l"] > 0.0))
        throw MeasureError(where + ": " + device.name + ": w and l must be positive");
    device.length = device.values["l"];
    device.values.erase("l");
    device.values.erase("pre_layout");
    return device;
}

bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

// the same model, gate, bulk, length and finger width, and the same drain and source either way round
bool parallel(const Device& a, const Device& b, bool& reversed)
{
    if (a.model != b.model || a.gate != b.gate || a.bulk != b.bulk || !same(a.length, b.length) ||
        !same(a.values.at("w") / a.values.at("ng"), b.values.at("w") / b.values.at("ng")))
        return false;
    reversed = !(a.drain == b.drain && a.source == b.source);
    return !reversed || (a.drain == b.source && a.source == b.drain);
}

std::string scaled(double value, double scale, const char* suffix)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g%s", value / scale, suffix);
    return text;
}

// One finger repeated by m: the kit gives a device of ng fingers the outer gate fringe (cfrw) of
// one finger alone, so a device with w and ng summed would lose that of every other finger.
// The junction terms are linear in area and perimeter, so each copy carries the mean.
std::string device_line(const Device& device)
{
    const auto& v = device.values;
    double copies = v.at("ng");
    return device.name + " " + device.drain + " " + device.gate + " " + device.source + " " + device.bulk + " " +
           device.model + " w=" + scaled(v.at("w") / copies, 1e-6, "u") + " l=" + scaled(device.length, 1e-6, "u") +
           " ng=1 m=" + scaled(copies, 1.0, "") + " ad=" + scaled(v.at("ad") / copies, 1e-12, "p") +
           " as=" + scaled(v.at("as") / copies, 1e-12, "p") + " pd=" + scaled(v.at("pd") / copies, 1e-6, "u") +
           " ps=" + scaled(v.at("ps") / copies, 1e-6, "u") + " pre_layout=1";
}

}

double spice_value(const std::string& text, const std::string& what)
{
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3},
        {"g", 1e9},   {"t", 1e12}};
    std::string number = lower(text);
    double scale = 1.0;
    for (const auto& [suffix, factor] : scales) {
        if (number.size() > suffix.size() && number.compare(number.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            std::isdigit(static_cast<unsigned char>(number[number.size() - suffix.size() - 1]))) {
            number.erase(number.size() - suffix.size());
            scale = factor;
            break;
        }
    }
    if (number.empty() || number.find_first_not_of("0123456789.eE+-") != std::string::npos)
        throw MeasureError(what + ": '" + text + "' is not a value");
    return parse_number(number, what) * scale;
}

MergedNetlist merge_fingers(const std::string& text, const std::string& path)
{
    // continuation lines join the line above
    std::vector<std::pair<std::size_t, std::string>> lines;
    std::istringstream stream(text);
    std::string line;
    std::size_t number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::size_t start = line.find_first_not_of(" \t");
        if (start != std::string::npos && line[start] == '+') {
            if (lines.empty() || lines.back().second.empty() || lines.back().second[0] == '*')
                throw MeasureError(path + " line " + std::to_string(number) + ": continuation with no element above");
            lines.back().second += " " + line.substr(start + 1);
        } else {
            lines.emplace_back(number, line);
        }
    }

    // devices in order of first appearance, each later finger folded into its group
    std::vector<Device> devices;
    std::vector<std::string> out;
    std::vector<long> slots;
    std::set<std::string> names;
    MergedNetlist merged{"", 0, 0, 0, 0.0};
    int subcircuits = 0;
    bool inside = false;
    for (const auto& [line_number, content] : lines) {
        std::string where = path + " line " + std::to_string(line_number);
        std::vector<std::string> words = words_of(content);
        if (words.empty() || words[0][0] == '*') {
            out.push_back(content);
            slots.push_back(-1);
            continue;
        }
        std::string head = lower(words[0]);
        if (head == ".subckt") {
            if (inside || subcircuits > 0)
                throw MeasureError(where + ": a second .subckt; the netlist must be one flat cell");
            inside = true;
            ++subcircuits;
        } else if (head == ".ends") {
            if (!inside)
                throw MeasureError(where + ": .ends with no .subckt");
            inside = false;
        } else if (!inside) {
            throw MeasureError(where + ": '" + content + "' lies outside the .subckt");
        } else if (head[0] == 'x') {
            if (!names.insert(head).second)
                throw MeasureError(where + ": " + words[0] + " given twice");
            Device device = device_of(words, where);
            merged.fingers += static_cast<long>(device.values["ng"]);
            bool reversed = false;
            auto group = std::find_if(devices.begin(), devices.end(),
                                      [&](const Device& d) { return parallel(d, device, reversed); });
            if (group == devices.end()) {
                slots.push_back(static_cast<long>(devices.size()));
                out.emplace_back();
                devices.push_back(device);
                continue;
            }
            if (reversed) {
                std::swap(device.values["ad"], device.values["as"]);
                std::swap(device.values["pd"], device.values["ps"]);
            }
            for (const std::string& key : summed)
                group->values[key] += device.values[key];
            continue;
        } else if (head[0] == 'c') {
            if (words.size() != 4)
                throw MeasureError(where + ": " + words[0] + " is not a capacitor of two nets and a value");
            double farads = spice_value(words[3], where + ": " + words[0]);
            if (!(farads >= 0.0))
                throw MeasureError(where + ": " + words[0] + " is negative");
            ++merged.capacitors;
            merged.capacitance += farads;
        } else {
            throw MeasureError(where + ": '" + words[0] + "' is neither a transistor nor a capacitor");
        }
        out.push_back(content);
        slots.push_back(-1);
    }
    if (subcircuits == 0)
        throw MeasureError(path + ": no .subckt");
    if (inside)
        throw MeasureError(path + ": the .subckt has no .ends");
    if (devices.empty())
        throw MeasureError(path + ": no transistor");

    std::string result = "* parallel fingers merged as m copies of one finger, every transistor at pre_layout=1\n";
    for (std::size_t k = 0; k < out.size(); ++k)
        result += (slots[k] < 0 ? out[k] : device_line(devices[static_cast<std::size_t>(slots[k])])) + "\n";
    merged.text = result;
    merged.devices = static_cast<long>(devices.size());
    return merged;
}

}
