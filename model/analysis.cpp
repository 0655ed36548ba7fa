#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <set>
#include <stdexcept>

#include "loop.hpp"
#include "measure.hpp"
#include "pump.hpp"

namespace hushspur {

namespace {

using Complex = std::complex<double>;
constexpr double boltzmann = 1.380649e-23;
constexpr int trim_gate_ref_cycles = 768;  // 3.84 us of clk at f_ref / 2

double table_current(const std::vector<double>& table, double code) {
  code = std::clamp(code, 0.0, static_cast<double>(code_count - 1));
  const int below = std::min(static_cast<int>(std::floor(code)), code_count - 2);
  const double share = code - below;
  return table[below] + share * (table[below + 1] - table[below]);
}

// share of a first-order rise reached after width; a zero time constant is a sharp edge
double reached(double width, double tau) { return tau > 0 ? 1 - std::exp(-width / tau) : (width > 0 ? 1.0 : 0.0); }

struct Window {
  double start = 0, end = 0;
};

// source windows for a reference edge at 0 and a feedback edge at lead
std::pair<Window, Window> windows(const SpurPump& s, double lead) {
  const double reset = std::max(0.0, lead) + s.t_pfd;
  Window up{s.up_delay, reset + s.up_delay + s.up_stretch};
  Window dn{lead + s.dn_delay, reset + s.dn_delay + s.dn_stretch};
  up.end = std::max(up.end, up.start);
  dn.end = std::max(dn.end, dn.start);
  return {up, dn};
}

// A source's pulse ends at its window when its turn-off edge carries a
// measured outside charge, since that charge holds the tail.
bool up_truncated(const SpurPump& s) { return s.outside[up_off].given; }
bool dn_truncated(const SpurPump& s) { return s.outside[dn_off].given; }

double window_charge(double current, const Window& w, double tau_on, double tau_off, bool truncated) {
  const double width = w.end - w.start;
  const double share = reached(width, tau_on);
  return current * (width - tau_on * share + (truncated ? 0.0 : share * tau_off));
}

double net_charge(const SpurPump& s, double lead) {
  const auto [up, dn] = windows(s, lead);
  double outside = 0;
  for (const OutsideCharge& edge : s.outside) outside += edge.charge;
  return window_charge(s.iup, up, s.tau_up_on, s.tau_up_off, up_truncated(s)) -
         window_charge(s.idn, dn, s.tau_dn_on, s.tau_dn_off, dn_truncated(s)) + s.leak * s.period + outside;
}

// Lead at which a cycle's net charge is zero; the charge rises with the reference's lead.
double locked_lead(const SpurPump& s) {
  double low = -0.5 * s.period, high = 0.5 * s.period;
  if (net_charge(s, low) > 0 || net_charge(s, high) < 0) throw std::runtime_error("the pump has no locked offset");
  for (int i = 0; i < 400; ++i) {
    const double middle = 0.5 * (low + high);
    if (middle <= low || middle >= high) break;
    const double charge = net_charge(s, middle);
    if (charge == 0) return middle;
    (charge > 0 ? high : low) = middle;
  }
  return 0.5 * (low + high);
}

// f_ref phasor of the net pump current at a lead, outside charges at their edges
Complex ripple_phasor(const SpurPump& s, double lead) {
  const auto [up, dn] = windows(s, lead);
  const Complex j(0, 1);
  const double omega = 2 * M_PI / s.period;
  Complex net = pulse_phasor(s.iup, up.start, up.end, s.tau_up_on, s.tau_up_off, s.period, up_truncated(s)) -
                pulse_phasor(s.idn, dn.start, dn.end, s.tau_dn_on, s.tau_dn_off, s.period, dn_truncated(s));
  const double edge_time[pump_edge_count] = {up.start, dn.start, up.end, dn.end};
  for (int k = 0; k < pump_edge_count; ++k) net += s.outside[k].phasor * std::exp(-j * omega * edge_time[k]);
  return net;
}

SpurPump pump_setup(const Parameters& p, const LoopPoint& point) {
  const auto [up_stretch, dn_stretch] = pump_stretch(p);
  SpurPump s;
  s.iup = point.iup;
  s.idn = point.idn;
  s.up_delay = p.up_delay;
  s.dn_delay = p.dn_delay;
  s.up_stretch = up_stretch;
  s.dn_stretch = dn_stretch;
  s.tau_up_on = p.tau_up_on;
  s.tau_up_off = p.tau_up_off;
  s.tau_dn_on = p.tau_dn_on;
  s.tau_dn_off = p.tau_dn_off;
  s.t_pfd = p.t_pfd;
  s.leak = p.leak;
  s.period = 1 / p.f_ref;
  return s;
}

double interpolate_log(const std::vector<double>& offset, const std::vector<double>& dbc, double f) {
  size_t i = std::upper_bound(offset.begin(), offset.end(), f) - offset.begin();
  i = std::clamp<size_t>(i, 1, offset.size() - 1);
  const double share = std::log(f / offset[i - 1]) / std::log(offset[i] / offset[i - 1]);
  return dbc[i - 1] + share * (dbc[i] - dbc[i - 1]);
}

}  // namespace

double up_current(const Parameters& p, double code) { return table_current(p.iup_code, code); }
double dn_current(const Parameters& p, double code) { return table_current(p.idn_code, code); }

const char* const pump_edge_names[pump_edge_count] = {"up_on", "dn_on", "up_off", "dn_off"};

Complex pulse_phasor(double current, double start, double end, double tau_on, double tau_off, double period,
                     bool truncated) {
  const Complex j(0, 1);
  const double omega = 2 * M_PI / period, width = end - start;
  const Complex opening = std::exp(-j * omega * start), closing = std::exp(-j * omega * end);
  const Complex flat = (opening - closing) / (j * omega);

  // the rise's shortfall from the flat top, and the fall after the window
  const double share = reached(width, tau_on);
  const Complex shortfall =
      opening * tau_on * (1.0 - (1 - share) * std::exp(-j * omega * width)) / (1.0 + j * omega * tau_on);
  Complex pulse = current * (flat - shortfall);
  if (!truncated) pulse += current * share * tau_off * closing / (1.0 + j * omega * tau_off);
  return 2.0 * pulse / period;
}

LoopPoint lock_point(const Parameters& p, int modulus, int band, double code) {
  LoopPoint point;
  point.modulus = modulus;
  point.band = band;
  point.code = code;
  const double target = modulus * p.f_ref;
  double low = p.vco_vtune.front(), high = p.vco_vtune.back();
  if (p.oscillator_frequency(low, band) > target) {
    point.vtune = low;
    point.inside = false;
  } else if (p.oscillator_frequency(high, band) < target) {
    point.vtune = high;
    point.inside = false;
  } else {
    for (int i = 0; i < 100; ++i) {
      const double middle = 0.5 * (low + high);
      (p.oscillator_frequency(middle, band) > target ? high : low) = middle;
    }
    point.vtune = 0.5 * (low + high);
  }
  point.kv = p.oscillator_gain(point.vtune, band);
  point.iup = up_current(p, code) * p.up_shape(point.vtune);
  point.idn = dn_current(p, code) * p.dn_shape(point.vtune);
  return point;
}

std::pair<double, double> pump_stretch(const Parameters& p) {
  const double up = window_for_charge(p.q_up_pulse, p.iup_code[24], p.tau_up_on, p.tau_up_off) - p.t_pfd;
  const double dn = window_for_charge(p.q_dn_pulse, p.idn_code[24], p.tau_dn_on, p.tau_dn_off) - p.t_pfd;
  return {up, dn};
}

LinearLoop::LinearLoop(const Parameters& p, const LoopPoint& point) : p_(p), point_(point) {
  c3_total_ = p.c3 + p.port_capacitance(point.vtune);

  // In lock the reference leads, so the feedback edge ends the UP window:
  // a divider edge moves the charge after the divider, the reset and the UP
  // path, and the stretch of its turn-off.
  delay_ = p.div_delay + p.t_pfd + p.up_delay + pump_stretch(p).first;
}

// node voltages of the filter for sources at the C1 node (a current) and in
// series with R2 and R3 (voltages); returns the tuning line
Complex LinearLoop::solve(double f, Complex current, Complex e2, Complex e3) const {
  const Complex s(0, 2 * M_PI * f);
  const double g2 = 1 / p_.r2, g3 = 1 / p_.r3;
  Complex a[3][4] = {
      {s * p_.c1 + g2 + g3, -g2, -g3, current + e2 * g2 + e3 * g3},
      {-g2, s * p_.c2 + g2, 0.0, -e2 * g2},
      {-g3, 0.0, s * c3_total_ + g3, -e3 * g3},
  };

  // Gaussian elimination, the matrix is diagonally dominant
  for (int k = 0; k < 3; ++k)
    for (int i = k + 1; i < 3; ++i) {
      const Complex factor = a[i][k] / a[k][k];
      for (int j = k; j < 4; ++j) a[i][j] -= factor * a[k][j];
    }
  Complex v[3];
  for (int i = 2; i >= 0; --i) {
    Complex sum = a[i][3];
    for (int j = i + 1; j < 3; ++j) sum -= a[i][j] * v[j];
    v[i] = sum / a[i][i];
  }
  return v[2];
}

Complex LinearLoop::transimpedance(double f) const { return solve(f, 1.0, 0.0, 0.0); }

Complex LinearLoop::resistor_transfer(int which, double f) const {
  if (which == 2) return solve(f, 0.0, 1.0, 0.0);
  if (which == 3) return solve(f, 0.0, 0.0, 1.0);
  throw std::invalid_argument("resistor must be 2 or 3");
}

Complex LinearLoop::open_loop(double f) const {
  const Complex s(0, 2 * M_PI * f);
  const double detector = p_.pump_gain * point_.iup / (2 * M_PI);  // A/rad
  const Complex oscillator = 2 * M_PI * point_.kv / s;             // rad/s/V integrated
  const Complex pulse = std::exp(-s * delay_) / (1.0 + s * p_.tau_up_off);
  return detector * transimpedance(f) * oscillator / static_cast<double>(point_.modulus) * pulse;
}

double LinearLoop::unity_gain_frequency() const {
  double low = 1e3, high = 1e10;
  if (std::abs(open_loop(low)) < 1 || std::abs(open_loop(high)) > 1)
    throw std::runtime_error("the open loop has no unity-gain crossing between 1 kHz and 10 GHz");
  for (int i = 0; i < 200 && high / low > 1 + 1e-12; ++i) {
    const double middle = std::sqrt(low * high);
    (std::abs(open_loop(middle)) > 1 ? low : high) = middle;
  }
  return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const {
  const double f = unity_gain_frequency();
  const Complex s(0, 2 * M_PI * f);

  // the filter and integrator angle lies in (-180, -90], so it is taken whole
  // and the delay and pulse pole are added as angles, to avoid any wrap
  const double filter = std::arg(transimpedance(f) / s);
  const double delay = 2 * M_PI * f * delay_;
  const double pole = std::atan(2 * M_PI * f * p_.tau_up_off);
  return 180 + (filter - delay - pole) * 180 / M_PI;
}

int search_band(const Parameters& p, int modulus) {
  const double target = modulus * p.f_ref;
  int best = 0;
  double best_error = INFINITY;
  for (int band = 0; band < band_count; ++band) {
    const double error = std::fabs(p.oscillator_frequency(p.vpreset[0], band) - target);
    if (error < best_error) {
      best_error = error;
      best = band;
    }
  }
  return best;
}

double trim_delta(const Parameters& p, int modulus, int band) {
  const double held = p.vpreset[1] + p.leak * p.r2;
  const double driven = p.vpreset[1] + (p.itest + p.leak) * p.r2;
  const double gate = trim_gate_ref_cycles / p.f_ref;
  return 7.0 / modulus * gate * (p.oscillator_frequency(driven, band) - p.oscillator_frequency(held, band));
}

double code_for_bandwidth(const Parameters& p, int modulus, int band, double target_hz) {
  auto bandwidth = [&](double code) {
    return LinearLoop(p, lock_point(p, modulus, band, code)).unity_gain_frequency();
  };
  double low = 1, high = code_count - 1;
  if (bandwidth(low) > target_hz) return low;
  if (bandwidth(high) < target_hz) return high;
  for (int i = 0; i < 60; ++i) {
    const double middle = 0.5 * (low + high);
    (bandwidth(middle) > target_hz ? high : low) = middle;
  }
  return 0.5 * (low + high);
}

TrimConstant trim_constant(const Parameters& p, double target_hz) {
  TrimConstant result;
  for (int modulus : {28, 29}) {
    const int band = search_band(p, modulus);
    const double g0 = code_for_bandwidth(p, modulus, band, target_hz) * trim_delta(p, modulus, band);
    (modulus == 28 ? result.g0_5g6 : result.g0_5g8) = g0;
  }
  result.g0 = 0.5 * (result.g0_5g6 + result.g0_5g8);
  return result;
}

double own_pump_gain(const Parameters& p, const LoopPoint& point) {
  const SpurPump s = pump_setup(p, point);
  const double lead = locked_lead(s);
  const double step = 1e-12;
  return (net_charge(s, lead + step) - net_charge(s, lead - step)) / (2 * step) / s.iup;
}

namespace {

// Net charge of one cycle into the filter with the oscillator held on the
// channel and the feedback edge offset after the reference edge. The cycle is
// the first after the pulses that carry the enable's extra charge, so that
// the filter still sits at the lock point, and it is read between pulses.
double held_cycle_charge(const Parameters& p, const LoopPoint& point, double offset) {
  ControllerOutputs pins;
  pins.band = point.band;
  pins.icp_code = static_cast<int>(std::lround(point.code));
  pins.cp_en = true;
  pins.lf_preset = false;
  pins.s = point.modulus == 29;
  Start start;
  start.vtune = point.vtune;
  start.first_feedback = p.div_delay + 2e-9;
  start.reference_late = -offset;
  Loop loop(p, make_fixed_controller(pins), start);
  loop.hold_oscillator(0);

  // C_port moves with the tuning line, so its charge is counted from the start as the integral of
  // its capacitance; it is linear between its points, and the steps here are millivolts
  const double period = 1 / p.f_ref;
  const double first = std::min(start.first_feedback, start.first_feedback - offset);
  auto charge_at = [&](double time) {
    loop.run_until(time);
    const double v3 = loop.filter_node(2);
    const double port = p.port_capacitance(0.5 * (v3 + point.vtune)) * (v3 - point.vtune);
    return p.c1 * loop.filter_node(0) + p.c2 * loop.filter_node(1) + p.c3 * v3 + port;
  };
  const int skipped = static_cast<int>(p.charge_enable.size());
  const double before = charge_at(skipped == 0 ? 0.5 * first : first + (skipped - 0.5) * period);
  return charge_at(first + (skipped + 0.5) * period) - before;
}

}  // namespace

PumpGain model_pump_gain(const Parameters& p, const LoopPoint& point) {
  constexpr double sweep_low = -200e-12, sweep_high = 300e-12, sweep_step = 10e-12;
  constexpr double fit_half_width = 20e-12, fit_step = 2e-12;
  if (!(point.iup > 0)) throw std::runtime_error("the pump gain needs a positive UP current");

  // coarse sweep for the first rise through zero, then bisection
  double low = sweep_low, high = sweep_low, low_charge = held_cycle_charge(p, point, low);
  bool found = false;
  while (!found && high < sweep_high) {
    high = low + sweep_step;
    const double high_charge = held_cycle_charge(p, point, high);
    found = low_charge < 0 && high_charge >= 0;
    if (!found) {
      low = high;
      low_charge = high_charge;
    }
  }
  if (!found) throw std::runtime_error("the time-domain pump's net charge does not rise through zero");
  for (int i = 0; i < 40 && high - low > 1e-15; ++i) {
    const double middle = 0.5 * (low + high);
    (held_cycle_charge(p, point, middle) < 0 ? low : high) = middle;
  }

  PumpGain result;
  result.lock_offset = 0.5 * (low + high);

  // straight line through the points within the fit window
  const int half = static_cast<int>(std::lround(fit_half_width / fit_step));
  double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
  for (int k = -half; k <= half; ++k) {
    const double x = k * fit_step;
    const double y = held_cycle_charge(p, point, result.lock_offset + x);
    sum_x += x;
    sum_y += y;
    sum_xx += x * x;
    sum_xy += x * y;
  }
  const double count = 2 * half + 1;
  result.gain = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x) / point.iup;
  return result;
}

namespace {

double spur_or_floor(double kv, double ripple, double f_ref) {
  if (!(ripple > 0)) return spur_floor_dbc;
  return std::max(spur_floor_dbc, ripple_spur_dbc(kv, ripple, f_ref));
}

// Equal currents and delays, sharp edges, no stretch, leakage or outside
// charge. An edge whose outside charge was measured keeps its pulse
// truncated, with the charge itself at zero.
SpurPump ideal_pump(const SpurPump& actual) {
  SpurPump ideal;
  ideal.period = actual.period;
  ideal.iup = ideal.idn = actual.iup;
  ideal.up_delay = ideal.dn_delay = actual.dn_delay;
  ideal.t_pfd = actual.t_pfd;
  for (int k = 0; k < pump_edge_count; ++k) ideal.outside[k].given = actual.outside[k].given;
  return ideal;
}

void take_timing(SpurPump& s, const SpurPump& actual) {
  s.up_delay = actual.up_delay;
  s.dn_delay = actual.dn_delay;
  s.up_stretch = actual.up_stretch;
  s.dn_stretch = actual.dn_stretch;
}

}  // namespace

SpurPrediction predict_spur(const SpurInput& input) {
  const SpurPump& actual = input.pump;
  const double f_ref = 1 / actual.period;
  SpurPrediction result;
  result.locked_lead = locked_lead(actual);
  result.ripple_v = std::abs(input.z * ripple_phasor(actual, result.locked_lead));
  result.dbc = spur_or_floor(input.kv, result.ripple_v, f_ref);

  // each cause alone on the ideal pump, locked where its own charge balances
  const SpurPump ideal = ideal_pump(actual);
  const auto alone = [&](const std::string& cause, const std::function<void(SpurPump&)>& change) {
    SpurPump s = ideal;
    change(s);
    const double ripple = std::abs(input.z * ripple_phasor(s, locked_lead(s)));
    result.alone_dbc.push_back({cause, spur_or_floor(input.kv, ripple, f_ref)});
  };
  alone("leakage", [&](SpurPump& s) { s.leak = actual.leak; });
  alone("mismatch", [&](SpurPump& s) { s.idn = actual.idn; });
  alone("switching", [&](SpurPump& s) { take_timing(s, actual); });
  alone("edges", [&](SpurPump& s) {
    s.tau_up_on = actual.tau_up_on;
    s.tau_up_off = actual.tau_up_off;
    s.tau_dn_on = actual.tau_dn_on;
    s.tau_dn_off = actual.tau_dn_off;
  });
  alone("outside", [&](SpurPump& s) { s.outside = actual.outside; });
  alone("ratio_and_switching", [&](SpurPump& s) {
    s.idn = actual.idn;
    take_timing(s, actual);
  });
  return result;
}

SpurPrediction predict_spur(const Parameters& p, const LoopPoint& point) {
  SpurInput input;
  input.pump = pump_setup(p, point);
  input.kv = point.kv;
  input.z = LinearLoop(p, point).transimpedance(p.f_ref);
  return predict_spur(input);
}

namespace {

const char* const required_spur_keys[] = {
    "f_ref",     "kv",         "iup",       "idn",        "t_pfd", "up_delay", "dn_delay", "up_stretch",
    "dn_stretch", "tau_up_on", "tau_up_off", "tau_dn_on", "tau_dn_off", "leak", "z_re", "z_im"};
const char* const outside_parts[] = {"charge", "re", "im"};

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

SpurInput read_spur_input(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the spur file");

  std::set<std::string> known(std::begin(required_spur_keys), std::end(required_spur_keys));
  for (const char* edge : pump_edge_names)
    for (const char* part : outside_parts) known.insert(std::string("outside_") + edge + "_" + part);

  // key = value lines
  std::map<std::string, double> values;
  std::string line;
  int number = 0;
  const auto fail = [&](const std::string& what) {
    throw std::runtime_error(path + " line " + std::to_string(number) + ": " + what);
  };
  while (std::getline(file, line)) {
    ++number;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    if (trimmed(line).empty()) continue;
    const auto equals = line.find('=');
    if (equals == std::string::npos) fail("'" + trimmed(line) + "' is not a 'key = value' line");
    const std::string key = trimmed(line.substr(0, equals)), text = trimmed(line.substr(equals + 1));
    if (!known.count(key)) fail("unknown key '" + key + "'");
    if (values.count(key)) fail("'" + key + "' is given twice");
    size_t used = 0;
    double value = 0;
    try {
      value = std::stod(text, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
      fail("'" + key + "' holds '" + text + "', not a finite number");
    values[key] = value;
  }

  std::string missing;
  for (const char* key : required_spur_keys)
    if (!values.count(key)) missing += std::string(missing.empty() ? "" : ", ") + key;
  if (!missing.empty()) throw std::runtime_error(path + ": missing " + missing);

  const auto positive = [&](const char* key) {
    if (!(values.at(key) > 0)) throw std::runtime_error(path + ": '" + std::string(key) + "' must be positive");
    return values.at(key);
  };
  const auto not_negative = [&](const char* key) {
    if (values.at(key) < 0) throw std::runtime_error(path + ": '" + std::string(key) + "' must not be negative");
    return values.at(key);
  };

  SpurInput input;
  SpurPump& s = input.pump;
  s.period = 1 / positive("f_ref");
  input.kv = positive("kv");
  s.iup = positive("iup");
  s.idn = positive("idn");
  s.t_pfd = positive("t_pfd");
  s.up_delay = values.at("up_delay");
  s.dn_delay = values.at("dn_delay");
  s.up_stretch = values.at("up_stretch");
  s.dn_stretch = values.at("dn_stretch");
  s.tau_up_on = not_negative("tau_up_on");
  s.tau_up_off = not_negative("tau_up_off");
  s.tau_dn_on = not_negative("tau_dn_on");
  s.tau_dn_off = not_negative("tau_dn_off");
  s.leak = values.at("leak");
  input.z = Complex(values.at("z_re"), values.at("z_im"));

  // an edge's three keys come together or not at all
  for (int k = 0; k < pump_edge_count; ++k) {
    std::string present, absent;
    for (const char* part : outside_parts) {
      const std::string key = std::string("outside_") + pump_edge_names[k] + "_" + part;
      std::string& list = values.count(key) ? present : absent;
      list += (list.empty() ? "" : ", ") + key;
    }
    if (present.empty()) continue;
    if (!absent.empty())
      throw std::runtime_error(path + ": edge " + pump_edge_names[k] + " has " + present + " without " + absent);
    const std::string prefix = std::string("outside_") + pump_edge_names[k] + "_";
    OutsideCharge& edge = s.outside[k];
    edge.given = true;
    edge.charge = values.at(prefix + "charge");
    edge.phasor = Complex(values.at(prefix + "re"), values.at(prefix + "im"));
  }
  return input;
}

NoiseEstimate estimate_noise(const Parameters& p, const LoopPoint& point, double f_low, double f_high) {
  if (!p.has_noise) throw std::runtime_error("the parameter file has no noise keys");
  if (!p.has_noise_budget)
    throw std::runtime_error("the parameter file has no varactor or divider noise keys; fit it again");
  const LinearLoop loop(p, point);
  const double kelvin = p.temp + 273.15;
  const double modulus = point.modulus;

  NoiseEstimate result;
  result.sources = {"vco", "varactor", "cp", "ref", "div", "r2", "r3"};
  result.source_dbc.resize(result.sources.size());
  constexpr int points_a_decade = 20;
  const int count = static_cast<int>(std::round(std::log10(f_high / f_low) * points_a_decade));
  for (int i = 0; i <= count; ++i) {
    const double f = f_low * std::pow(f_high / f_low, static_cast<double>(i) / count);
    const Complex s(0, 2 * M_PI * f);
    const Complex open = loop.open_loop(f);
    const Complex closed = 1.0 / (1.0 + open);
    const Complex oscillator = 2 * M_PI * point.kv / s;

    // one-sided phase spectra at the output (rad^2/Hz)
    const double vco = 2 * std::pow(10.0, interpolate_log(p.noise_offset_hz, p.noise_vco_dbc, f) / 10) *
                       std::norm(closed);
    const double varactor =
        2 * std::pow(10.0, interpolate_log(p.noise_offset_hz, p.noise_varactor_dbc, f) / 10) * std::norm(closed);
    const double pump_density = p.noise_cp * (1 + p.noise_cp_corner / f);
    const double cp = pump_density * std::norm(oscillator * loop.transimpedance(f) * closed);
    const double ref = 2 * std::pow(10.0, p.noise_ref_dbc / 10) * std::norm(modulus * open * closed);
    const double div = 2 * std::pow(10.0, p.noise_div_dbc / 10) * std::norm(modulus * open * closed);
    const double r2 = 4 * boltzmann * kelvin * p.r2 * std::norm(oscillator * loop.resistor_transfer(2, f) * closed);
    const double r3 = 4 * boltzmann * kelvin * p.r3 * std::norm(oscillator * loop.resistor_transfer(3, f) * closed);

    const double parts[] = {vco, varactor, cp, ref, div, r2, r3};
    double total = 0;
    for (size_t k = 0; k < result.sources.size(); ++k) {
      result.source_dbc[k].push_back(10 * std::log10(parts[k] / 2));
      total += parts[k];
    }
    result.offset_hz.push_back(f);
    result.total_dbc.push_back(10 * std::log10(total / 2));
  }
  result.jitter_s =
      integrated_jitter(result.offset_hz, result.total_dbc, f_low, f_high, modulus * p.f_ref);
  for (const auto& curve : result.source_dbc)
    result.source_jitter_s.push_back(integrated_jitter(result.offset_hz, curve, f_low, f_high, modulus * p.f_ref));
  return result;
}

}  // namespace hushspur
