#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <tuple>

#include "analysis.hpp"
#include "expm.hpp"
#include "pump.hpp"

namespace hushspur {

namespace {

// state vector: filter nodes, pump currents, the integral of the tuning line
// over the current interval, and a constant one that carries the inputs
constexpr int size = 7;
enum Index { pump_node, c2_node, tuning_node, up_source, dn_source, tuning_integral, one };

// Currents are carried as volts a nanosecond on C1 and the integral in volt
// nanoseconds, so that the entries of the system are near one for a
// nanosecond step and the exponential needs few squarings.
constexpr double time_unit = 1e-9;

constexpr double compliance_step = 20e-12;

// The measured pump gain holds within this distance of the lock point, the
// half-width over which the model bench fits it; further out the windows'
// own slope returns.
constexpr double gain_span = 20e-12;

enum class Kind { up_on, up_off, dn_on, dn_off, pfd_reset, feedback_edge, feedback_count_fall, pump_enable };

struct Event {
  double time;
  long order;
  Kind kind;
};

constexpr int prescaler_cycles = 7;
constexpr int apb_wait_limit = 16;

}  // namespace

class FixedController : public Controller {
 public:
  explicit FixedController(const ControllerOutputs& pins) : pins_(pins) {}
  ControllerOutputs evaluate(const ControllerInputs&) override { return pins_; }

 private:
  ControllerOutputs pins_;
};

std::unique_ptr<Controller> make_fixed_controller(const ControllerOutputs& pins) {
  return std::make_unique<FixedController>(pins);
}

struct Loop::State {
  Parameters p;
  std::unique_ptr<Controller> controller;
  ControllerInputs in;
  ControllerOutputs out;

  double t = 0;
  std::array<double, 5> x{};
  std::array<bool, 3> held{};
  int preset_select = -1;

  // pump
  bool up_window = false, dn_window = false;
  bool source_on = false;
  double up_stretch = 0, dn_stretch = 0;
  double icp_scale = 1, ratio_scale = 1;
  bool pump_enabled = true;
  size_t pulses_since_enable = 0;

  // PFD
  bool up_flop = false, dn_flop = false, resetting = false;
  double up_rise = 0, dn_rise = 0;

  // reference and clk
  double ref_period = 0, next_ref = 0;
  long clock_rises = 0;
  bool keep_history = false;
  long history_base = 0;
  std::vector<long> edge_history;

  // oscillator and divider
  double phase = 0;  // oscillator cycles since the last divider wrap
  int modulus = 29, swallow = 1;
  long feedback_count = 0;
  long fb_edges = 0;
  bool count_fall_done = false;
  double frequency_scale = 1;
  bool oscillator_held = false;
  double hold_ppm = 0;

  // fcount
  bool gate = false;
  long gate_mark = 0, fcount = 0;
  mutable long prescaler_seen = 0;

  std::vector<Event> queue;
  long order = 0;
  std::vector<Cycle> cycles;
  bool log_cycles = true;
  bool apb_error = false;

  // interval constants, set by prepare()
  Matrix<size> system;
  double f0 = 0, gain = 0, v0 = 0;
  bool frozen = false;
  double tau_up_now = 0, tau_dn_now = 0;

  void compute_stretch();
  void schedule(double time, Kind kind) { queue.push_back({time, order++, kind}); }
  double prescaler_position(int edge) const { return 4.0 * edge + std::min(edge, swallow); }
  long prescaler_total() const;
  double phase_target() const;

  double up_level() const;
  double dn_level() const;
  void prepare();
  std::array<double, size> propagate(double h) const;
  double phase_advance(const std::array<double, size>& y, double h) const;
  void commit(const std::array<double, size>& y, double h);
  void advance_to_crossing(double limit, double target);

  void evaluate();
  void apply_outputs();
  void advance(double limit, bool inclusive);
  void process(const Event& event);
  void reference_edge();
  void feedback_edge();
  void pfd_reset();
  double own_charge(double offset, double iup, double idn) const;
  bool own_lock(double iup, double idn, double& offset, double& slope) const;
  double gain_correction(double offset, double iup, double idn) const;
  double charge_correction(double offset);
  void run_to_clock(bool level);

  struct Transfer {
    std::uint16_t data = 0;
    bool error = false;
  };
  Transfer apb_transfer(bool write, std::uint8_t address, std::uint16_t data);
};

void Loop::State::compute_stretch() { std::tie(up_stretch, dn_stretch) = pump_stretch(p); }

// A backward phase kick must not take prescaler edges back from fcount, so
// the total never falls.
long Loop::State::prescaler_total() const {
  long within = 0;
  for (int edge = 1; edge < prescaler_cycles; ++edge)
    if (phase >= prescaler_position(edge)) ++within;
  prescaler_seen = std::max(prescaler_seen, prescaler_cycles * feedback_count + within);
  return prescaler_seen;
}

double Loop::State::phase_target() const {
  return count_fall_done ? modulus : prescaler_position(4);
}

// Each source's current follows the pump node through its measured shape,
// held over an interval at the node's voltage at the interval's start.
double Loop::State::up_level() const {
  const int code = out.icp_code;
  if (out.up_test && code == 3) return p.itest * icp_scale;
  return p.iup_code[code] * p.up_shape(x[pump_node]) * icp_scale;
}

double Loop::State::dn_level() const {
  return p.idn_code[out.icp_code] * p.dn_shape(x[pump_node]) * icp_scale * ratio_scale;
}

void Loop::State::prepare() {
  const bool active = out.cp_en && pump_enabled;
  const bool up_on = out.up_test || (active && up_window);
  const bool dn_on = !out.up_test && active && dn_window;
  const double iup = up_on ? up_level() : 0.0;
  const double idn = dn_on ? dn_level() : 0.0;
  source_on = up_on || dn_on;
  const double tau_up = up_on ? p.tau_up_on : p.tau_up_off;
  const double tau_dn = dn_on ? p.tau_dn_on : p.tau_dn_off;
  frozen = held[pump_node] && held[c2_node] && held[tuning_node] && !source_on;
  tau_up_now = tau_up;
  tau_dn_now = tau_dn;

  const double g2 = 1 / p.r2, g3 = 1 / p.r3;
  const double c3 = p.c3 + p.port_capacitance(x[tuning_node]);
  Matrix<size>& a = system;
  a = Matrix<size>();

  // C1 node
  if (!held[pump_node]) {
    a(pump_node, pump_node) = -(g2 + g3) / p.c1;
    a(pump_node, c2_node) = g2 / p.c1;
    a(pump_node, tuning_node) = g3 / p.c1;
    a(pump_node, up_source) = 1 / time_unit;
    a(pump_node, dn_source) = -1 / time_unit;
    a(pump_node, one) = p.leak / p.c1;
  }

  // C2 node through R2
  if (!held[c2_node]) {
    a(c2_node, pump_node) = g2 / p.c2;
    a(c2_node, c2_node) = -g2 / p.c2;
  }

  // tuning line through R3
  if (!held[tuning_node]) {
    a(tuning_node, pump_node) = g3 / c3;
    a(tuning_node, tuning_node) = -g3 / c3;
  }

  // pump currents, first order towards their targets
  const double scale = time_unit / p.c1;
  a(up_source, up_source) = -1 / tau_up;
  a(up_source, one) = iup * scale / tau_up;
  a(dn_source, dn_source) = -1 / tau_dn;
  a(dn_source, one) = idn * scale / tau_dn;

  a(tuning_integral, tuning_node) = 1 / time_unit;

  // oscillator, linear in the tuning line over the interval
  v0 = x[tuning_node];
  if (oscillator_held) {
    f0 = modulus * (1 / ref_period) * (1 + hold_ppm * 1e-6);
    gain = 0;
  } else {
    f0 = p.oscillator_frequency(v0, out.band) * frequency_scale;
    gain = p.oscillator_gain(v0, out.band) * frequency_scale;
  }
  if (!(f0 > 0)) throw std::runtime_error("oscillator frequency is not positive at vtune " + std::to_string(v0) + " V");
}

std::array<double, size> Loop::State::propagate(double h) const {
  // With every filter node preset and both sources off, the currents only
  // decay, so the exponential has this closed form.
  if (frozen) {
    const double scale = time_unit / p.c1;
    return {x[0], x[1], x[2], x[3] * scale * std::exp(-h / tau_up_now), x[4] * scale * std::exp(-h / tau_dn_now),
            x[tuning_node] * h / time_unit, 1.0};
  }
  Matrix<size> scaled = system;
  for (double& v : scaled.value) v *= h;
  const double scale = time_unit / p.c1;
  std::array<double, size> start{x[0], x[1], x[2], x[3] * scale, x[4] * scale, 0.0, 1.0};
  return expm(scaled) * start;
}

double Loop::State::phase_advance(const std::array<double, size>& y, double h) const {
  return f0 * h + gain * (y[tuning_integral] * time_unit - v0 * h);
}

void Loop::State::commit(const std::array<double, size>& y, double h) {
  const double scale = time_unit / p.c1;
  phase += phase_advance(y, h);
  x = {y[0], y[1], y[2], y[3] / scale, y[4] / scale};
  t += h;
}

// Moves the state to the instant within the interval at which the phase has
// advanced by target.
void Loop::State::advance_to_crossing(double limit, double target) {
  double low = 0, high = limit;
  double h = std::clamp(target / f0, 0.0, limit);
  for (int i = 0; i < 60; ++i) {
    const auto y = propagate(h);
    const double error = phase_advance(y, h) - target;
    if (std::fabs(error) < 1e-10 || high - low < 1e-19 || i == 59) {
      commit(y, h);
      return;
    }
    if (error > 0)
      high = h;
    else
      low = h;
    const double frequency = f0 + gain * (y[tuning_node] - v0);
    double next = h - error / frequency;
    if (!(next > low && next < high)) next = 0.5 * (low + high);
    h = next;
  }
}

void Loop::State::evaluate() {
  in.fc_q = static_cast<std::uint16_t>((fcount + (gate ? prescaler_total() - gate_mark : 0)) & 0x3fff);
  out = controller->evaluate(in);
  apply_outputs();
}

void Loop::State::apply_outputs() {
  out.band = std::clamp(out.band, 0, band_count - 1);
  out.icp_code = std::clamp(out.icp_code, 0, code_count - 1);
  out.vpreset_sel &= 3;

  // filter preset switches
  const int select = out.lf_preset ? out.vpreset_sel : -1;
  if (select != preset_select) {
    preset_select = select;
    held = {false, false, false};
    if (select == 3) {
      held[c2_node] = true;
      x[c2_node] = p.vpreset[1];
    } else if (select >= 0) {
      held = {true, true, true};
      for (int node = 0; node < 3; ++node) x[node] = p.vpreset[select];
    }
  }

  // fcount gate and clear
  const long total = prescaler_total();
  if (out.fc_gate && !gate) gate_mark = total;
  if (!out.fc_gate && gate) fcount += total - gate_mark;
  gate = out.fc_gate;
  if (out.fc_clear) {
    fcount = 0;
    gate_mark = total;
  }
}

void Loop::State::reference_edge() {
  const double now = t;
  next_ref += ref_period;

  // clk is the reference divided by two
  in.clk = !in.clk;
  if (in.clk) {
    if (keep_history) edge_history.push_back(fb_edges);
    ++clock_rises;
  }
  evaluate();

  if (resetting || up_flop) return;
  up_flop = true;
  up_rise = now;
  schedule(now + p.up_delay, Kind::up_on);
  if (dn_flop) {
    resetting = true;
    schedule(now + p.t_pfd, Kind::pfd_reset);
  }
}

void Loop::State::feedback_edge() {
  const double now = t;
  in.fb_cnt = true;
  ++fb_edges;
  evaluate();

  if (resetting || dn_flop) return;
  dn_flop = true;
  dn_rise = now;
  schedule(now + p.dn_delay, Kind::dn_on);
  if (up_flop) {
    resetting = true;
    schedule(now + p.t_pfd, Kind::pfd_reset);
  }
}

// Net charge of one cycle's windows at this offset; leak stays with the filter
double Loop::State::own_charge(double offset, double iup, double idn) const {
  const double reset = std::max(0.0, offset) + p.t_pfd;
  const double up_width = std::max(0.0, reset + up_stretch);
  const double dn_width = std::max(0.0, reset - offset + dn_stretch);
  return pulse_charge(iup, up_width, p.tau_up_on, p.tau_up_off) -
         pulse_charge(idn, dn_width, p.tau_dn_on, p.tau_dn_off);
}

// Offset at which the windows' own net charge, leakage included, is zero, and
// the charge's slope there; false when no offset balances them.
bool Loop::State::own_lock(double iup, double idn, double& offset, double& slope) const {
  if (!(iup > 0 && idn > 0)) return false;
  const double leak_charge = p.leak * ref_period;
  const double up_width = p.t_pfd + up_stretch, dn_width = p.t_pfd + dn_stretch;
  if (own_charge(0, iup, idn) + leak_charge <= 0) {
    // reference leads: the UP window grows with the offset
    const double charge = pulse_charge(idn, dn_width, p.tau_dn_on, p.tau_dn_off) - leak_charge;
    if (!(charge > 0)) return false;
    const double width = window_for_charge(charge, iup, p.tau_up_on, p.tau_up_off);
    offset = width - up_width;
    slope = iup * pulse_slope(width, p.tau_up_on, p.tau_up_off);
  } else {
    // feedback leads: the DN window grows as the offset falls
    const double charge = pulse_charge(iup, up_width, p.tau_up_on, p.tau_up_off) + leak_charge;
    const double width = window_for_charge(charge, idn, p.tau_dn_on, p.tau_dn_off);
    offset = dn_width - width;
    slope = idn * pulse_slope(width, p.tau_dn_on, p.tau_dn_off);
  }
  return slope > 0;
}

// Gain-setting term: the windows' own net charge about their lock point,
// scaled so that its slope there is pump_gain times the UP current. The lock
// point stays where the windows put it.
double Loop::State::gain_correction(double offset, double iup, double idn) const {
  double lock = 0, slope = 0;
  if (!own_lock(iup, idn, lock, slope)) return 0;
  const double scale = p.pump_gain * iup / slope;
  const double at = std::clamp(offset, lock - gain_span, lock + gain_span);
  return (scale - 1) * (own_charge(at, iup, idn) + p.leak * ref_period);
}

// Charge that this cycle's windows must add to carry the measured pump gain,
// or to match the joint pump's table where one is given at this code, and the
// first pulses after enable. The cycle carries the charge that the lock
// voltage's pump gives at the offset less the balance shift at the tuning
// line, so the lock follows the tuning line and the slope about it stays.
// Past the table's ends the correction at the nearest end holds.
double Loop::State::charge_correction(double offset) {
  if (!out.cp_en || !pump_enabled || out.up_test) return 0;
  const double iup = up_level(), idn = dn_level();
  const double shift = p.balance_offset(x[tuning_node]);
  double extra = 0;
  if (out.icp_code == p.charge_code) {
    const double at = std::clamp(offset - shift, p.charge_offset.front(), p.charge_offset.back());
    extra = p.charge_share(at) * iup - own_charge(at + shift, iup, idn);
  } else {
    const double at = offset - shift;
    extra = own_charge(at, iup, idn) - own_charge(offset, iup, idn) + gain_correction(at, iup, idn);
  }
  if (pulses_since_enable < p.charge_enable.size()) extra += p.charge_enable[pulses_since_enable] * iup;
  ++pulses_since_enable;
  return extra;
}

void Loop::State::pfd_reset() {
  const double now = t;
  up_flop = dn_flop = resetting = false;

  // a missing charge lengthens the UP window, a surplus the DN window
  const double extra = charge_correction(dn_rise - up_rise);
  const double iup = up_level(), idn = dn_level();
  double up_extra = 0, dn_extra = 0;
  if (extra > 0 && iup > 0) {
    const double width = std::max(0.0, now - up_rise + up_stretch);
    const double charge = pulse_charge(iup, width, p.tau_up_on, p.tau_up_off) + extra;
    up_extra = window_for_charge(charge, iup, p.tau_up_on, p.tau_up_off) - width;
  } else if (extra < 0 && idn > 0) {
    const double width = std::max(0.0, now - dn_rise + dn_stretch);
    const double charge = pulse_charge(idn, width, p.tau_dn_on, p.tau_dn_off) - extra;
    dn_extra = window_for_charge(charge, idn, p.tau_dn_on, p.tau_dn_off) - width;
  }
  schedule(std::max(now + p.up_delay + up_stretch, up_rise + p.up_delay) + up_extra, Kind::up_off);
  schedule(std::max(now + p.dn_delay + dn_stretch, dn_rise + p.dn_delay) + dn_extra, Kind::dn_off);

  Cycle cycle;
  cycle.reference = up_rise;
  cycle.feedback = dn_rise;
  cycle.offset = dn_rise - up_rise;
  cycle.up_width = now - up_rise;
  cycle.dn_width = now - dn_rise;
  cycle.vtune = x[tuning_node];
  if (log_cycles) cycles.push_back(cycle);

  // phase monitor, on the UP minus DN width difference
  const double difference = cycle.up_width - cycle.dn_width;
  ControllerInputs flags = in;
  flags.lock_early = difference < p.phmon_lock[0];
  flags.lock_late = difference > p.phmon_lock[1];
  flags.mon_early = difference < p.phmon_mon[0];
  flags.mon_late = difference > p.phmon_mon[1];
  if (flags.lock_early != in.lock_early || flags.lock_late != in.lock_late || flags.mon_early != in.mon_early ||
      flags.mon_late != in.mon_late) {
    in = flags;
    evaluate();
  }
}

void Loop::State::process(const Event& event) {
  switch (event.kind) {
    case Kind::up_on:
      up_window = true;
      break;
    case Kind::up_off:
      up_window = false;
      break;
    case Kind::dn_on:
      dn_window = true;
      break;
    case Kind::dn_off:
      dn_window = false;
      break;
    case Kind::pfd_reset:
      pfd_reset();
      break;
    case Kind::feedback_edge:
      feedback_edge();
      break;
    case Kind::feedback_count_fall:
      in.fb_cnt = false;
      ++fb_edges;
      evaluate();
      break;
    case Kind::pump_enable:
      pump_enabled = true;
      break;
  }
}

// Runs every event before limit (and at it when inclusive), and leaves the
// state at limit.
void Loop::State::advance(double limit, bool inclusive) {
  while (true) {
    // earliest scheduled event, ties in the order they were scheduled
    auto earliest = queue.end();
    for (auto it = queue.begin(); it != queue.end(); ++it)
      if (earliest == queue.end() || it->time < earliest->time ||
          (it->time == earliest->time && it->order < earliest->order))
        earliest = it;
    const double queued = earliest == queue.end() ? INFINITY : earliest->time;
    const double next = std::min(queued, next_ref);
    const bool due = inclusive ? next <= limit : next < limit;
    double stop = due ? next : limit;

    if (stop > t) {
      prepare();

      // Outside the measured window a source runs out of headroom, so its
      // current is sampled every compliance step rather than once a pulse.
      const double v1 = x[pump_node];
      const bool outside = v1 < p.pump_vout.front() || v1 > p.pump_vout.back();
      const bool cut = source_on && outside && stop - t > compliance_step;
      if (cut) stop = t + compliance_step;

      const double h = stop - t;
      const auto y = propagate(h);
      const double target = phase_target() - phase;
      if (phase_advance(y, h) >= target) {
        advance_to_crossing(h, target);

        // divider edge: the fb_cnt fall inside the period, or the wrap
        if (!count_fall_done) {
          count_fall_done = true;
          schedule(t + p.div_delay, Kind::feedback_count_fall);
        } else {
          phase -= modulus;
          ++feedback_count;
          count_fall_done = false;
          swallow = out.s ? 1 : 0;
          modulus = 28 + swallow;
          schedule(t + p.div_delay, Kind::feedback_edge);
        }
        continue;
      }
      commit(y, h);
      if (cut) continue;
    }
    t = stop;
    if (!due) return;

    if (earliest != queue.end() && queued <= next_ref) {
      const Event event = *earliest;
      queue.erase(earliest);
      process(event);
    } else {
      reference_edge();
    }
  }
}

void Loop::State::run_to_clock(bool level) {
  do advance(next_ref, true);
  while (in.clk != level);
}

Loop::Loop(const Parameters& parameters, std::unique_ptr<Controller> controller, const Start& start)
    : state_(std::make_unique<State>()) {
  State& s = *state_;
  s.p = parameters;
  s.controller = std::move(controller);
  if (!s.controller) throw std::invalid_argument("the loop needs a controller");
  s.compute_stretch();
  s.ref_period = 1 / s.p.f_ref;

  const double vtune = start.vtune < 0 ? s.p.vpreset[0] : start.vtune;
  s.x = {vtune, vtune, vtune, 0, 0};

  s.in.rst_n = false;
  s.evaluate();
  s.swallow = s.out.s ? 1 : 0;
  s.modulus = 28 + s.swallow;

  if (start.first_feedback < 0) {
    s.next_ref = s.p.ref_delay + 0.5 * s.ref_period;
  } else {
    // phase that brings the first divider wrap at first_feedback, with the
    // tuning line still flat until then
    const double lead = start.first_feedback - s.p.div_delay;
    const double f = s.p.oscillator_frequency(vtune, s.out.band);
    s.phase = s.modulus - f * lead;
    s.count_fall_done = s.phase >= s.prescaler_position(4);
    if (lead <= 0 || s.phase < 0) throw std::invalid_argument("first feedback edge must come within one period");
    s.next_ref = start.first_feedback + start.reference_late;
  }

  if (start.pump_enable_at > 0) {
    s.pump_enabled = false;
    s.schedule(start.pump_enable_at, Kind::pump_enable);
  }
}

Loop::~Loop() = default;

void Loop::run_until(double time) { state_->advance(time, true); }

void Loop::run_for(double duration) { state_->advance(state_->t + duration, true); }

void Loop::run_clock_cycles(int count) {
  for (int i = 0; i < count; ++i) {
    state_->run_to_clock(false);
    state_->run_to_clock(true);
  }
}

std::vector<double> Loop::run_sampled(double until, double step) {
  std::vector<double> samples;
  const double begin = state_->t;
  for (long k = 0;; ++k) {
    const double at = begin + k * step;
    if (at > until) break;
    state_->advance(at, true);
    samples.push_back(state_->x[tuning_node]);
  }
  return samples;
}

void Loop::set_reset(bool asserted) {
  state_->in.rst_n = !asserted;
  state_->evaluate();
}

Loop::State::Transfer Loop::State::apb_transfer(bool write, std::uint8_t address, std::uint16_t data) {
  State& s = *this;
  // setup phase
  s.run_to_clock(false);
  s.in.psel = true;
  s.in.penable = false;
  s.in.pwrite = write;
  s.in.paddr = address;
  s.in.pwdata = write ? data : 0;
  s.evaluate();
  s.run_to_clock(true);

  // access phase, pready sampled at each rising edge
  s.run_to_clock(false);
  s.in.penable = true;
  s.evaluate();
  Transfer result;
  bool done = false;
  for (int wait = 0; wait < apb_wait_limit && !done; ++wait) {
    s.advance(s.next_ref, false);
    done = s.out.pready;
    result.data = s.out.prdata;
    result.error = s.out.pslverr;
    s.run_to_clock(true);
    if (!done) s.run_to_clock(false);
  }

  s.run_to_clock(false);
  s.in.psel = s.in.penable = s.in.pwrite = false;
  s.in.paddr = 0;
  s.in.pwdata = 0;
  s.evaluate();
  if (!done) throw std::runtime_error("APB transfer at address " + std::to_string(address) + " never saw pready");
  return result;
}

void Loop::apb_write(std::uint8_t address, std::uint16_t data) {
  state_->apb_error = state_->apb_transfer(true, address, data).error;
}

std::uint16_t Loop::apb_read(std::uint8_t address) {
  const State::Transfer transfer = state_->apb_transfer(false, address, 0);
  state_->apb_error = transfer.error;
  return transfer.data;
}

bool Loop::apb_error() const { return state_->apb_error; }

double Loop::time() const { return state_->t; }
double Loop::vtune() const { return state_->x[tuning_node]; }

double Loop::filter_node(int index) const {
  if (index < 0 || index > 2) throw std::out_of_range("filter node index");
  return state_->x[index];
}

double Loop::oscillator_frequency() const {
  const State& s = *state_;
  if (s.oscillator_held) return s.modulus / s.ref_period * (1 + s.hold_ppm * 1e-6);
  return s.p.oscillator_frequency(s.x[tuning_node], s.out.band) * s.frequency_scale;
}

double Loop::feedback_periods() const { return state_->feedback_count + state_->phase / state_->modulus; }
long Loop::feedback_edges() const { return state_->fb_edges; }
long Loop::clock_rises() const { return state_->clock_rises; }

void Loop::start_edge_history() {
  state_->keep_history = true;
  state_->history_base = state_->clock_rises;
  state_->edge_history.clear();
}

long Loop::edges_before_rise(long rise) const {
  const State& s = *state_;
  const long index = rise - s.history_base;
  if (!s.keep_history || index < 0 || index >= static_cast<long>(s.edge_history.size()))
    throw std::out_of_range("no fb edge count kept for clk rise " + std::to_string(rise));
  return s.edge_history[index];
}
int Loop::band() const { return state_->out.band; }
int Loop::icp_code() const { return state_->out.icp_code; }
bool Loop::locked() const { return state_->out.locked; }
const ControllerOutputs& Loop::outputs() const { return state_->out; }
const std::vector<Cycle>& Loop::cycles() const { return state_->cycles; }
void Loop::clear_cycles() { state_->cycles.clear(); }
void Loop::set_cycle_log(bool enabled) { state_->log_cycles = enabled; }

void Loop::set_reference_frequency(double hz) {
  if (!(hz > 0)) throw std::invalid_argument("reference frequency must be positive");
  state_->ref_period = 1 / hz;
}

void Loop::kick_reference(double seconds) { state_->next_ref += seconds; }
void Loop::kick_oscillator_phase(double cycles) { state_->phase += cycles; }
void Loop::set_frequency_offset(double ppm) { state_->frequency_scale = 1 + ppm * 1e-6; }

void Loop::hold_oscillator(double ppm) {
  state_->oscillator_held = true;
  state_->hold_ppm = ppm;
}

void Loop::release_oscillator() { state_->oscillator_held = false; }

void Loop::scale_pump(double icp, double ratio) {
  if (!(icp > 0 && ratio > 0)) throw std::invalid_argument("pump scales must be positive");
  state_->icp_scale = icp;
  state_->ratio_scale = ratio;
}

void Loop::swap_parameters(const Parameters& parameters) {
  state_->p = parameters;
  state_->compute_stretch();
}

}  // namespace hushspur
