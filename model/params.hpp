// Block parameters of the loop model, read from the model bench's parameter file
#pragma once

#include <array>
#include <string>
#include <vector>

namespace hushspur {

constexpr int band_count = 8;
constexpr int code_count = 64;

struct Parameters {
  std::string corner;
  double vdd = 0, temp = 0, f_ref = 0;

  // oscillator
  std::vector<double> vco_vtune;
  std::array<std::vector<double>, band_count> vco_band;
  std::vector<double> cport_vtune, cport;

  // pump
  std::vector<double> iup_code, idn_code;
  std::vector<double> pump_vout, iup_shape, idn_shape;
  double t_pfd = 0, t_inv = 0, pump_gain = 0;
  double up_delay = 0, dn_delay = 0;
  double tau_up_on = 0, tau_up_off = 0, tau_dn_on = 0, tau_dn_off = 0;
  double q_up_pulse = 0, q_dn_pulse = 0;
  double leak = 0, itest = 0;

  // joint pump's net charge a cycle against offset at one code, as a share of that code's UP current (s)
  int charge_code = -1;
  std::vector<double> charge_offset, charge_net;
  std::vector<double> charge_enable;  // extra net charge of the first pulses after enable, same share

  // offset of the pump's zero net charge at each tuning voltage less the one at the lock voltage (V, s)
  std::vector<double> balance_vtune, balance_shift;

  // filter
  double c1 = 0, r2 = 0, c2 = 0, r3 = 0, c3 = 0;
  std::vector<double> vpreset;

  // divider, reference, phase monitor
  double div_delay = 0, div_fmax = 0, ref_delay = 0;
  std::vector<double> phmon_mon, phmon_lock;

  // noise
  bool has_noise = false;
  std::vector<double> noise_offset_hz, noise_vco_dbc;
  double noise_cp = 0, noise_cp_corner = 0, noise_ref_dbc = 0;
  // varactor bias (free-running, over noise_offset_hz) and divider floor at the PFD; files fitted
  // before these keys existed lack them, and the noise sum then refuses to run
  bool has_noise_budget = false;
  std::vector<double> noise_varactor_dbc;
  double noise_div_dbc = 0;

  // Throws std::runtime_error naming the file and line for anything missing or unreadable.
  static Parameters read(const std::string& path);

  double oscillator_frequency(double vtune, int band) const;
  double oscillator_gain(double vtune, int band) const;
  double port_capacitance(double vtune) const;
  double up_shape(double vout) const;
  double dn_shape(double vout) const;
  double charge_share(double offset) const;
  double balance_offset(double vtune) const;
  double highest_frequency() const;
};

}  // namespace hushspur
