#pragma once

#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace harness {

// exit status and both streams of one command run in process
struct Result {
    int code;
    std::string out;
    std::string err;
};

using Parse = double (*)(const std::string& text, const std::string& what);

// every value printed as 'name = number' under one name; any other stdout line is an error
inline std::vector<double> figures_named(const Result& result, const std::string& name, Parse parse)
{
    std::vector<double> values;
    std::istringstream lines(result.out);
    std::string line;
    std::regex format(R"(([A-Za-z0-9_]+) = (\S+))");
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!std::regex_match(line, match, format))
            throw std::runtime_error("stdout line is not 'name = number': " + line);
        if (match[1] == name)
            values.push_back(parse(match[2], "figure " + name));
    }
    return values;
}

inline double figure(const Result& result, const std::string& name, Parse parse)
{
    std::vector<double> values = figures_named(result, name, parse);
    if (values.size() != 1)
        throw std::runtime_error("expected one figure " + name + ", got " + std::to_string(values.size()) +
                                 " (exit " + std::to_string(result.code) + ": " + result.err + ")");
    return values.front();
}

template <typename Check>
struct Case {
    std::string name;
    std::function<void(Check&)> body;
};

// A failing case listed in known_misses is printed as a miss and does not fail the run.
template <typename Check>
int run_cases(const std::vector<Case<Check>>& cases, const std::map<std::string, std::string>& known_misses)
{
    int passed = 0;
    int failed = 0;
    int missed = 0;
    for (const Case<Check>& test : cases) {
        Check check;
        try {
            test.body(check);
        } catch (const std::exception& error) {
            check.problems.push_back(std::string("exception: ") + error.what());
        }

        auto miss = known_misses.find(test.name);
        if (check.problems.empty()) {
            ++passed;
            std::cout << "pass        " << test.name << "\n";
            if (miss != known_misses.end())
                std::cout << "            listed as a known miss but passes now\n";
        } else if (miss != known_misses.end()) {
            ++missed;
            std::cout << "known miss  " << test.name << " (" << miss->second << ")\n";
        } else {
            ++failed;
            std::cout << "FAIL        " << test.name << "\n";
        }
        for (const std::string& problem : check.problems)
            std::cout << "            " << problem << "\n";
    }

    if (missed > 0)
        std::cout << missed << " known misses\n";
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}
