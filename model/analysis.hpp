// Linear loop, loop-gain trim constant, reference spur and phase noise of the fitted blocks
#pragma once

#include <array>
#include <complex>
#include <string>
#include <utility>
#include <vector>

#include "params.hpp"

namespace hushspur {

// a channel locked on a band at a pump code
struct LoopPoint {
  int modulus = 29;
  int band = 4;
  double code = 24;  // fractional codes are interpolated in the DAC tables
  double vtune = 0;
  double kv = 0;     // Hz/V
  double iup = 0, idn = 0;
  bool inside = true;  // false when no tuning voltage in the table reaches the channel
};

LoopPoint lock_point(const Parameters& p, int modulus, int band, double code);

double up_current(const Parameters& p, double code);
double dn_current(const Parameters& p, double code);

class LinearLoop {
 public:
  LinearLoop(const Parameters& p, const LoopPoint& point);

  // pump current into the C1 node to the tuning line (ohm)
  std::complex<double> transimpedance(double f) const;
  // series noise voltage of R2 (which 2) or R3 (which 3) to the tuning line
  std::complex<double> resistor_transfer(int which, double f) const;
  std::complex<double> open_loop(double f) const;

  double unity_gain_frequency() const;
  double phase_margin_deg() const;
  double loop_delay() const { return delay_; }

 private:
  std::complex<double> solve(double f, std::complex<double> source1, std::complex<double> source2,
                             std::complex<double> source3) const;

  Parameters p_;
  LoopPoint point_;
  double c3_total_ = 0, delay_ = 0;
};

// band that the search ends on: the nearer of the bands around the channel at the vdd/2 preset
int search_band(const Parameters& p, int modulus);

// prescaler count difference of the two 3.84 us trim counts on a band
double trim_delta(const Parameters& p, int modulus, int band);

// fractional pump code that puts the unity-gain frequency at the target
double code_for_bandwidth(const Parameters& p, int modulus, int band, double target_hz);

// trim constant for the target bandwidth: code times count difference, mean of both channels
struct TrimConstant {
  double g0 = 0;
  double g0_5g6 = 0, g0_5g8 = 0;
};
TrimConstant trim_constant(const Parameters& p, double target_hz);

// window stretches that give the measured in-phase pulse charges
std::pair<double, double> pump_stretch(const Parameters& p);

// slope of the windows' own net charge a cycle at their lock point, as a
// share of Iup, before the gain-setting term
double own_pump_gain(const Parameters& p, const LoopPoint& point);

// the time-domain pump measured on the loop: its lock offset (feedback minus
// reference) and the slope of its net charge a cycle over the bench's fit
// window around it, as a share of Iup at the point's code and tuning voltage
struct PumpGain {
  double lock_offset = 0;
  double gain = 0;
};
PumpGain model_pump_gain(const Parameters& p, const LoopPoint& point);

// Edges of a pump cycle; each may carry charge outside both source windows.
enum PumpEdge { up_on, dn_on, up_off, dn_off, pump_edge_count };
extern const char* const pump_edge_names[pump_edge_count];

// Charge that the pump gives outside both source windows at one edge, and
// its f_ref phasor (2/T) integral of i(t) exp(-j w (t - t_edge)) dt
struct OutsideCharge {
  bool given = false;
  double charge = 0;
  std::complex<double> phasor;
};

// A pump in lock as the spur analysis sees it: both sources' amplitudes,
// delays, window stretches and time constants, the leakage (positive charges
// the filter) and the outside charges
struct SpurPump {
  double period = 0;
  double iup = 0, idn = 0;
  double up_delay = 0, dn_delay = 0;
  double up_stretch = 0, dn_stretch = 0;
  double tau_up_on = 0, tau_up_off = 0, tau_dn_on = 0, tau_dn_off = 0;
  double t_pfd = 0, leak = 0;
  std::array<OutsideCharge, pump_edge_count> outside;
};

struct SpurInput {
  SpurPump pump;
  double kv = 0;               // Hz/V at the lock point
  std::complex<double> z;      // pump output to tuning line at f_ref (ohm)
};

// A spur with no ripple, or below this, is given as this
constexpr double spur_floor_dbc = -200;

struct SpurPrediction {
  double locked_lead = 0;  // feedback minus reference at the PFD in lock (s)
  double ripple_v = 0;     // peak f_ref component of the tuning line
  double dbc = 0;
  // each cause alone on an otherwise ideal pump, in dBc
  std::vector<std::pair<std::string, double>> alone_dbc;
};
SpurPrediction predict_spur(const SpurInput& input);
SpurPrediction predict_spur(const Parameters& p, const LoopPoint& point);

// Reads the key = value file of the spur mode; throws std::runtime_error
// naming the file and line for anything missing, unknown or unreadable.
SpurInput read_spur_input(const std::string& path);

// f_ref phasor (2/T) integral of i(t) exp(-j w t) dt of one first-order
// pulse that rises from start towards current and falls from end; a time
// constant of 0 is a sharp edge, and a truncated pulse ends at end
std::complex<double> pulse_phasor(double current, double start, double end, double tau_on, double tau_off,
                                  double period, bool truncated);

struct NoiseEstimate {
  std::vector<double> offset_hz;
  std::vector<std::string> sources;
  std::vector<std::vector<double>> source_dbc;  // one curve a source
  std::vector<double> total_dbc;
  double jitter_s = 0;
  std::vector<double> source_jitter_s;  // each source integrated alone
};
NoiseEstimate estimate_noise(const Parameters& p, const LoopPoint& point, double f_low, double f_high);

}  // namespace hushspur
