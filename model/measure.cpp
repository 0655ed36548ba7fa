#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace hushspur {

namespace {

void require_finite(const std::vector<double>& values, const char* what) {
  if (values.empty()) throw std::invalid_argument(std::string(what) + " is empty");
  for (double v : values)
    if (!std::isfinite(v)) throw std::invalid_argument(std::string(what) + " holds NaN or infinite values");
}

// L(f) in dBc/Hz at f, a straight line on log axes between points
double interpolate_dbc(const std::vector<double>& offset, const std::vector<double>& dbc, double f) {
  const size_t i = std::min<size_t>(std::upper_bound(offset.begin(), offset.end(), f) - offset.begin(),
                                    offset.size() - 1);
  const size_t j = i == 0 ? 1 : i;
  const double share = std::log(f / offset[j - 1]) / std::log(offset[j] / offset[j - 1]);
  return dbc[j - 1] + share * (dbc[j] - dbc[j - 1]);
}

// integral of 10^(L/10) over [a, b], L a straight line on log axes
double power_law_integral(double a, double la, double b, double lb) {
  const double density = std::pow(10.0, la / 10);
  const double exponent = (lb - la) / 10 / std::log10(b / a);
  if (std::fabs(exponent + 1) < 1e-9) return density * a * std::log(b / a);
  return density * a / (exponent + 1) * (std::pow(b / a, exponent + 1) - 1);
}

}  // namespace

double integrated_jitter(const std::vector<double>& offset_hz, const std::vector<double>& dbc_hz, double f_low,
                         double f_high, double carrier_hz) {
  require_finite(offset_hz, "the offset list");
  require_finite(dbc_hz, "the phase-noise list");
  if (offset_hz.size() != dbc_hz.size())
    throw std::invalid_argument("offsets and phase noise differ in length");
  if (offset_hz.size() < 2) throw std::invalid_argument("a phase-noise curve needs two points");
  for (size_t i = 1; i < offset_hz.size(); ++i)
    if (!(offset_hz[i] > offset_hz[i - 1])) throw std::invalid_argument("offsets must be strictly ascending");
  if (!(offset_hz[0] > 0)) throw std::invalid_argument("offsets must be positive");
  if (!(f_low > 0 && f_high > f_low && carrier_hz > 0)) throw std::invalid_argument("bad integration range or carrier");
  if (f_low < offset_hz.front() * (1 - 1e-9) || f_high > offset_hz.back() * (1 + 1e-9))
    throw std::invalid_argument("the phase-noise curve does not cover the integration range");

  // corners of the integration: the range ends and every point inside
  std::vector<double> corners{f_low};
  for (double f : offset_hz)
    if (f > f_low && f < f_high) corners.push_back(f);
  corners.push_back(f_high);

  double single_sideband = 0;
  for (size_t i = 1; i < corners.size(); ++i) {
    const double a = corners[i - 1], b = corners[i];
    single_sideband += power_law_integral(a, interpolate_dbc(offset_hz, dbc_hz, a), b,
                                          interpolate_dbc(offset_hz, dbc_hz, b));
  }

  // both sidebands make the phase variance
  const double phase_rms = std::sqrt(2 * single_sideband);
  return phase_rms / (2 * M_PI * carrier_hz);
}

double tone_amplitude(const std::vector<double>& samples, double sample_rate, double frequency) {
  require_finite(samples, "the samples");
  if (!(sample_rate > 0 && frequency > 0 && frequency < sample_rate / 2))
    throw std::invalid_argument("the frequency must lie between 0 and half the sample rate");
  const double periods = samples.size() * frequency / sample_rate;
  if (std::round(periods) < 1 || std::fabs(periods - std::round(periods)) > 1e-6)
    throw std::invalid_argument("the record holds " + std::to_string(periods) + " periods, not a whole number");

  double real = 0, imaginary = 0;
  const double step = 2 * M_PI * frequency / sample_rate;
  for (size_t n = 0; n < samples.size(); ++n) {
    real += samples[n] * std::cos(step * n);
    imaginary -= samples[n] * std::sin(step * n);
  }
  return 2 * std::hypot(real, imaginary) / samples.size();
}

double spur_dbc(const std::vector<double>& samples, double sample_rate, double carrier, double offset) {
  if (!(offset > 0 && offset < carrier)) throw std::invalid_argument("the offset must lie between 0 and the carrier");
  const double main = tone_amplitude(samples, sample_rate, carrier);
  if (!(main > 0)) throw std::invalid_argument("no carrier in the record");
  const double upper = tone_amplitude(samples, sample_rate, carrier + offset);
  const double lower = tone_amplitude(samples, sample_rate, carrier - offset);
  return 20 * std::log10(std::max(upper, lower) / main);
}

std::vector<double> fm_tone(int count, double sample_rate, double carrier, double modulation, double beta) {
  std::vector<double> samples(count);
  for (int n = 0; n < count; ++n) {
    const double t = n / sample_rate;
    samples[n] = std::cos(2 * M_PI * carrier * t + beta * std::sin(2 * M_PI * modulation * t));
  }
  return samples;
}

double ripple_spur_dbc(double kv_hz_per_v, double ripple_v, double f_ref) {
  if (!(kv_hz_per_v > 0 && ripple_v > 0 && f_ref > 0))
    throw std::invalid_argument("gain, ripple and reference must be positive");
  return 20 * std::log10(kv_hz_per_v * ripple_v / (2 * f_ref));
}

double largest(const std::vector<double>& values) {
  require_finite(values, "the values");
  return *std::max_element(values.begin(), values.end());
}

double smallest(const std::vector<double>& values) {
  require_finite(values, "the values");
  return *std::min_element(values.begin(), values.end());
}

double peak_to_peak(const std::vector<double>& values, int count) {
  if (count < 2 || values.size() < static_cast<size_t>(count))
    throw std::invalid_argument("fewer values than the " + std::to_string(count) + " asked for");
  const std::vector<double> tail(values.end() - count, values.end());
  return largest(tail) - smallest(tail);
}

namespace {

enum class Side { early, clear, late, both };

Side side_of(const PhaseReading& reading) {
  if (reading.early > 0 && reading.late > 0) return Side::both;
  if (reading.early > 0) return Side::early;
  if (reading.late > 0) return Side::late;
  return Side::clear;
}

const char* name_of(Side side) {
  switch (side) {
    case Side::early:
      return "early";
    case Side::clear:
      return "clear";
    case Side::late:
      return "late";
    case Side::both:
      return "early and late";
  }
  return "?";
}

}  // namespace

double freqmon_ppm_of(double count) { return (count - freqmon_target) * 1e6 / freqmon_target; }

PhaseEdges find_phase_edges(const std::function<PhaseReading(double)>& read, double low, double high, double step,
                            double resolution) {
  if (!(step > 0 && resolution > 0 && high > low)) throw std::invalid_argument("phase sweep range or step");
  PhaseEdges edges;
  std::vector<Side> sides;
  for (double x = low; x <= high + 0.5 * step; x += step) {
    edges.sweep.push_back(read(x));
    sides.push_back(side_of(edges.sweep.back()));
  }

  // early, then clear, then late, each side once
  std::vector<Side> runs;
  for (Side side : sides)
    if (runs.empty() || runs.back() != side) runs.push_back(side);
  if (runs != std::vector<Side>{Side::early, Side::clear, Side::late}) {
    std::string seen;
    for (Side side : runs) seen += std::string(seen.empty() ? "" : ", ") + name_of(side);
    throw std::runtime_error("the phase monitor read " + seen + " over the sweep, not early, clear, late");
  }

  const auto bisect = [&](Side below, Side above) {
    size_t k = 0;
    while (sides[k + 1] != above || sides[k] != below) ++k;
    double a = low + k * step, b = low + (k + 1) * step;
    PhaseReading at_a = edges.sweep[k], at_b = edges.sweep[k + 1];
    while (b - a > resolution) {
      const double middle = 0.5 * (a + b);
      const PhaseReading reading = read(middle);
      const Side side = side_of(reading);
      if (side == below) {
        a = middle;
        at_a = reading;
      } else if (side == above) {
        b = middle;
        at_b = reading;
      } else {
        throw std::runtime_error(std::string("the phase monitor read ") + name_of(side) + " between " + name_of(below) +
                                 " and " + name_of(above));
      }
    }
    return 0.5 * (at_a.difference + at_b.difference);
  };
  edges.early_edge = bisect(Side::early, Side::clear);
  edges.late_edge = bisect(Side::clear, Side::late);
  return edges;
}

}  // namespace hushspur
