#include "monitors.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <stdexcept>
#include <string>

namespace hushspur {

namespace {

using namespace monitor_map;

// The monitor takes its snapshots of the Gray total at the clk rise after a
// START's write, and every 2^16 rises after that. The total that it sees
// holds the edges from before the rise two earlier, so a window opened by the
// write at rise w holds the edges from rise w - 2 up to rise w + 2^16 - 2.
constexpr long snapshot_lag = 2;
constexpr long read_margin = 3;
constexpr double largest_early_kick = 2e-9;

void run_to_rise(Loop& loop, long rise) {
  const long remaining = rise - loop.clock_rises();
  if (remaining > 0) loop.run_clock_cycles(static_cast<int>(remaining));
}

FrequencyReading read_frequency(Loop& loop, long write_rise) {
  const long end_rise = write_rise + 1 + freqmon_window_clocks;
  run_to_rise(loop, end_rise + read_margin);

  FrequencyReading reading;
  reading.start_rise = write_rise;
  reading.status = loop.apb_read(fmon_status);
  reading.ppm = static_cast<std::int16_t>(loop.apb_read(fmon_ppm));
  const long low = loop.apb_read(fmon_count_low);
  const long high = loop.apb_read(fmon_count_high);
  reading.count = (high << 16) | low;
  reading.true_count = loop.edges_before_rise(write_rise + freqmon_window_clocks - snapshot_lag) -
                       loop.edges_before_rise(write_rise - snapshot_lag);
  const double count_error = std::fabs(double(reading.count - reading.true_count)) * 1e6 / freqmon_target;
  reading.error_ppm = std::max(std::fabs(reading.ppm - freqmon_ppm_of(reading.true_count)), count_error);
  return reading;
}

}  // namespace

FrequencyReading frequency_window(Loop& loop, bool continuous) {
  loop.apb_write(fmon_control, start | (continuous ? monitor_map::continuous : 0));
  return read_frequency(loop, loop.clock_rises() - 1);
}

FrequencyReading next_frequency_window(Loop& loop, const FrequencyReading& last) {
  return read_frequency(loop, last.start_rise + freqmon_window_clocks);
}

std::unique_ptr<Loop> held_loop(const Parameters& p, int modulus, double ppm) {
  if (modulus != 28 && modulus != 29) throw std::invalid_argument("modulus must be 28 or 29");
  auto loop = std::make_unique<Loop>(p, make_verilated_controller());
  loop->set_reset(true);
  loop->run_for(40e-9);
  loop->set_reset(false);
  loop->apb_write(channel, modulus == 29 ? 1 : 0);
  loop->apb_write(control, control_manual);
  loop->hold_oscillator(ppm);
  loop->run_for(1e-6);
  return loop;
}

PhaseReading phase_window(Loop& loop, double difference, int samples) {
  if (samples < 1 || samples > 0xffff) throw std::invalid_argument("phase monitor window out of range");
  // A kick that brings the reference earlier must stay inside the current
  // reference period, so a large first step can take more than one kick.
  loop.set_cycle_log(true);
  bool settled = false;
  for (int attempt = 0; attempt < 4 && !settled; ++attempt) {
    loop.clear_cycles();
    loop.run_clock_cycles(2);
    if (loop.cycles().empty()) throw std::runtime_error("no PFD cycle in two clk cycles");
    const Cycle& last = loop.cycles().back();
    const double kick = (last.up_width - last.dn_width) - difference;
    settled = std::fabs(kick) < 1e-15;
    if (!settled) loop.kick_reference(std::max(kick, -largest_early_kick));
  }
  if (!settled) throw std::runtime_error("the width difference did not settle at the value asked for");
  loop.run_clock_cycles(4);

  loop.clear_cycles();
  loop.apb_write(pmon_window, static_cast<std::uint16_t>(samples));
  loop.apb_write(pmon_control, start);
  loop.run_clock_cycles(samples + 4);

  PhaseReading reading;
  reading.early = loop.apb_read(pmon_early);
  reading.late = loop.apb_read(pmon_late);
  reading.status = loop.apb_read(pmon_status);
  double lowest = INFINITY, highest = -INFINITY, sum = 0;
  for (const Cycle& cycle : loop.cycles()) {
    const double value = cycle.up_width - cycle.dn_width;
    lowest = std::min(lowest, value);
    highest = std::max(highest, value);
    sum += value;
  }
  if (loop.cycles().empty()) throw std::runtime_error("no PFD cycle during the phase monitor window");
  if (highest - lowest > 0.01e-12)
    throw std::runtime_error("the width difference moved by " + std::to_string((highest - lowest) * 1e12) +
                             " ps during the window");
  reading.difference = sum / loop.cycles().size();
  return reading;
}

}  // namespace hushspur
