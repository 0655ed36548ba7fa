// Spur, jitter and edge measurements shared by the model program and the logic bench
#pragma once

#include <cstdint>
#include <functional>
#include <vector>

namespace hushspur {

// rms jitter (s) of a carrier whose single-sideband phase noise (dBc/Hz) is
// given at ascending offsets, integrated from f_low to f_high. Between points
// the curve is a straight line on log axes, so each segment is a power law
// and is integrated exactly.
double integrated_jitter(const std::vector<double>& offset_hz, const std::vector<double>& dbc_hz, double f_low,
                         double f_high, double carrier_hz);

// Peak amplitude of the component at frequency in uniformly sampled data
// that hold a whole number of its periods.
double tone_amplitude(const std::vector<double>& samples, double sample_rate, double frequency);

// Larger of the two sidebands at carrier +- offset against the carrier (dBc).
double spur_dbc(const std::vector<double>& samples, double sample_rate, double carrier, double offset);

// cos(2 pi fc t + beta sin(2 pi fm t)) sampled at sample_rate
std::vector<double> fm_tone(int count, double sample_rate, double carrier, double modulation, double beta);

// Narrow-band FM spur of a tuning-line ripple of peak amplitude ripple_v at f_ref
double ripple_spur_dbc(double kv_hz_per_v, double ripple_v, double f_ref);

double largest(const std::vector<double>& values);
double smallest(const std::vector<double>& values);

// peak-to-peak of the last count values
double peak_to_peak(const std::vector<double>& values, int count);

constexpr long freqmon_window_clocks = 1L << 16;
constexpr long freqmon_target = 1L << 18;

// ppm of a count of both feedback edges over the monitor's window
double freqmon_ppm_of(double count);

struct PhaseReading {
  double difference = 0;  // UP minus DN width of the model's cycles in the window
  int early = 0, late = 0;
  std::uint16_t status = 0;
};

struct PhaseEdges {
  double early_edge = 0;  // width difference at which mon_early stops, rising through it
  double late_edge = 0;   // width difference at which mon_late starts
  std::vector<PhaseReading> sweep;
};

// Sweeps read from low to high in steps, checks that early reads only below
// one change and late only above another, with a clear stretch between, and
// bisects each change to resolution. Throws std::runtime_error otherwise.
PhaseEdges find_phase_edges(const std::function<PhaseReading(double)>& read, double low, double high, double step,
                            double resolution);

}  // namespace hushspur
