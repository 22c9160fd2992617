#pragma once

#include "model/loop.hpp"

#include <cstddef>

// mean ring frequency over the last cycles of the record, 0 while it holds fewer
inline double recent_frequency(const model::Loop& loop, std::size_t cycles)
{
    const auto& history = loop.history();
    if (cycles == 0 || history.size() < cycles)
        return 0.0;
    double sum = 0.0;
    for (std::size_t k = history.size() - cycles; k < history.size(); ++k)
        sum += history[k].frequency_hz;
    return sum / cycles;
}
