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
constexpr std::uint32_t irq_on_lock = 1u << 8;
constexpr std::uint32_t irq_on_loss_of_lock = 1u << 9;
constexpr std::uint32_t irq_on_loss_of_reference = 1u << 10;
constexpr std::uint32_t irq_on_calibration_failed = 1u << 11;

// STATUS
constexpr std::uint32_t lock = 1u << 0;
constexpr std::uint32_t loss_of_lock = 1u << 1;
constexpr std::uint32_t loss_of_reference = 1u << 2;
constexpr std::uint32_t busy = 1u << 3;
constexpr std::uint32_t calibration_failed = 1u << 4;
constexpr std::uint32_t ratio_unavailable = 1u << 5;
constexpr unsigned state_of(std::uint32_t status) { return (status >> 8) & 0xfu; }

// sequencer state codes in STATUS
constexpr unsigned state_off = 0;
constexpr unsigned state_power = 1;
constexpr unsigned state_idle = 2;
constexpr unsigned state_settle = 3;
constexpr unsigned state_count = 4;
constexpr unsigned state_choose = 5;
constexpr unsigned state_preset = 6;
constexpr unsigned state_switch = 7;
constexpr unsigned state_load = 8;
constexpr unsigned state_acquire = 9;
constexpr unsigned state_locked = 10;
constexpr unsigned state_hold = 11;
constexpr unsigned state_reference_wait = 12;

// BANDS and TRIMS, for ratio 6 + i
constexpr unsigned band_of(std::uint32_t bands, unsigned ratio) { return (bands >> (3 * (ratio - 6))) & 0x3u; }
constexpr bool available(std::uint32_t bands, unsigned ratio) { return (bands >> (3 * (ratio - 6) + 2)) & 0x1u; }
constexpr unsigned trim_of(std::uint32_t trims, unsigned ratio) { return (trims >> (4 * (ratio - 6))) & 0xfu; }

// COUNTS
constexpr unsigned count_of(std::uint32_t counts) { return counts & 0xffffu; }
constexpr unsigned count_band(std::uint32_t counts) { return (counts >> 16) & 0x3u; }
constexpr unsigned count_tap(std::uint32_t counts) { return (counts >> 18) & 0x3u; }

// TIMING
constexpr std::uint32_t timing_value(unsigned margin, unsigned timeout) { return (margin & 0xffu) | ((timeout & 0xffffu) << 8); }

// OVERRIDE
constexpr std::uint32_t override_enable = 1u << 0;
constexpr std::uint32_t override_band(unsigned band) { return (band & 0x3u) << 1; }
constexpr std::uint32_t override_trim(unsigned trim) { return (trim & 0xfu) << 3; }
constexpr std::uint32_t override_preset_enable = 1u << 7;
constexpr std::uint32_t override_preset_tap(unsigned tap) { return (tap & 0x3u) << 8; }
constexpr std::uint32_t override_pump_enable = 1u << 10;

}
