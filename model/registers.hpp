#pragma once

#include <cstdint>

namespace model::registers {

// byte addresses
constexpr unsigned control = 0x00;
constexpr unsigned status = 0x04;
constexpr unsigned bands = 0x08;
constexpr unsigned trims = 0x0c;
constexpr unsigned counts = 0x10;
constexpr unsigned timing = 0x14;
constexpr unsigned override_pins = 0x18;

// CTRL
constexpr std::uint32_t enable = 1u << 0;
constexpr std::uint32_t start = 1u << 1;
constexpr std::uint32_t ratio(unsigned n) { return (n & 0xfu) << 4; }

// STATUS
constexpr std::uint32_t lock = 1u << 0;
constexpr std::uint32_t loss_of_lock = 1u << 1;
constexpr std::uint32_t loss_of_reference = 1u << 2;
constexpr std::uint32_t busy = 1u << 3;
constexpr std::uint32_t calibration_failed = 1u << 4;
constexpr std::uint32_t ratio_unavailable = 1u << 5;

// BANDS and TRIMS, for ratio 6 + i
constexpr unsigned band_of(std::uint32_t bands, unsigned ratio) { return (bands >> (3 * (ratio - 6))) & 0x3u; }
constexpr bool available(std::uint32_t bands, unsigned ratio) { return (bands >> (3 * (ratio - 6) + 2)) & 0x1u; }
constexpr unsigned trim_of(std::uint32_t trims, unsigned ratio) { return (trims >> (4 * (ratio - 6))) & 0xfu; }

}
