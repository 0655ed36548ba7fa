// Frequency and phase-error monitors read through the controller's registers
#pragma once

#include <cstdint>
#include <memory>

#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"

namespace hushspur {

namespace monitor_map {
constexpr std::uint8_t control = 0x00, channel = 0x04, manual = 0x1c;
constexpr std::uint8_t fmon_control = 0x40, fmon_status = 0x44, fmon_ppm = 0x48, fmon_count_low = 0x4c,
                       fmon_count_high = 0x50;
constexpr std::uint8_t pmon_control = 0x60, pmon_window = 0x64, pmon_status = 0x68, pmon_early = 0x6c,
                       pmon_late = 0x70;
constexpr std::uint16_t control_manual = 1 << 2;
constexpr std::uint16_t start = 1 << 0, continuous = 1 << 1, pmon_irq = 1 << 2;
constexpr std::uint16_t valid = 1 << 0, updated = 1 << 1, busy = 1 << 2, saturated = 1 << 3;
constexpr std::uint16_t pmon_early_seen = 1 << 3, pmon_late_seen = 1 << 4, pmon_outside = 1 << 5;
}  // namespace monitor_map

struct FrequencyReading {
  std::uint16_t status = 0;
  int ppm = 0;                // the PPM register, signed
  long count = 0;             // COUNT_HIGH and COUNT_LOW
  long true_count = 0;        // fb_cnt edges of the model over the same window
  double error_ppm = 0;       // register ppm against the true count's ppm
  long start_rise = 0;        // clk rise of the write that opened the window
};

// One window after a START written now; the true count needs the loop's edge
// history to have been started at least four clk cycles before.
FrequencyReading frequency_window(Loop& loop, bool continuous);

// The next window of a continuous run, whose START was the end of the last one.
FrequencyReading next_frequency_window(Loop& loop, const FrequencyReading& last);

// A loop in manual mode, pump off and filter preset, on one channel, released
// from reset with the oscillator held at ppm off the channel.
std::unique_ptr<Loop> held_loop(const Parameters& p, int modulus, double ppm);

// The model's width difference set by moving the reference, then one phase
// monitor window of the given samples read through the registers.
PhaseReading phase_window(Loop& loop, double difference, int samples);

}  // namespace hushspur
