// Self-checking bench of the controller closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "monitors.hpp"
#include "params.hpp"

using namespace hushspur;

namespace {

// register map
constexpr std::uint8_t control_register = 0x00;
constexpr std::uint8_t channel_register = 0x04;
constexpr std::uint8_t status_register = 0x08;
constexpr std::uint8_t band_register = 0x0c;
constexpr std::uint8_t code_register = 0x10;
constexpr std::uint8_t band_override_register = 0x14;
constexpr std::uint8_t code_override_register = 0x18;
constexpr std::uint8_t manual_register = 0x1c;
constexpr std::uint8_t g0_register = 0x20;
constexpr std::uint8_t timing_register = 0x24;
constexpr std::uint8_t count_register = 0x28;
constexpr std::uint8_t band_error_register = 0x2c;
constexpr std::uint8_t delta_register = 0x30;
constexpr std::uint8_t fb_count_register = 0x34;
constexpr std::uint8_t relocks_register = 0x38;

constexpr std::uint16_t control_start = 1 << 0;
constexpr std::uint16_t control_no_restart = 1 << 1;
constexpr std::uint16_t control_manual = 1 << 2;
constexpr std::uint16_t control_count = 1 << 3;
constexpr std::uint16_t control_irq_lock = 1 << 8;
constexpr std::uint16_t override_enable = 1 << 15;

constexpr std::uint16_t status_locked = 1 << 0;
constexpr std::uint16_t status_lock_flag = 1 << 1;
constexpr std::uint16_t status_loss_flag = 1 << 2;
constexpr std::uint16_t status_fail = 1 << 3;

constexpr int fail_above = 1, fail_below = 2, fail_code_low = 3, fail_code_high = 4, fail_relock = 5;
constexpr int state_close = 9, state_fail = 12;

// limits that the cases hold
constexpr double lock_deadline = 25e-6;
constexpr double relock_deadline = 30e-6;
constexpr double hold_time = 10e-6;
constexpr double frequency_tolerance_ppm = 10;
constexpr double window_margin = 0.3;
constexpr double bandwidth_low = 3e6, bandwidth_high = 5e6;
constexpr double phase_margin_low = 55;
constexpr double trim_error_limit = 2;
constexpr double gate_cycles = 128;
constexpr double chunk = 50e-9;

int fail_code(std::uint16_t status) { return (status >> 5) & 7; }
int state_of(std::uint16_t status) { return (status >> 8) & 15; }

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[1024];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

struct Outcome {
  bool pass = false;
  std::string figure;
};

int failures = 0, cases = 0;

void run_case(const std::string& name, const std::function<Outcome()>& body) {
  Outcome outcome;
  try {
    outcome = body();
  } catch (const std::exception& error) {
    outcome = {false, std::string("error: ") + error.what()};
  }
  ++cases;
  if (!outcome.pass) ++failures;
  std::printf("%-34s %-4s %s\n", name.c_str(), outcome.pass ? "pass" : "miss", outcome.figure.c_str());
  std::fflush(stdout);
}

int modulus_of(int channel_5g8) { return channel_5g8 ? 29 : 28; }
const char* channel_name(int channel_5g8) { return channel_5g8 ? "5g8" : "5g6"; }

using Setup = std::function<void(Loop&)>;

// A loop released from reset on a channel. Registers written after the
// release land in the power-up wait, before the band search reads them.
std::unique_ptr<Loop> from_reset(const Parameters& p, int channel_5g8, const Setup& in_reset = nullptr,
                                 const Setup& released = nullptr) {
  auto loop = std::make_unique<Loop>(p, make_verilated_controller());
  loop->set_reset(true);
  if (in_reset) in_reset(*loop);
  loop->run_for(40e-9);
  loop->set_reset(false);
  if (!channel_5g8) loop->apb_write(channel_register, 0);
  if (released) released(*loop);
  return loop;
}

// A write that restarts calibration reaches the locked pin a few clk cycles
// after the transfer, so we wait for it before looking for lock.
void restart_with(Loop& loop, std::uint8_t address, std::uint16_t data) {
  loop.apb_write(address, data);
  loop.run_clock_cycles(4);
}

// time at which lock is declared, or a negative value by the deadline
double run_to_lock(Loop& loop, double deadline) {
  while (loop.time() < deadline) {
    if (loop.locked()) return loop.time();
    loop.run_for(chunk);
  }
  return loop.locked() ? loop.time() : -1;
}

// runs for a time and tells whether lock held at every step
bool hold_lock(Loop& loop, double duration) {
  const double end = loop.time() + duration;
  bool held = loop.locked();
  while (loop.time() < end) {
    loop.run_for(chunk);
    held = held && loop.locked();
  }
  return held;
}

// feedback frequency against the reference over a run, in ppm
double feedback_error_ppm(Loop& loop, const Parameters& p, double duration) {
  const double periods = loop.feedback_periods(), start = loop.time();
  loop.run_for(duration);
  const double frequency = (loop.feedback_periods() - periods) / (loop.time() - start);
  return (frequency / p.f_ref - 1) * 1e6;
}

bool inside_window(const Parameters& p, double vtune) {
  return vtune >= window_margin && vtune <= p.vdd - window_margin;
}

double bandwidth(const Parameters& p, int modulus, int band, int code) {
  return LinearLoop(p, lock_point(p, modulus, band, code)).unity_gain_frequency();
}

// the linear loop at a band and code, and the figures that the trim weighs
struct LoopFigures {
  LoopPoint point;
  double bandwidth = 0, phase_margin = 0;
};

LoopFigures loop_figures(const Parameters& p, int modulus, int band, int code) {
  LoopFigures figures;
  figures.point = lock_point(p, modulus, band, code);
  const LinearLoop loop(p, figures.point);
  figures.bandwidth = loop.unity_gain_frequency();
  figures.phase_margin = loop.phase_margin_deg();
  return figures;
}

std::string loop_figure(const LoopFigures& figures, const Parameters& p) {
  return format("vtune %.3f V, K_VCO %.0f MHz/V, Icp %.1f uA, Icp R2 %.3f V, %.2f MHz, %.1f deg", figures.point.vtune,
                figures.point.kv * 1e-6, figures.point.iup * 1e6, figures.point.iup * p.r2,
                figures.bandwidth * 1e-6, figures.phase_margin);
}

// runs until the sequencer reaches a state at or past the given one
std::uint16_t run_to_state(Loop& loop, int state, double deadline) {
  std::uint16_t status = loop.apb_read(status_register);
  while (loop.time() < deadline && state_of(status) < state) {
    loop.run_for(0.5e-6);
    status = loop.apb_read(status_register);
  }
  return status;
}

// pump currents and pulse charges scaled together, Idn again by ratio
Parameters scaled_pump(Parameters p, double icp, double ratio) {
  for (double& i : p.iup_code) i *= icp;
  for (double& i : p.idn_code) i *= icp * ratio;
  p.itest *= icp;
  p.q_up_pulse *= icp;
  p.q_dn_pulse *= icp * ratio;
  return p;
}

// Every band made linear with slope kv, the band that the search picks
// passing through the channel at the vdd/2 preset and the others keeping
// their spacing there.
Parameters linear_tuning(Parameters p, int modulus, double kv) {
  const double middle = p.vpreset[0];
  const int chosen = search_band(p, modulus);
  const double shift = modulus * p.f_ref - p.oscillator_frequency(middle, chosen);
  for (int band = 0; band < band_count; ++band) {
    const double centre = p.oscillator_frequency(middle, band) + shift;
    for (std::size_t i = 0; i < p.vco_vtune.size(); ++i)
      p.vco_band[band][i] = centre + kv * (p.vco_vtune[i] - middle);
  }
  return p;
}

// the pair of bands around the channel at the vdd/2 preset, faster first
int gap_band(const Parameters& p, int modulus) {
  const double target = modulus * p.f_ref;
  for (int band = 0; band + 1 < band_count; ++band)
    if (p.oscillator_frequency(p.vpreset[0], band) >= target &&
        p.oscillator_frequency(p.vpreset[0], band + 1) < target)
      return band;
  throw std::runtime_error("no pair of bands brackets the channel at the vdd/2 preset");
}

// cases

Outcome lock_from_reset(const Parameters& p, int channel_5g8) {
  const int modulus = modulus_of(channel_5g8);
  auto loop = from_reset(p, channel_5g8);
  const double locked_at = run_to_lock(*loop, lock_deadline);
  const std::uint16_t status = loop->apb_read(status_register);
  if (locked_at < 0)
    return {false, format("no lock by %.1f us, state %d, fail code %d", lock_deadline * 1e6, state_of(status),
                          fail_code(status))};

  const bool held = hold_lock(*loop, hold_time);
  const double error = feedback_error_ppm(*loop, p, 5e-6);
  const bool no_loss = !(loop->apb_read(status_register) & status_loss_flag);
  const int band = loop->band(), expected = search_band(p, modulus);
  const double vtune = loop->vtune();
  const bool pass = held && no_loss && std::fabs(error) <= frequency_tolerance_ppm && inside_window(p, vtune) &&
                    band == expected;
  return {pass, format("lock %.2f us, band %d (nearer %d), code %d, vtune %.3f V, %+.2f ppm%s", locked_at * 1e6,
                       band, expected, loop->icp_code(), vtune, error, held && no_loss ? "" : ", lost lock")};
}

Outcome calibration_fails(const Parameters& p, int expected_code, const Setup& in_reset, const Setup& released,
                          const std::string& what) {
  auto loop = from_reset(p, 1, in_reset, released);
  const std::uint16_t status = run_to_state(*loop, state_fail, 40e-6);
  if (state_of(status) != state_fail || fail_code(status) != expected_code)
    return {false, format("%s: state %d, fail code %d, expected fail code %d", what.c_str(), state_of(status),
                          fail_code(status), expected_code)};

  // the pump stays tristated and nothing locks
  const double failed_at = loop->time();
  bool tristated = true;
  for (int i = 0; i < 200; ++i) {
    loop->run_for(chunk);
    const ControllerOutputs& pins = loop->outputs();
    tristated = tristated && !pins.cp_en && !pins.up_test && !pins.locked && pins.lf_preset;
  }
  const std::uint16_t later = loop->apb_read(status_register);
  const bool pass = tristated && (later & status_fail) && fail_code(later) == expected_code;
  return {pass, format("%s: fail code %d at %.2f us, pump %s for 10 us", what.c_str(), fail_code(status),
                       failed_at * 1e6, tristated ? "tristated" : "not tristated")};
}

// A reference phase step of 0.4 of a period, which the loop cannot pull back
// into the lock window within 16 samples.
constexpr double disturbance = 2e-9;

struct Relock {
  bool lost = false;
  double locked_after = -1;
};

Relock disturb_and_relock(Loop& loop) {
  Relock result;
  const double start = loop.time();
  loop.kick_reference(disturbance);
  while (loop.time() < start + 2e-6 && loop.locked()) loop.run_for(chunk);
  result.lost = !loop.locked();
  if (!result.lost) return result;
  const double at = run_to_lock(loop, loop.time() + relock_deadline);
  if (at >= 0) result.locked_after = at - start;
  return result;
}

Outcome loss_and_relock(const Parameters& p) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock from reset"};
  loop->run_for(5e-6);
  const int band = loop->band();
  const Relock relock = disturb_and_relock(*loop);
  const std::uint16_t status = loop->apb_read(status_register);
  const int relocks = loop->apb_read(relocks_register);
  const bool pass = relock.lost && relock.locked_after > 0 && (status & status_loss_flag) && relocks == 1 &&
                    !(status & status_fail);
  return {pass, format("%s, locked again after %.2f us on band %d (was %d), loss flag %d, relocks %d",
                       relock.lost ? "lost" : "not lost", relock.locked_after * 1e6, loop->band(), band,
                       (status & status_loss_flag) ? 1 : 0, relocks)};
}

Outcome separated_disturbances(const Parameters& p) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock from reset"};
  std::string times;
  bool pass = true;
  const double spacing = 250e-6;
  double next = loop->time() + 20e-6;
  for (int k = 0; k < 3; ++k) {
    loop->run_until(next);
    const Relock relock = disturb_and_relock(*loop);
    pass = pass && relock.lost && relock.locked_after > 0;
    times += format("%s%.1f", k ? ", " : "", relock.locked_after * 1e6);
    next += spacing;
  }
  const std::uint16_t status = loop->apb_read(status_register);
  const int relocks = loop->apb_read(relocks_register);
  pass = pass && relocks == 3 && !(status & status_fail) && loop->locked();
  return {pass, format("three steps 250 us apart, relocked after %s us, relocks %d, fail %d", times.c_str(),
                       relocks, (status & status_fail) ? 1 : 0)};
}

Outcome close_relocks_fail(const Parameters& p) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock from reset"};
  loop->run_for(5e-6);
  const double first_step = loop->time();
  const Relock first = disturb_and_relock(*loop);
  if (first.locked_after < 0) return {false, "first step did not relock"};
  loop->run_for(5e-6);
  const double second_step = loop->time();
  loop->kick_reference(disturbance);
  const std::uint16_t status = run_to_state(*loop, state_fail, loop->time() + 30e-6);
  const bool pass = state_of(status) == state_fail && fail_code(status) == fail_relock && !loop->outputs().cp_en;
  return {pass, format("two steps %.1f us apart on band %d: state %d, fail code %d", (second_step - first_step) * 1e6,
                       loop->band(), state_of(status), fail_code(status))};
}

Outcome channel_write_clears_history(const Parameters& p) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock from reset"};
  const double first_step = loop->time();
  const Relock first = disturb_and_relock(*loop);
  restart_with(*loop, channel_register, 1);
  const double relocked = run_to_lock(*loop, loop->time() + lock_deadline);
  const double gap = loop->time() - first_step;
  const Relock second = disturb_and_relock(*loop);
  const std::uint16_t status = loop->apb_read(status_register);
  const bool pass = first.locked_after > 0 && relocked > 0 && second.locked_after > 0 && gap < 100e-6 &&
                    !(status & status_fail);
  return {pass, format("relock, channel write, second step %.1f us after the first: fail %d, locked %d", gap * 1e6,
                       (status & status_fail) ? 1 : 0, loop->locked() ? 1 : 0)};
}

Outcome band_gap_target(const Parameters& base, double fraction) {
  const int modulus = 29;
  const int fast = gap_band(base, modulus);
  const double f_fast = base.oscillator_frequency(base.vpreset[0], fast);
  const double f_slow = base.oscillator_frequency(base.vpreset[0], fast + 1);
  Parameters p = base;
  p.f_ref = (f_slow + fraction * (f_fast - f_slow)) / modulus;

  auto loop = from_reset(p, 1);
  const double locked_at = run_to_lock(*loop, lock_deadline);
  if (locked_at < 0) return {false, format("no lock, band %d", loop->band())};
  const bool held = hold_lock(*loop, hold_time);
  const int band = loop->band();
  const bool nearer = fraction > 0.5 ? band == fast : fraction < 0.5 ? band == fast + 1 : band == fast || band == fast + 1;
  const double vtune = loop->vtune();
  const bool pass = held && nearer && inside_window(p, vtune);
  return {pass, format("target %.4f GHz, band %d of %d/%d, vtune %.3f V, lock %.2f us", modulus * p.f_ref * 1e-9,
                       band, fast, fast + 1, vtune, locked_at * 1e6)};
}

Outcome pump_scaled_trim(const Parameters& p, double icp) {
  const Parameters scaled = scaled_pump(p, icp, 1);
  auto loop = from_reset(scaled, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock"};
  const bool held = hold_lock(*loop, hold_time);
  const double trimmed = bandwidth(scaled, 29, loop->band(), loop->icp_code());
  const bool pass = held && trimmed >= bandwidth_low && trimmed <= bandwidth_high;
  return {pass, format("Icp x %.2f: code %d, bandwidth %.2f MHz", icp, loop->icp_code(), trimmed * 1e-6)};
}

Outcome trim_against_gate_phase(const Parameters& base, double kv) {
  const int modulus = 29;
  const Parameters p = linear_tuning(base, modulus, kv);
  const int band = search_band(p, modulus);
  const double ideal = trim_delta(p, modulus, band);
  double error_low = INFINITY, error_high = -INFINITY, bandwidth_min = INFINITY, bandwidth_max = 0;
  int code_low = 99, code_high = -1;
  bool pass = true;
  const int phases = 8;
  for (int k = 0; k < phases; ++k) {
    const double shift = double(k) / phases * modulus / 7.0;
    auto loop = from_reset(p, 1, [&](Loop& l) { l.kick_oscillator_phase(shift); });
    const std::uint16_t status = run_to_state(*loop, state_close, 30e-6);
    const int delta = std::int16_t(loop->apb_read(delta_register));
    const int code = loop->apb_read(code_register);
    const int g0 = loop->apb_read(g0_register);
    const double error = delta - ideal;
    const int expected = delta > 0 ? int(std::floor(double(g0) / delta + 0.5)) : -1;
    error_low = std::min(error_low, error);
    error_high = std::max(error_high, error);
    code_low = std::min(code_low, code);
    code_high = std::max(code_high, code);
    const bool calibrated = state_of(status) == state_close || (state_of(status) > state_close && state_of(status) < state_fail);
    double width = 0;
    if (calibrated) {
      width = bandwidth(p, modulus, band, code);
      bandwidth_min = std::min(bandwidth_min, width);
      bandwidth_max = std::max(bandwidth_max, width);
    }
    pass = pass && calibrated && std::fabs(error) <= trim_error_limit && code == expected &&
           width >= bandwidth_low && width <= bandwidth_high;
  }
  const std::string widths = bandwidth_max > 0
                                 ? format("bandwidth %.2f to %.2f MHz", bandwidth_min * 1e-6, bandwidth_max * 1e-6)
                                 : std::string("calibration failed");
  return {pass, format("K %.0f MHz/V: ideal delta %.2f, error %+.2f to %+.2f counts, code %d to %d, %s", kv * 1e-6,
                       ideal, error_low, error_high, code_low, code_high, widths.c_str())};
}

Outcome pump_ratio_off(const Parameters& p, double ratio) {
  const Parameters skewed = scaled_pump(p, 1, ratio);
  auto loop = from_reset(skewed, 1);
  const double locked_at = run_to_lock(*loop, lock_deadline);
  if (locked_at < 0) return {false, format("Idn/Iup x %.2f: no lock", ratio)};
  loop->clear_cycles();
  const bool held = hold_lock(*loop, 2 * hold_time);
  double offset = 0;
  for (const Cycle& cycle : loop->cycles()) offset += cycle.offset;
  offset /= std::max<std::size_t>(1, loop->cycles().size());
  const bool no_loss = !(loop->apb_read(status_register) & status_loss_flag);
  return {held && no_loss, format("Idn/Iup x %.2f: lock %.2f us, mean offset %.1f ps in %.1f to %.1f ps, held 20 us: %s",
                                  ratio, locked_at * 1e6, offset * 1e12, p.phmon_lock[0] * 1e12,
                                  p.phmon_lock[1] * 1e12, held && no_loss ? "yes" : "no")};
}

Outcome long_lock(const Parameters& p) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock"};
  loop->set_cycle_log(false);
  const std::uint16_t before = loop->apb_read(status_register);
  loop->apb_write(status_register, status_lock_flag | status_loss_flag);
  const double start = loop->time();
  int lowest = 4096, highest = 0;
  bool held = true;
  while (loop->time() < start + 1e-3) {
    loop->run_for(10e-6);
    held = held && loop->locked();
    const int edges = loop->apb_read(fb_count_register);
    lowest = std::min(lowest, edges);
    highest = std::max(highest, edges);
  }
  const std::uint16_t status = loop->apb_read(status_register);
  const bool pass = held && !(status & status_loss_flag) && (before & status_locked);
  return {pass, format("1 ms locked: loss flag %d, 1.28 us counts %d to %d", (status & status_loss_flag) ? 1 : 0,
                       lowest, highest)};
}

Outcome held_oscillator_flags(const Parameters& p, double ppm) {
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock"};
  loop->run_for(5e-6);
  loop->apb_write(status_register, status_lock_flag | status_loss_flag);
  loop->apb_write(control_register, control_no_restart);
  const double start = loop->time();
  loop->hold_oscillator(ppm);
  double flagged = -1;
  while (loop->time() < start + 10e-6) {
    loop->run_for(chunk);
    if (!loop->locked()) {
      flagged = loop->time() - start;
      break;
    }
  }
  const bool sticky = loop->apb_read(status_register) & status_loss_flag;
  return {flagged > 0 && sticky, flagged > 0 ? format("%+.0f ppm held: loss flagged after %.2f us", ppm, flagged * 1e6)
                                             : format("%+.0f ppm held: no loss flag in 10 us", ppm)};
}

// The parameter set changes at once under a locked loop, standing in for a
// slow drift that the loop would follow. So we hold the band and code through
// the step with NO_RESTART where the band still holds the channel inside the
// tuning window, and otherwise restart calibration as the loss of lock would.
Outcome trim_then_temperature(const Parameters& trim_at, const Parameters& run_at, int channel_5g8) {
  const int modulus = modulus_of(channel_5g8);
  auto loop = from_reset(trim_at, channel_5g8);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock at the trim temperature"};
  const int band = loop->band(), code = loop->icp_code();
  const LoopFigures trimmed = loop_figures(trim_at, modulus, band, code);
  const LoopPoint point = lock_point(run_at, modulus, band, code);
  const bool kept = point.inside && inside_window(run_at, point.vtune);
  loop->apb_write(control_register, control_no_restart);
  loop->swap_parameters(run_at);
  if (!kept) restart_with(*loop, control_register, control_start);
  loop->run_for(5e-6);
  const double locked_at = run_to_lock(*loop, loop->time() + relock_deadline);
  const bool held = locked_at > 0 && hold_lock(*loop, hold_time);
  const LoopFigures running = loop_figures(run_at, modulus, loop->band(), loop->icp_code());
  const double vtune = loop->vtune();
  const bool pass = held && inside_window(run_at, vtune) && running.bandwidth >= bandwidth_low &&
                    running.bandwidth <= bandwidth_high && running.phase_margin >= phase_margin_low;
  return {pass, format("band %d code %d at %s (%s); at %s %s band %d code %d (%s), vtune %.3f V in the run%s", band,
                       code, trim_at.corner.c_str(), loop_figure(trimmed, trim_at).c_str(), run_at.corner.c_str(),
                       kept ? "kept" : "recalibrated to", loop->band(), loop->icp_code(),
                       loop_figure(running, run_at).c_str(), vtune, held ? "" : ", not locked")};
}

struct Check {
  int count = 0;
  std::string first_miss;
  void expect(bool condition, const std::string& what) {
    ++count;
    if (!condition && first_miss.empty()) first_miss = what;
  }
};

Outcome register_access(const Parameters& p) {
  auto loop = from_reset(p, 1);
  Check check;
  auto read = [&](std::uint8_t address, std::uint16_t expected, const char* what) {
    const std::uint16_t value = loop->apb_read(address);
    check.expect(value == expected && !loop->apb_error(), format("%s read 0x%04x, expected 0x%04x", what, value, expected));
  };

  // reset values
  const std::uint16_t g0 = loop->apb_read(g0_register);
  read(control_register, 0x0000, "CONTROL");
  read(channel_register, 0x0001, "CHANNEL");
  read(band_override_register, 0x0004, "BAND_OVERRIDE");
  read(code_override_register, 0x0018, "CODE_OVERRIDE");
  read(manual_register, 0x0004, "MANUAL");
  read(timing_register, 0x1040, "TIMING");
  check.expect(g0 > 0, "G0 reset value is zero");

  // writable fields and their masks
  loop->apb_write(band_override_register, 0x7ff3);
  read(band_override_register, 0x0003, "BAND_OVERRIDE mask");
  loop->apb_write(code_override_register, 0x7fff);
  read(code_override_register, 0x003f, "CODE_OVERRIDE mask");
  loop->apb_write(manual_register, 0xffff);
  read(manual_register, 0x001f, "MANUAL mask");
  loop->apb_write(g0_register, 0xa5c3);
  read(g0_register, 0xa5c3, "G0");
  loop->apb_write(timing_register, 0xffff);
  read(timing_register, 0x1fff, "TIMING mask");
  loop->apb_write(band_override_register, 0x0004);
  loop->apb_write(code_override_register, 0x0018);
  loop->apb_write(manual_register, 0x0004);
  loop->apb_write(g0_register, g0);
  loop->apb_write(timing_register, 0x1040);

  // lock with the restored registers, then flags and interrupt
  restart_with(*loop, control_register, control_start);
  read(control_register, 0x0000, "CONTROL after START");
  check.expect(run_to_lock(*loop, loop->time() + lock_deadline) > 0, "no lock after START");
  const std::uint16_t status = loop->apb_read(status_register);
  check.expect((status & (status_locked | status_lock_flag)) == (status_locked | status_lock_flag),
               format("STATUS 0x%04x after lock", status));
  check.expect(!loop->outputs().irq, "irq before it was enabled");
  loop->apb_write(control_register, control_irq_lock);
  loop->run_clock_cycles(2);
  check.expect(loop->outputs().irq, "no irq with LOCK_FLAG and IRQ_LOCK");
  loop->apb_write(status_register, status_lock_flag);
  loop->run_clock_cycles(2);
  check.expect(!loop->outputs().irq, "irq after LOCK_FLAG was cleared");
  check.expect(!(loop->apb_read(status_register) & status_lock_flag), "LOCK_FLAG did not clear");
  loop->apb_write(control_register, 0);

  // read-only registers ignore writes
  const std::uint16_t band = loop->apb_read(band_register), code = loop->apb_read(code_register);
  loop->apb_write(band_register, 0xffff);
  loop->apb_write(code_register, 0xffff);
  loop->apb_write(count_register, 0xffff);
  read(band_register, band, "BAND after a write");
  read(code_register, code, "CODE after a write");
  check.expect(band == loop->band() && code == loop->icp_code(), "BAND or CODE differs from the pins");
  check.expect(loop->apb_read(band_error_register) == loop->apb_read(band_error_register), "BAND_ERROR unstable");

  // monitor registers: reset values, masks, read-only fields
  read(monitor_map::fmon_control, 0x0000, "FMON_CONTROL");
  read(monitor_map::fmon_status, 0x0000, "FMON_STATUS");
  read(monitor_map::fmon_ppm, 0x0000, "FMON_PPM");
  read(monitor_map::fmon_count_low, 0x0000, "FMON_COUNT_LOW");
  read(monitor_map::fmon_count_high, 0x0000, "FMON_COUNT_HIGH");
  read(monitor_map::pmon_control, 0x0000, "PMON_CONTROL");
  read(monitor_map::pmon_window, 0x0400, "PMON_WINDOW");
  read(monitor_map::pmon_status, 0x0000, "PMON_STATUS");
  read(monitor_map::pmon_early, 0x0000, "PMON_EARLY");
  read(monitor_map::pmon_late, 0x0000, "PMON_LATE");
  loop->apb_write(monitor_map::fmon_control, 0xfffe);
  read(monitor_map::fmon_control, 0x0002, "FMON_CONTROL mask");
  loop->apb_write(monitor_map::fmon_control, 0);
  loop->apb_write(monitor_map::pmon_control, 0xfffe);
  read(monitor_map::pmon_control, 0x0006, "PMON_CONTROL mask");
  loop->apb_write(monitor_map::pmon_control, 0);
  loop->apb_write(monitor_map::pmon_window, 0xa5c3);
  read(monitor_map::pmon_window, 0xa5c3, "PMON_WINDOW");
  loop->apb_write(monitor_map::pmon_window, 0x0400);
  for (std::uint8_t address : {monitor_map::fmon_ppm, monitor_map::fmon_count_low, monitor_map::fmon_count_high,
                               monitor_map::pmon_early, monitor_map::pmon_late}) {
    loop->apb_write(address, 0xffff);
    read(address, 0x0000, format("monitor register 0x%02x after a write", address).c_str());
  }

  // addresses outside the map
  for (std::uint8_t address : {0x02, 0x3c, 0x54, 0x5c, 0x74, 0x7c, 0x80, 0xfc}) {
    const std::uint16_t value = loop->apb_read(address);
    check.expect(loop->apb_error() && value == 0, format("no pslverr at 0x%02x", address));
  }
  loop->apb_read(status_register);
  check.expect(!loop->apb_error(), "pslverr on STATUS");
  check.expect(loop->locked(), "lost lock during register access");

  return {check.first_miss.empty(), format("%d checks%s%s", check.count, check.first_miss.empty() ? "" : ", first miss: ",
                                           check.first_miss.c_str())};
}

Outcome manual_and_overrides(const Parameters& p) {
  const int modulus = 29;
  auto loop = from_reset(p, 1);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock from reset"};
  Check check;

  // manual mode drives the pins from the registers
  loop->apb_write(band_override_register, 2);
  loop->apb_write(code_override_register, 40);
  loop->apb_write(manual_register, (0 << 3) | (1 << 2));
  loop->apb_write(control_register, control_manual);
  loop->run_clock_cycles(2);
  const ControllerOutputs pins = loop->outputs();
  check.expect(pins.band == 2 && pins.icp_code == 40 && !pins.cp_en && !pins.up_test && pins.lf_preset &&
                   pins.vpreset_sel == 0 && !pins.locked,
               "manual pins");
  loop->run_for(1e-6);
  loop->apb_write(control_register, control_manual | control_count);
  loop->run_for(2e-6);
  const int count = loop->apb_read(count_register);
  const double expected = loop->oscillator_frequency() * 7 / modulus * gate_cycles * 2 / p.f_ref;
  check.expect(std::fabs(count - expected) <= 1.5, format("manual count %d, expected %.1f", count, expected));

  // leaving manual mode calibrates again
  restart_with(*loop, control_register, 0);
  const double relocked = run_to_lock(*loop, loop->time() + lock_deadline);
  check.expect(relocked > 0, "no lock after leaving manual mode");

  // overrides skip the search and the trim
  const int band = search_band(p, modulus);
  loop->apb_write(band_override_register, override_enable | band);
  loop->apb_write(code_override_register, override_enable | 30);
  const double start = loop->time();
  restart_with(*loop, control_register, control_start);
  const double locked_at = run_to_lock(*loop, loop->time() + lock_deadline);
  check.expect(locked_at > 0 && loop->band() == band && loop->icp_code() == 30,
               format("override lock: band %d code %d", loop->band(), loop->icp_code()));
  check.expect(locked_at - start < 6e-6, format("override lock took %.2f us", (locked_at - start) * 1e6));

  return {check.first_miss.empty(),
          format("manual count %d (expected %.1f), override lock %.2f us after START%s%s", count, expected,
                 (locked_at - start) * 1e6, check.first_miss.empty() ? "" : ", first miss: ", check.first_miss.c_str())};
}


// monitors

constexpr double count_tolerance = 0;      // the register holds exactly the edges of its window
constexpr double ppm_rounding = 0.5;
constexpr double locked_ppm_limit = 20;
constexpr std::uint16_t ppm_full_scale = 32767;

std::string frequency_figure(const FrequencyReading& reading) {
  return format("count %ld, true %ld, PPM %d (true %+.2f), status 0x%x", reading.count, reading.true_count,
                reading.ppm, freqmon_ppm_of(reading.true_count), reading.status);
}

bool frequency_exact(const FrequencyReading& reading) {
  return std::fabs(double(reading.count - reading.true_count)) <= count_tolerance &&
         std::fabs(reading.ppm - freqmon_ppm_of(reading.true_count)) <= ppm_rounding;
}

Outcome freqmon_one_shot(const Parameters& p, int modulus, double ppm) {
  auto loop = held_loop(p, modulus, ppm);
  loop->start_edge_history();
  loop->run_clock_cycles(4);
  const FrequencyReading reading = frequency_window(*loop, false);
  const std::uint16_t expected = monitor_map::valid | monitor_map::updated;
  loop->apb_write(monitor_map::fmon_status, monitor_map::updated);
  const std::uint16_t cleared = loop->apb_read(monitor_map::fmon_status);
  const bool pass = frequency_exact(reading) && reading.status == expected && cleared == monitor_map::valid;
  return {pass, format("%+.0f ppm held: %s, after UPDATED cleared 0x%x", ppm, frequency_figure(reading).c_str(),
                       cleared)};
}

Outcome freqmon_continuous(const Parameters& p, int modulus, double ppm) {
  auto loop = held_loop(p, modulus, ppm);
  loop->start_edge_history();
  loop->run_clock_cycles(4);
  const FrequencyReading first = frequency_window(*loop, true);
  loop->apb_write(monitor_map::fmon_status, monitor_map::updated);
  const FrequencyReading second = next_frequency_window(*loop, first);

  // cleared CONTINUOUS lets the running window finish, then the monitor stops
  loop->apb_write(monitor_map::fmon_control, 0);
  loop->run_clock_cycles(freqmon_window_clocks + 8);
  const std::uint16_t stopped = loop->apb_read(monitor_map::fmon_status);
  const std::uint16_t running = monitor_map::valid | monitor_map::updated | monitor_map::busy;
  const bool pass = frequency_exact(first) && frequency_exact(second) && first.status == running &&
                    second.status == running && !(stopped & monitor_map::busy);
  return {pass, format("%+.0f ppm held, two windows: %s; %s; stopped 0x%x", ppm, frequency_figure(first).c_str(),
                       frequency_figure(second).c_str(), stopped)};
}

Outcome freqmon_saturation(const Parameters& p) {
  std::string figure;
  bool pass = true;
  for (double ppm : {50000.0, -50000.0}) {
    auto loop = held_loop(p, 29, ppm);
    loop->start_edge_history();
    loop->run_clock_cycles(4);
    const FrequencyReading reading = frequency_window(*loop, false);
    const int full = ppm > 0 ? ppm_full_scale : -ppm_full_scale;
    pass = pass && reading.count == reading.true_count && reading.ppm == full &&
           (reading.status & monitor_map::saturated);
    figure += format("%s%+.0f ppm held: %s", figure.empty() ? "" : "; ", ppm, frequency_figure(reading).c_str());
  }
  return {pass, figure};
}

Outcome freqmon_locked(const Parameters& p, int channel_5g8) {
  auto loop = from_reset(p, channel_5g8);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock"};
  loop->set_cycle_log(false);
  loop->start_edge_history();
  loop->run_clock_cycles(4);
  const FrequencyReading reading = frequency_window(*loop, false);
  const bool pass = frequency_exact(reading) && std::abs(reading.ppm) <= locked_ppm_limit && loop->locked();
  return {pass, format("locked: %s", frequency_figure(reading).c_str())};
}

// The flag changes read through the registers fall on the detector's edges
// that the model carries, early below and late above.
Outcome phasemon_edges(const Parameters& p) {
  constexpr double margin = 30e-12, step = 2e-12, resolution = 0.05e-12, tolerance = 0.1e-12;
  auto loop = held_loop(p, 29, 0);
  const auto read = [&](double difference) { return phase_window(*loop, difference, 16); };
  const PhaseEdges edges = find_phase_edges(read, p.phmon_mon[0] - margin, p.phmon_mon[1] + margin, step, resolution);
  const bool pass = std::fabs(edges.early_edge - p.phmon_mon[0]) <= tolerance &&
                    std::fabs(edges.late_edge - p.phmon_mon[1]) <= tolerance;
  return {pass, format("flag changes at %.2f and %.2f ps, detector edges %.2f and %.2f ps", edges.early_edge * 1e12,
                       edges.late_edge * 1e12, p.phmon_mon[0] * 1e12, p.phmon_mon[1] * 1e12)};
}

Outcome phasemon_flags(const Parameters& p) {
  Check check;
  auto loop = held_loop(p, 29, 0);
  const double below = p.phmon_mon[0] - 10e-12, inside = 0.5 * (p.phmon_mon[0] + p.phmon_mon[1]),
               above = p.phmon_mon[1] + 10e-12;
  constexpr int samples = 40;

  const PhaseReading clear = phase_window(*loop, inside, samples);
  check.expect(clear.early == 0 && clear.late == 0 && clear.status == (monitor_map::valid | monitor_map::updated),
               format("inside: early %d, late %d, status 0x%x", clear.early, clear.late, clear.status));
  check.expect(!loop->outputs().irq, "irq with nothing outside");

  const PhaseReading early = phase_window(*loop, below, samples);
  const std::uint16_t early_status =
      monitor_map::valid | monitor_map::updated | monitor_map::pmon_early_seen | monitor_map::pmon_outside;
  check.expect(early.early == samples && early.late == 0 && early.status == early_status,
               format("below: early %d, late %d, status 0x%x", early.early, early.late, early.status));
  check.expect(!loop->outputs().irq, "irq before IRQ_OUTSIDE");

  // OUTSIDE stays set through a clear window until it is written
  phase_window(*loop, inside, samples);
  check.expect(loop->apb_read(monitor_map::pmon_status) & monitor_map::pmon_outside, "OUTSIDE did not stay set");
  loop->apb_write(monitor_map::pmon_control, monitor_map::pmon_irq);
  loop->run_clock_cycles(2);
  check.expect(loop->outputs().irq, "no irq with OUTSIDE and IRQ_OUTSIDE");
  loop->apb_write(monitor_map::pmon_status, monitor_map::pmon_outside | monitor_map::updated);
  loop->run_clock_cycles(2);
  check.expect(!loop->outputs().irq, "irq after OUTSIDE was cleared");
  check.expect(loop->apb_read(monitor_map::pmon_status) == monitor_map::valid, "OUTSIDE or UPDATED did not clear");

  const PhaseReading late = phase_window(*loop, above, samples);
  const std::uint16_t late_status =
      monitor_map::valid | monitor_map::updated | monitor_map::pmon_late_seen | monitor_map::pmon_outside;
  check.expect(late.late == samples && late.early == 0 && late.status == late_status,
               format("above: early %d, late %d, status 0x%x", late.early, late.late, late.status));

  // continuous windows keep coming
  loop->apb_write(monitor_map::pmon_control, monitor_map::continuous | monitor_map::start);
  loop->run_clock_cycles(samples + 4);
  loop->apb_write(monitor_map::pmon_status, monitor_map::updated);
  loop->run_clock_cycles(samples + 4);
  const std::uint16_t running = loop->apb_read(monitor_map::pmon_status);
  check.expect((running & monitor_map::busy) && (running & monitor_map::updated),
               format("continuous windows: status 0x%x", running));
  loop->apb_write(monitor_map::pmon_control, 0);

  return {check.first_miss.empty(),
          format("%d checks, early %d and late %d of %d samples outside%s%s", check.count, early.early, late.late,
                 samples, check.first_miss.empty() ? "" : ", first miss: ", check.first_miss.c_str())};
}

// In lock the counts must agree with the cycles the model ran during the window.
Outcome phasemon_locked(const Parameters& p, int channel_5g8) {
  auto loop = from_reset(p, channel_5g8);
  if (run_to_lock(*loop, lock_deadline) < 0) return {false, "no lock"};
  loop->run_for(5e-6);
  constexpr int samples = 1024;
  loop->clear_cycles();
  loop->apb_write(monitor_map::pmon_control, monitor_map::start);
  loop->run_clock_cycles(samples + 4);
  const int early = loop->apb_read(monitor_map::pmon_early);
  const int late = loop->apb_read(monitor_map::pmon_late);
  int below = 0, above = 0;
  double low = INFINITY, high = -INFINITY;
  for (const Cycle& cycle : loop->cycles()) {
    const double difference = cycle.up_width - cycle.dn_width;
    below += difference < p.phmon_mon[0];
    above += difference > p.phmon_mon[1];
    low = std::min(low, difference);
    high = std::max(high, difference);
  }
  const int total = static_cast<int>(loop->cycles().size());
  const auto agrees = [&](int count, int outside) {
    return outside == 0 ? count == 0 : outside == total ? count == samples : count <= samples;
  };
  const bool pass = total > 0 && agrees(early, below) && agrees(late, above);
  return {pass, format("locked, width difference %.1f to %.1f ps against %.1f to %.1f ps: early %d, late %d of %d",
                       low * 1e12, high * 1e12, p.phmon_mon[0] * 1e12, p.phmon_mon[1] * 1e12, early, late, samples)};
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 6) {
    std::fprintf(stderr, "usage: %s TT SS_HOT FF_COLD SS_COLD FF_HOT (parameter files)\n", argv[0]);
    return 2;
  }
  std::vector<Parameters> corners;
  try {
    for (int i = 1; i < 4; ++i) corners.push_back(Parameters::read(argv[i]));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "error: %s\n", error.what());
    return 1;
  }
  const Parameters& tt = corners[0];
  const Parameters& ss_hot = corners[1];
  const Parameters& ff_cold = corners[2];

  // The crossings' sets are fitted by another configuration, so a set that
  // is missing or unreadable makes only its own cases miss, with the reason.
  std::vector<std::unique_ptr<Parameters>> crossings;
  std::vector<std::string> crossing_errors;
  for (int i = 4; i < 6; ++i) {
    try {
      crossings.push_back(std::make_unique<Parameters>(Parameters::read(argv[i])));
      crossing_errors.emplace_back();
    } catch (const std::exception& error) {
      crossings.push_back(nullptr);
      crossing_errors.emplace_back(error.what());
    }
  }
  const Parameters* ss_cold = crossings[0].get();
  const Parameters* ff_hot = crossings[1].get();

  // lock from reset
  for (const Parameters& p : corners)
    for (int channel : {1, 0})
      run_case(format("lock_%s_%s", channel_name(channel), p.corner.c_str()), [&] { return lock_from_reset(p, channel); });

  // calibration that cannot succeed
  run_case("fail_target_above_bands", [&] {
    return calibration_fails(tt, fail_above, [](Loop& l) { l.set_frequency_offset(-150000); }, nullptr,
                             "curves -15 %");
  });
  run_case("fail_target_below_bands", [&] {
    return calibration_fails(tt, fail_below, [](Loop& l) { l.set_frequency_offset(150000); }, nullptr,
                             "curves +15 %");
  });
  run_case("fail_code_low", [&] {
    return calibration_fails(tt, fail_code_low, nullptr, [](Loop& l) { l.apb_write(g0_register, 64); }, "G0 64");
  });
  run_case("fail_code_high", [&] {
    return calibration_fails(tt, fail_code_high, nullptr, [](Loop& l) { l.apb_write(g0_register, 65535); },
                             "G0 65535");
  });

  // loss of lock and relock history
  run_case("loss_and_relock", [&] { return loss_and_relock(tt); });
  run_case("relock_three_separated", [&] { return separated_disturbances(tt); });
  run_case("relock_close_same_band_fails", [&] { return close_relocks_fail(tt); });
  run_case("relock_history_channel_clear", [&] { return channel_write_clears_history(tt); });

  // targets across a band gap
  for (const Parameters* p : {&ss_hot, &ff_cold})
    for (int step = 1; step <= 9; ++step)
      run_case(format("band_gap_%s_%.1f", p->corner.c_str(), step / 10.0),
               [&] { return band_gap_target(*p, step / 10.0); });

  // loop-gain trim
  run_case("trim_icp_r2_1.33", [&] { return pump_scaled_trim(tt, 1.33); });
  for (double kv : {153e6, 155e6, 547e6, 561e6})
    run_case(format("trim_gate_phase_k%.0f", kv * 1e-6), [&] { return trim_against_gate_phase(tt, kv); });
  run_case("pump_ratio_plus_10pct", [&] { return pump_ratio_off(tt, 1.1); });
  run_case("pump_ratio_minus_10pct", [&] { return pump_ratio_off(tt, 0.9); });
  for (const Parameters* p : {&ss_hot, &ff_cold}) {
    run_case(format("pump_ratio_plus_10pct_%s", p->corner.c_str()), [&] { return pump_ratio_off(*p, 1.1); });
    run_case(format("pump_ratio_minus_10pct_%s", p->corner.c_str()), [&] { return pump_ratio_off(*p, 0.9); });
  }

  // lock detector
  run_case("lock_held_1ms", [&] { return long_lock(tt); });
  run_case("vco_held_plus_1500ppm", [&] { return held_oscillator_flags(tt, 1500); });
  run_case("vco_held_minus_1500ppm", [&] { return held_oscillator_flags(tt, -1500); });

  // trim at one temperature, run at the other, on one process
  struct Process {
    const char* name;
    const Parameters* cold;
    const Parameters* hot;
    std::string missing;
  };
  const Process processes[] = {
      {"ss", ss_cold, &ss_hot, crossing_errors[0]},
      {"ff", &ff_cold, ff_hot, crossing_errors[1]},
  };
  for (const Process& process : processes)
    for (int channel : {1, 0})
      for (bool cold_first : {true, false}) {
        const std::string name = format("trim_%s_%s_run_%s_%s", process.name, cold_first ? "cold" : "hot",
                                        cold_first ? "hot" : "cold", channel_name(channel));
        run_case(name, [&]() -> Outcome {
          if (!process.cold || !process.hot) throw std::runtime_error(process.missing);
          return cold_first ? trim_then_temperature(*process.cold, *process.hot, channel)
                            : trim_then_temperature(*process.hot, *process.cold, channel);
        });
      }

  // process swaps that no chip sees, kept to show the trim's reach
  for (int channel : {1, 0}) {
    run_case(format("trim_ff_cold_run_ss_hot_%s", channel_name(channel)),
             [&] { return trim_then_temperature(ff_cold, ss_hot, channel); });
    run_case(format("trim_ss_hot_run_ff_cold_%s", channel_name(channel)),
             [&] { return trim_then_temperature(ss_hot, ff_cold, channel); });
  }

  // frequency monitor
  run_case("freqmon_5g8_plus_1000ppm", [&] { return freqmon_one_shot(tt, 29, 1000); });
  run_case("freqmon_5g6_minus_100ppm", [&] { return freqmon_one_shot(ss_hot, 28, -100); });
  run_case("freqmon_continuous_5g6_plus_20ppm", [&] { return freqmon_continuous(ff_cold, 28, 20); });
  run_case("freqmon_saturation", [&] { return freqmon_saturation(tt); });
  run_case("freqmon_locked_5g8", [&] { return freqmon_locked(tt, 1); });

  // phase monitor
  for (const Parameters& p : corners)
    run_case(format("phasemon_edges_%s", p.corner.c_str()), [&] { return phasemon_edges(p); });
  run_case("phasemon_flags_and_irq", [&] { return phasemon_flags(tt); });
  run_case("phasemon_locked_5g8", [&] { return phasemon_locked(tt, 1); });

  // registers
  run_case("register_access", [&] { return register_access(tt); });
  run_case("manual_and_overrides", [&] { return manual_and_overrides(tt); });

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
