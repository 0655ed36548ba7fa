// Known-answer tests of the loop model and its measurement code, one case a run
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "model/analysis.hpp"
#include "model/expm.hpp"
#include "model/loop.hpp"
#include "model/measure.hpp"

using namespace hushspur;

namespace {

std::string cases_folder = "tests/cases";

Parameters typical() { return Parameters::read(cases_folder + "/model_typical.txt"); }

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

void check(bool condition, const std::string& what) {
  if (!condition) throw Failure(what);
}

void near(double value, double expected, double tolerance, const std::string& what) {
  std::printf("%s = %.9g (expected %.9g +- %.3g)\n", what.c_str(), value, expected, tolerance);
  check(std::fabs(value - expected) <= tolerance, what + " is off");
}

template <typename Function>
void throws(Function function, const std::string& what) {
  try {
    function();
  } catch (const Failure&) {
    throw;
  } catch (const std::exception& error) {
    std::printf("%s: refused (%s)\n", what.c_str(), error.what());
    return;
  }
  throw Failure(what + " was accepted");
}

// Stands in for the controller: presets the filter to vdd/2 on a fixed band
// and code for 1 us after reset, then closes the loop and declares lock
// after 64 clk-sampled cycles with neither lock flag. One register at 0x10
// answers with one wait state; any other address gives pslverr.
class StandIn : public Controller {
 public:
  StandIn(int band, int code, bool swallow) {
    pins_.band = band;
    pins_.icp_code = code;
    pins_.s = swallow;
  }

  ControllerOutputs evaluate(const ControllerInputs& in) override {
    const bool rising = in.clk && !clk_;
    clk_ = in.clk;
    if (!in.rst_n) {
      cycles_ = inside_ = 0;
      pins_.lf_preset = true;
      pins_.cp_en = false;
      pins_.locked = false;
      return pins_;
    }
    if (rising) {
      ++cycles_;
      if (cycles_ == 100) {
        pins_.lf_preset = false;
        pins_.cp_en = true;
      }
      inside_ = (!in.lock_early && !in.lock_late && pins_.cp_en) ? inside_ + 1 : 0;
      if (inside_ >= 32) pins_.locked = true;

      // bus
      if (in.psel && in.penable) {
        if (waited_) {
          if (in.pwrite && in.paddr == 0x10) register_ = in.pwdata;
          waited_ = false;
        } else {
          waited_ = true;
        }
      }
    }
    pins_.pready = in.psel && in.penable && waited_;
    pins_.pslverr = pins_.pready && in.paddr != 0x10;
    pins_.prdata = pins_.pready && in.paddr == 0x10 ? register_ : 0;
    return pins_;
  }

 private:
  ControllerOutputs pins_;
  bool clk_ = false, waited_ = false;
  long cycles_ = 0, inside_ = 0;
  std::uint16_t register_ = 0;
};

std::vector<double> offsets_of(const Loop& loop) {
  std::vector<double> offsets;
  for (const Cycle& cycle : loop.cycles()) offsets.push_back(cycle.offset);
  return offsets;
}

// closed loop on band 4 at 5.8 GHz from its preset lock voltage, reference 100 ps late
Loop step_loop(const Parameters& p, double code) {
  const LoopPoint point = lock_point(p, 29, 4, code);
  ControllerOutputs pins;
  pins.band = 4;
  pins.icp_code = static_cast<int>(code);
  pins.cp_en = true;
  pins.lf_preset = false;
  pins.s = true;
  Start start;
  start.vtune = point.vtune;
  start.first_feedback = 2e-9;
  start.reference_late = 100e-12;
  return Loop(p, make_fixed_controller(pins), start);
}

// phase-step run from a preset tuning line
std::vector<double> step_response(const Parameters& p, double code, double icp_scale) {
  Loop loop = step_loop(p, code);
  loop.scale_pump(icp_scale, 1.0);
  loop.run_until(2e-9 + 160 / p.f_ref);
  return offsets_of(loop);
}

// Mean offset and tuning line of the last ten cycles of a phase-step run on
// band 4, its table scaled so that the loop locks at the given tuning voltage
struct Held {
  double offset = 0, vtune = 0;
};

Held held_lock(Parameters p, double code, double vtune) {
  const double scale = 5.8e9 / p.oscillator_frequency(vtune, 4);
  for (double& f : p.vco_band[4]) f *= scale;
  Loop loop = step_loop(p, code);
  loop.run_until(2e-9 + 600 / p.f_ref);
  const auto& cycles = loop.cycles();
  Held held;
  for (size_t i = cycles.size() - 10; i < cycles.size(); ++i) {
    held.offset += cycles[i].offset / 10;
    held.vtune += cycles[i].vtune / 10;
  }
  return held;
}

std::map<std::string, std::function<void()>> cases() {
  std::map<std::string, std::function<void()>> all;

  // parameter file

  all["params_typical"] = [] {
    const Parameters p = typical();
    check(p.corner == "tt" && p.has_noise, "typical file read");
    near(p.oscillator_frequency(0.6, 4), 5.8e9, 1e3, "band 4 at 0.6 V (Hz)");
    near(p.up_shape(0.6), 1.0, 1e-12, "UP share at vdd/2");
    near(p.up_shape(1.2), 0.0, 1e-12, "UP share at the top rail");
    near(p.dn_shape(0.0), 0.0, 1e-12, "DN share at the bottom rail");
  };
  all["params_missing_key"] = [] { throws([] { Parameters::read(cases_folder + "/model_missing_key.txt"); }, "missing r2"); };
  all["params_garbled"] = [] { throws([] { Parameters::read(cases_folder + "/model_garbled.txt"); }, "garbled value"); };
  all["params_short_table"] = [] { throws([] { Parameters::read(cases_folder + "/model_short_table.txt"); }, "short band table"); };
  all["params_partial_noise"] = [] { throws([] { Parameters::read(cases_folder + "/model_partial_noise.txt"); }, "partial noise keys"); };
  all["params_partial_charge"] = [] { throws([] { Parameters::read(cases_folder + "/model_partial_charge.txt"); }, "charge code alone"); };
  all["params_balance_offset"] = [] {
    Parameters p = typical();
    near(p.balance_offset(0.9), 0.0, 0.0, "no balance keys, no shift (s)");
    p.balance_vtune = {0.35, 0.6, 0.85};
    p.balance_shift = {-30e-12, 0, 30e-12};
    near(p.balance_offset(0.475), -15e-12, 1e-18, "halfway down (s)");
    near(p.balance_offset(0.7), 12e-12, 1e-18, "part way up (s)");
    near(p.balance_offset(0.1), -30e-12, 1e-18, "held below the lowest voltage (s)");
    near(p.balance_offset(1.1), 30e-12, 1e-18, "held above the highest voltage (s)");
  };
  all["params_balance_count"] = [] {
    throws([] { Parameters::read(cases_folder + "/model_balance_count.txt"); }, "fewer balance shifts than voltages");
  };
  all["params_balance_descending"] = [] {
    throws([] { Parameters::read(cases_folder + "/model_balance_descending.txt"); }, "descending balance voltages");
  };
  all["params_no_file"] = [] { throws([] { Parameters::read(cases_folder + "/no_such_file.txt"); }, "missing file"); };

  // matrix exponential

  all["expm_known"] = [] {
    // a rotation and a Jordan block have closed-form exponentials
    Matrix<3> a;
    a(0, 1) = -2.0;
    a(1, 0) = 2.0;
    a(2, 2) = -40.0;
    const Matrix<3> e = expm(a);
    near(e(0, 0), std::cos(2.0), 1e-13, "rotation cos");
    near(e(1, 0), std::sin(2.0), 1e-13, "rotation sin");
    near(e(2, 2), std::exp(-40.0), 1e-25, "stiff decay");
    Matrix<2> jordan;
    jordan(0, 0) = jordan(1, 1) = -3.0;
    jordan(0, 1) = 1.0;
    const Matrix<2> j = expm(jordan);
    near(j(0, 1), std::exp(-3.0), 1e-14, "Jordan block off-diagonal");
  };

  // jitter from a phase-noise curve

  all["jitter_flat"] = [] {
    // -100 dBc/Hz flat over 10 kHz to 100 MHz: phase variance 2e-10 (1e8 - 1e4) rad^2
    const double expected = std::sqrt(2e-10 * (1e8 - 1e4)) / (2 * M_PI * 5.8e9);
    near(integrated_jitter({1e4, 1e8}, {-100, -100}, 1e4, 1e8, 5.8e9), expected, expected * 1e-9, "flat curve (s)");
    const double narrow = std::sqrt(2e-10 * (1e7 - 1e5)) / (2 * M_PI * 5.8e9);
    near(integrated_jitter({1e4, 1e6, 1e8}, {-100, -100, -100}, 1e5, 1e7, 5.8e9), narrow, narrow * 1e-9,
         "flat curve, narrower range (s)");
  };
  all["jitter_slopes"] = [] {
    // -20 dB/decade from -60 dBc/Hz at 10 kHz: integral 1e-6 1e8 (1e-4 - 1e-8)
    const double twenty = std::sqrt(2 * 1e2 * (1e-4 - 1e-8)) / (2 * M_PI * 5.8e9);
    near(integrated_jitter({1e4, 1e8}, {-60, -140}, 1e4, 1e8, 5.8e9), twenty, twenty * 1e-9, "1/f^2 curve (s)");
    // -10 dB/decade from -80 dBc/Hz at 10 kHz: integral 1e-8 1e4 ln(1e4)
    const double ten = std::sqrt(2 * 1e-4 * std::log(1e4)) / (2 * M_PI * 5.8e9);
    near(integrated_jitter({1e4, 1e8}, {-80, -120}, 1e4, 1e8, 5.8e9), ten, ten * 1e-9, "1/f curve (s)");
    // the same curve reversed in slope must differ
    const double rising = integrated_jitter({1e4, 1e8}, {-120, -80}, 1e4, 1e8, 5.8e9);
    check(rising > 10 * ten, "a rising curve integrates to more than a falling one");
  };
  // noise sum by source
  all["noise_sources"] = [] {
    const Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 24);
    const NoiseEstimate noise = estimate_noise(p, point, 1e4, 1e8);
    const std::vector<std::string> names = {"vco", "varactor", "cp", "ref", "div", "r2", "r3"};
    check(noise.sources == names, "sources in order");
    auto index = [&](const std::string& name) { return std::find(names.begin(), names.end(), name) - names.begin(); };
    double shares = 0;
    for (size_t i = 0; i < noise.offset_hz.size(); i += 20) {
      // the varactor curve lies 10 dB under the oscillator's, and both see the same high-pass
      near(noise.source_dbc[index("vco")][i] - noise.source_dbc[index("varactor")][i], 10, 1e-9, "varactor below vco (dB)");
      // the divider's floor enters as the reference's does, 6 dB lower
      near(noise.source_dbc[index("ref")][i] - noise.source_dbc[index("div")][i], 6, 1e-9, "div below ref (dB)");
      double total = 0;
      for (const auto& curve : noise.source_dbc) total += std::pow(10.0, curve[i] / 10);
      near(10 * std::log10(total), noise.total_dbc[i], 1e-9, "total is the sum of the sources (dBc/Hz)");
    }
    for (double jitter : noise.source_jitter_s) shares += std::pow(jitter / noise.jitter_s, 2);
    near(shares, 1.0, 1e-3, "jitter shares add to one, each curve integrated piecewise on its own");
  };
  all["noise_unbudgeted_file"] = [] {
    const Parameters p = Parameters::read(cases_folder + "/model_noise_unbudgeted.txt");
    check(p.has_noise && !p.has_noise_budget, "older noise keys read");
    throws([&] { estimate_noise(p, lock_point(p, 29, 4, 24), 1e4, 1e8); }, "noise sum without the varactor and divider");
  };
  all["params_partial_budget"] = [] {
    throws([] { Parameters::read(cases_folder + "/model_partial_budget.txt"); }, "divider key without the varactor's");
  };

  all["jitter_bad_input"] = [] {
    throws([] { integrated_jitter({1e8, 1e4}, {-100, -100}, 1e4, 1e8, 5.8e9); }, "descending offsets");
    throws([] { integrated_jitter({1e5, 1e8}, {-100, -100}, 1e4, 1e8, 5.8e9); }, "range not covered");
    throws([] { integrated_jitter({1e4, 1e8}, {-100, NAN}, 1e4, 1e8, 5.8e9); }, "NaN in the curve");
    throws([] { integrated_jitter({1e4, 1e8}, {-100}, 1e4, 1e8, 5.8e9); }, "unequal lengths");
    throws([] { integrated_jitter({}, {}, 1e4, 1e8, 5.8e9); }, "empty curve");
  };

  // spur from a spectrum

  all["spur_fm_tone"] = [] {
    // narrow-band FM: each first sideband is beta/2 of the carrier
    for (double beta : {0.02, 0.002}) {
      const auto tone = fm_tone(20000, 1e9, 100e6, 5e6, beta);
      near(spur_dbc(tone, 1e9, 100e6, 5e6), 20 * std::log10(beta / 2), 0.01,
           "FM tone of beta " + std::to_string(beta) + " (dBc)");
    }
  };
  all["spur_worst_sideband"] = [] {
    // unequal sidebands in both orders: the larger one is the spur
    for (bool upper_larger : {true, false}) {
      std::vector<double> samples(10000);
      const double upper = upper_larger ? 0.01 : 0.003, lower = upper_larger ? 0.003 : 0.01;
      for (size_t n = 0; n < samples.size(); ++n) {
        const double t = n / 1e9;
        samples[n] = std::cos(2 * M_PI * 100e6 * t) + upper * std::cos(2 * M_PI * 110e6 * t) +
                     lower * std::cos(2 * M_PI * 90e6 * t);
      }
      near(spur_dbc(samples, 1e9, 100e6, 10e6), -40.0, 1e-6,
           upper_larger ? "upper sideband larger (dBc)" : "lower sideband larger (dBc)");
    }
  };
  all["spur_bad_input"] = [] {
    const auto tone = fm_tone(20000, 1e9, 100e6, 5e6, 0.01);
    throws([&] { spur_dbc(tone, 1e9, 100.003e6, 5e6); }, "carrier off a whole number of periods");
    throws([&] { spur_dbc({}, 1e9, 100e6, 5e6); }, "empty record");
    auto broken = tone;
    broken[7] = NAN;
    throws([&] { spur_dbc(broken, 1e9, 100e6, 5e6); }, "NaN sample");
    throws([&] { spur_dbc(tone, 1e9, 100e6, 200e6); }, "offset beyond the carrier");
  };
  all["spur_ripple_relation"] = [] {
    // 400 MHz/V and 0.1 V at 200 MHz: 20 log(0.1)
    near(ripple_spur_dbc(400e6, 0.1, 200e6), -20.0, 1e-9, "ripple spur (dBc)");
    throws([] { ripple_spur_dbc(400e6, 0.0, 200e6); }, "zero ripple");
  };
  all["spur_pulse_train_rc"] = [] {
    // 100 uA for 700 ps every 5 ns into 5 kohm parallel 1 pF: the f_ref harmonic of the current is
    // (2 I / pi) sin(pi W / T), and of the voltage that times |R / (1 + j w R C)|
    const double current = 100e-6, width = 700e-12, period = 5e-9, start = 0.37e-9;
    const double resistance = 5e3, capacitance = 1e-12, tau = resistance * capacitance;
    const double omega = 2 * M_PI / period;
    const double harmonic = 2 * current / M_PI * std::sin(M_PI * width / period);
    const std::complex<double> z = resistance / std::complex<double>(1, omega * tau);
    const double expected = harmonic * std::abs(z);

    // the periodic steady state, sampled as the loop samples its tuning line
    const double rail = current * resistance;
    const double low = rail * (1 - std::exp(-width / tau)) * std::exp(-(period - width) / tau) /
                       (1 - std::exp(-period / tau));
    const double high = rail + (low - rail) * std::exp(-width / tau);
    const double step = period / 64;
    std::vector<double> samples(64 * 50);
    for (size_t n = 0; n < samples.size(); ++n) {
      const double since = std::fmod(n * step - start + 10 * period, period);
      samples[n] = since < width ? rail + (low - rail) * std::exp(-since / tau)
                                 : high * std::exp(-(since - width) / tau);
    }
    near(tone_amplitude(samples, 1 / step, 1 / period), expected, 1e-3 * expected,
         "time-domain ripple at f_ref (V)");

    // the analysis's transform of the same pulse, phase included
    const std::complex<double> j(0, 1);
    const std::complex<double> known =
        2 * current / period * std::exp(-j * omega * start) * (1.0 - std::exp(-j * omega * width)) / (j * omega);
    const std::complex<double> phasor = pulse_phasor(current, start, start + width, 0, 0, period, false);
    near(phasor.real(), known.real(), 1e-9 * harmonic, "pulse phasor, real part (A)");
    near(phasor.imag(), known.imag(), 1e-9 * harmonic, "pulse phasor, imaginary part (A)");
    near(std::abs(phasor), harmonic, 1e-9 * harmonic, "pulse harmonic (A)");
    near(std::abs(z * phasor), expected, 1e-9 * expected, "analysis ripple at f_ref (V)");
  };
  all["spur_pulse_first_order"] = [] {
    // a first-order pulse against a numerical integral, with and without its fall after the window
    const double current = -80e-6, start = 0.4e-9, end = 0.65e-9, tau_on = 50e-12, tau_off = 30e-12;
    const double period = 5e-9, omega = 2 * M_PI / period;
    const auto shape = [&](double t) {
      const double at_end = current * (1 - std::exp(-(end - start) / tau_on));
      if (t < start) return 0.0;
      if (t <= end) return current * (1 - std::exp(-(t - start) / tau_on));
      return at_end * std::exp(-(t - end) / tau_off);
    };
    const auto integral = [&](double from, double to) {
      const int count = 200000;
      const double h = (to - from) / count;
      std::complex<double> sum;
      for (int k = 0; k <= count; ++k) {
        const double t = from + k * h, weight = (k == 0 || k == count) ? 0.5 : 1.0;
        sum += weight * shape(t) * std::exp(std::complex<double>(0, -omega * t));
      }
      return 2.0 * sum * h / period;
    };
    const std::complex<double> whole = integral(start, end + 40 * tau_off), inside = integral(start, end);
    const std::complex<double> full = pulse_phasor(current, start, end, tau_on, tau_off, period, false);
    const std::complex<double> truncated = pulse_phasor(current, start, end, tau_on, tau_off, period, true);
    const double scale = std::abs(whole);
    near(full.real(), whole.real(), 1e-6 * scale, "whole pulse, real part (A)");
    near(full.imag(), whole.imag(), 1e-6 * scale, "whole pulse, imaginary part (A)");
    near(truncated.real(), inside.real(), 1e-6 * scale, "pulse inside its window, real part (A)");
    near(truncated.imag(), inside.imag(), 1e-6 * scale, "pulse inside its window, imaginary part (A)");
    check(std::abs(full - truncated) > 0.05 * scale, "the fall carries a share the truncation drops");
  };
  all["spur_alone_typical"] = [] {
    // each cause alone on the ideal pump, from a parameter file: leakage and mismatch in closed form
    const Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 16);
    const SpurPrediction spur = predict_spur(p, point);
    const std::vector<std::string> causes = {"leakage", "mismatch", "switching", "edges", "outside",
                                             "ratio_and_switching"};
    check(spur.alone_dbc.size() == causes.size(), "six causes");
    std::map<std::string, double> alone;
    for (size_t k = 0; k < causes.size(); ++k) {
      check(spur.alone_dbc[k].first == causes[k], "cause " + causes[k] + " in order");
      alone[causes[k]] = spur.alone_dbc[k].second;
      std::printf("alone %s = %.3f dBc\n", causes[k].c_str(), alone[causes[k]]);
    }
    near(alone["outside"], spur_floor_dbc, 0, "no outside charge in a parameter file gives the floor (dBc)");

    const double period = 1 / p.f_ref, omega = 2 * M_PI / period;
    const double z = std::abs(LinearLoop(p, point).transimpedance(p.f_ref));
    const auto spur_of = [&](double current) { return 20 * std::log10(point.kv * z * current / (2 * p.f_ref)); };

    // leakage: the sources cancel leak T in a pulse of leak T / Iup, so the harmonic is 2 leak sinc
    const double width = p.leak * period / point.iup;
    near(alone["leakage"], spur_of(2 * p.leak * std::sin(omega * width / 2) / (omega * width / 2)), 1e-6,
         "leakage alone (dBc)");

    // mismatch: Iup over the locked lead and Iup - Idn over t_pfd, both windows ending together
    const std::complex<double> j(0, 1);
    const auto rectangle = [&](double from, double to) {
      return 2.0 / period * (std::exp(-j * omega * from) - std::exp(-j * omega * to)) / (j * omega);
    };
    check(point.idn > point.iup, "the typical set's DN current is the larger");
    const double lead = p.t_pfd * (point.idn / point.iup - 1), delay = p.dn_delay;
    const std::complex<double> mismatch = point.iup * rectangle(delay, delay + lead) +
                                          (point.iup - point.idn) * rectangle(delay + lead, delay + lead + p.t_pfd);
    near(alone["mismatch"], spur_of(std::abs(mismatch)), 1e-6, "mismatch alone (dBc)");
  };
  all["worst_of"] = [] {
    near(largest({3.2, 4.7}), 4.7, 0, "largest, ascending");
    near(largest({4.7, 3.2}), 4.7, 0, "largest, descending");
    near(smallest({58.0, 61.0}), 58.0, 0, "smallest, ascending");
    near(smallest({61.0, 58.0}), 58.0, 0, "smallest, descending");
    near(peak_to_peak({9, 1, 2, 5, 3}, 3), 3, 0, "peak to peak of the last three");
    throws([] { largest({}); }, "no values");
    throws([] { peak_to_peak({1, 2}, 3); }, "too few values");
  };

  // linear loop and trim

  all["pump_gain"] = [] {
    // UP window in lock solves 300 uA (w - 120 ps (1 - exp(-w/200 ps))) = 43.107 fC, so w is about
    // 224.6 ps and the slope is 1 - 0.6 exp(-w/200 ps)
    const Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 24);
    near(point.vtune, 0.6, 1e-6, "lock point of band 4 (V)");
    near(own_pump_gain(p, point), 0.8049, 0.002, "the windows' own incremental gain");
  };
  all["pump_gain_time_domain"] = [] {
    // The gain-setting term carries pump_gain into the time-domain pump and leaves the lock where the
    // windows put it: 30 % and twice the own gain of 0.805 are both carried within 1 %.
    Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 24);
    p.pump_gain = own_pump_gain(p, point);
    const PumpGain own = model_pump_gain(p, point);
    near(own.gain, 0.8049, 0.008, "time-domain gain with pump_gain at the own gain");
    for (double gain : {0.3, 1.6}) {
      p.pump_gain = gain;
      const PumpGain carried = model_pump_gain(p, point);
      std::printf("pump_gain %.2f: time domain %.4f, lock %.2f ps (own %.2f ps)\n", gain, carried.gain,
                  carried.lock_offset * 1e12, own.lock_offset * 1e12);
      near(carried.gain, gain, 0.01 * gain, "time-domain gain against pump_gain");
      near(carried.lock_offset, own.lock_offset, 0.05e-12, "lock offset kept (s)");
    }
    // with a charge table at the code, the table's slope is the gain
    p.charge_code = 24;
    p.charge_offset = {-300e-12, 300e-12};
    p.charge_net = {-330e-12 * 0.5, 270e-12 * 0.5};
    const PumpGain table = model_pump_gain(p, point);
    near(table.gain, 0.5, 0.01, "time-domain gain of a table of slope 0.5");
    near(table.lock_offset, 30e-12, 0.5e-12, "lock of the table (s)");
  };
  all["trim_g0"] = [] {
    const Parameters p = typical();
    const TrimConstant trim = trim_constant(p, 4e6);
    std::printf("g0 = %.1f (5.6 GHz %.1f, 5.8 GHz %.1f)\n", trim.g0, trim.g0_5g6, trim.g0_5g8);
    for (int modulus : {28, 29}) {
      const int band = search_band(p, modulus);
      const double delta = trim_delta(p, modulus, band);
      const int code = static_cast<int>(std::lround(trim.g0 / delta));
      const double bandwidth = LinearLoop(p, lock_point(p, modulus, band, code)).unity_gain_frequency();
      std::printf("N %d band %d delta %.1f code %d bandwidth %.3f MHz\n", modulus, band, delta, code, bandwidth / 1e6);
      check(bandwidth > 3.6e6 && bandwidth < 4.4e6, "trimmed bandwidth within 10 % of 4 MHz");
    }
  };
  all["phase_margin_typical"] = [] {
    const Parameters p = typical();
    const LinearLoop loop(p, lock_point(p, 29, 4, 16));
    std::printf("unity gain %.3f MHz, phase margin %.2f deg, delay %.1f ps\n", loop.unity_gain_frequency() / 1e6,
                loop.phase_margin_deg(), loop.loop_delay() * 1e12);
    check(loop.phase_margin_deg() > 50 && loop.phase_margin_deg() < 70, "phase margin near the 60 degree design");
  };

  // time-domain loop

  all["lock_standin"] = [] {
    const Parameters p = typical();
    Loop loop(p, std::make_unique<StandIn>(4, 16, true));
    loop.run_until(0.1e-6);
    loop.set_reset(false);
    loop.run_until(12e-6);
    check(loop.locked(), "stand-in declares lock");
    const auto offsets = offsets_of(loop);
    const double wander = peak_to_peak(offsets, 100);
    std::printf("lock wander %.3f ps, final offset %.2f ps\n", wander * 1e12, offsets.back() * 1e12);
    check(wander < 0.1e-12, "offset steady over the last 100 cycles");
    const double lead = predict_spur(p, lock_point(p, 29, 4, 16)).locked_lead;
    near(offsets.back(), lead, 0.5e-12, "locked offset against charge balance (s)");
    const double before = loop.feedback_periods();
    loop.run_for(1000 / p.f_ref);
    near(loop.feedback_periods() - before, 1000, 1e-4, "feedback periods in 1000 reference periods");
  };
  all["step_halved_icp"] = [] {
    // halving Icp must move the response by more than 20 % of the step
    const Parameters p = typical();
    const auto nominal = step_response(p, 16, 1.0);
    const auto halved = step_response(p, 16, 0.5);
    check(nominal.size() > 150 && halved.size() > 150, "both runs cover 150 cycles");
    double locked = 0;
    for (size_t i = nominal.size() - 10; i < nominal.size(); ++i) locked += nominal[i] / 10;
    const double step = std::fabs(nominal[0] - locked);
    double largest_difference = 0;
    for (size_t i = 0; i < std::min(nominal.size(), halved.size()); ++i)
      largest_difference = std::max(largest_difference, std::fabs(nominal[i] - halved[i]));
    std::printf("step %.1f ps, largest difference %.1f ps (%.1f %%)\n", step * 1e12, largest_difference * 1e12,
                100 * largest_difference / step);
    check(step > 100e-12, "the step exceeds 100 ps");
    check(largest_difference > 0.2 * step, "halved Icp moves the response by more than 20 % of the step");
  };
  all["step_charge_table"] = [] {
    // a charge table whose net charge is Iup times (offset - 30 ps) locks the step at 30 ps
    Parameters p = typical();
    const auto own = step_response(p, 16, 1.0);
    p.charge_code = 16;
    p.charge_offset = {-300e-12, 300e-12};
    p.charge_net = {-330e-12, 270e-12};
    const auto fitted = step_response(p, 16, 1.0);
    double own_locked = 0, locked = 0;
    for (size_t i = own.size() - 10; i < own.size(); ++i) own_locked += own[i] / 10;
    for (size_t i = fitted.size() - 10; i < fitted.size(); ++i) locked += fitted[i] / 10;
    std::printf("locked at %.2f ps with the table, %.2f ps without\n", locked * 1e12, own_locked * 1e12);
    near(locked, 30e-12, 1e-12, "locked offset against the table's zero (s)");
    check(std::fabs(own_locked - 30e-12) > 5e-12, "the model's own windows lock elsewhere");
    p.charge_code = 17;
    const auto other_code = step_response(p, 16, 1.0);
    near(other_code.back(), own.back(), 1e-15, "a table at another code leaves the windows alone (s)");
  };
  all["step_balance_shift"] = [] {
    // A balance 30 ps late at 0.85 V and 30 ps early at 0.35 V moves the lock by as much, with or
    // without a table. The pump node stays inside the pump's window, where the windows' charge
    // follows the closed form that the correction assumes.
    for (bool table : {false, true}) {
      Parameters p = typical();
      if (table) {
        p.charge_code = 16;
        p.charge_offset = {-300e-12, 300e-12};
        p.charge_net = {-330e-12, 270e-12};
      }
      Parameters shifted = p;
      shifted.balance_vtune = {0.35, 0.6, 0.85};
      shifted.balance_shift = {-30e-12, 0, 30e-12};
      const std::string label = table ? " with the table" : " with the gain term";
      for (double vtune : {0.35, 0.6, 0.85}) {
        const Held plain = held_lock(p, 16, vtune), moved = held_lock(shifted, 16, vtune);
        const std::string at = " at " + std::to_string(vtune).substr(0, 4) + " V" + label;
        near(moved.vtune, vtune, 0.01, "locked tuning line" + at + " (V)");
        near(moved.offset - plain.offset, shifted.balance_offset(moved.vtune), 1e-12, "lock moved" + at + " (s)");
        near(moved.offset - plain.offset, 1.2e-10 * (vtune - 0.6), 2e-12, "lock moved by the shift" + at + " (s)");
      }
    }
  };
  all["step_charge_enable"] = [] {
    // extra UP charge in the first pulse speeds the oscillator, so the next feedback edges come earlier
    Parameters p = typical();
    const auto plain = step_response(p, 16, 1.0);
    p.charge_enable = {200e-12};
    const auto kicked = step_response(p, 16, 1.0);
    std::printf("cycle 4: %.2f ps plain, %.2f ps kicked\n", plain[4] * 1e12, kicked[4] * 1e12);
    check(std::fabs(plain[0] - kicked[0]) < 1e-15, "the first cycle is the same");
    check(plain[4] - kicked[4] > 2e-12, "the kicked run's feedback edge comes earlier");
  };
  all["trim_count"] = [] {
    // the loop-gain trim done by hand: C2 node held at vdd/3, UP test current off then on
    const Parameters p = typical();
    ControllerOutputs pins;
    pins.band = 4;
    pins.icp_code = 3;
    pins.lf_preset = true;
    pins.vpreset_sel = 3;
    auto count = [&](bool test_current) {
      ControllerOutputs gated = pins;
      gated.up_test = test_current;
      Loop loop(p, make_fixed_controller(gated));
      loop.run_until(1e-6);
      const double start = loop.feedback_periods();
      loop.run_for(3.84e-6);
      return 7 * (loop.feedback_periods() - start);
    };
    const double delta = count(true) - count(false);
    near(delta, trim_delta(p, 29, 4), 0.5, "trim count difference against the analysis");
  };
  all["fcount_exact"] = [] {
    // oscillator held on channel: 1792 prescaler cycles in 1.28 us, 512 fb_cnt edges
    class Gate : public Controller {
     public:
      ControllerOutputs evaluate(const ControllerInputs& in) override {
        if (in.clk && !clk) {
          ++cycles;
          pins.fc_clear = cycles < 10;
          pins.fc_gate = cycles >= 20 && cycles < 20 + 128;
          if (pins.fc_gate) edges_seen = true;
          if (cycles == 20 + 128 + 6) result = in.fc_q;
        }
        if (pins.fc_gate && in.fb_cnt != fb) ++fb_edges;
        fb = in.fb_cnt;
        clk = in.clk;
        return pins;
      }
      ControllerOutputs pins;
      bool clk = false, fb = false, edges_seen = false;
      long cycles = 0, fb_edges = 0;
      int result = -1;
    };
    const Parameters p = typical();
    auto gate = std::make_unique<Gate>();
    Gate* probe = gate.get();
    Loop loop(p, std::move(gate));
    loop.hold_oscillator(0.0);
    loop.run_until(2e-6);
    std::printf("fcount %d, fb_cnt edges %ld\n", probe->result, probe->fb_edges);
    check(std::abs(probe->result - 1792) <= 1, "fcount reads 1792 +- 1");
    check(std::abs(probe->fb_edges - 512) <= 1, "fb_cnt gives 512 +- 1 edges");
  };
  all["phmon_flags"] = [] {
    // a late reference gives a negative width difference: lock_early; an early one lock_late
    const Parameters p = typical();
    for (double kick : {-150e-12, 150e-12}) {
      class Flags : public Controller {
       public:
        ControllerOutputs evaluate(const ControllerInputs& in) override {
          early = early || in.lock_early;
          late = late || in.lock_late;
          return pins;
        }
        ControllerOutputs pins;
        bool early = false, late = false;
      };
      auto flags = std::make_unique<Flags>();
      flags->pins.band = 4;
      flags->pins.icp_code = 16;
      flags->pins.cp_en = true;
      flags->pins.lf_preset = false;
      Flags* probe = flags.get();
      Start start;
      start.vtune = lock_point(p, 29, 4, 16).vtune;
      start.first_feedback = 2e-9;
      start.reference_late = -predict_spur(p, lock_point(p, 29, 4, 16)).locked_lead + kick;
      Loop loop(p, std::move(flags), start);
      loop.run_until(2e-9 + 1.5 / p.f_ref);
      std::printf("reference late by %.0f ps beyond lock: early %d, late %d\n", kick * 1e12, probe->early, probe->late);
      check(kick > 0 ? (probe->early && !probe->late) : (probe->late && !probe->early), "flag on the right side");
    }
  };
  all["spur_time_domain"] = [] {
    // ripple of the locked time-domain loop against the Fourier-series prediction
    const Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 16);
    const SpurPrediction predicted = predict_spur(p, point);
    ControllerOutputs pins;
    pins.band = 4;
    pins.icp_code = 16;
    pins.cp_en = true;
    pins.lf_preset = false;
    Start start;
    start.vtune = point.vtune;
    start.first_feedback = 2e-9;
    start.reference_late = -predicted.locked_lead;
    Loop loop(p, make_fixed_controller(pins), start);
    loop.run_until(6e-6);
    const double step = 1 / p.f_ref / 100;
    auto samples = loop.run_sampled(loop.time() + 50 / p.f_ref - step / 2, step);
    const double ripple = tone_amplitude(samples, 1 / step, p.f_ref);
    std::printf("ripple %.4g uV time domain, %.4g uV predicted; spur %.2f dBc predicted\n", ripple * 1e6,
                predicted.ripple_v * 1e6, predicted.dbc);
    for (const auto& [cause, dbc] : predicted.alone_dbc) std::printf("%s alone = %.2f dBc\n", cause.c_str(), dbc);
    near(20 * std::log10(ripple / predicted.ripple_v), 0.0, 1.0, "time domain against prediction (dB)");
  };
  all["closed_loop_against_linear"] = [] {
    // reference edges phase-modulated at 4 MHz: the feedback edges must follow
    // by the linear loop's L/(1+L); pump_gain is set apart from the windows' own
    // 0.8, so the time-domain pump must carry it
    Parameters p = typical();
    const LoopPoint point = lock_point(p, 29, 4, 26);
    p.pump_gain = 0.6;
    const LinearLoop linear(p, point);
    const double f_mod = p.f_ref / 50;
    const std::complex<double> open = linear.open_loop(f_mod);
    const std::complex<double> expected = open / (1.0 + open);

    ControllerOutputs pins;
    pins.band = 4;
    pins.icp_code = 26;
    pins.cp_en = true;
    pins.lf_preset = false;
    Start start;
    start.vtune = point.vtune;
    start.first_feedback = 2e-9;
    start.reference_late = -predict_spur(p, point).locked_lead;
    Loop loop(p, make_fixed_controller(pins), start);
    const double first = start.first_feedback + start.reference_late, period = 1 / p.f_ref;
    const double depth = 2e-12;
    double previous = 0;
    for (int k = 0; k < 1000; ++k) {
      const double modulation = depth * std::sin(2 * M_PI * k / 50.0);
      loop.kick_reference(modulation - previous);
      previous = modulation;
      loop.run_until(first + (k + 0.5) * period);
    }

    // last 500 cycles, ten whole modulation periods
    std::complex<double> reference_tone, feedback_tone;
    const auto& cycles = loop.cycles();
    check(cycles.size() >= 1000, "a cycle for every reference edge");
    for (size_t k = 500; k < 1000; ++k) {
      const std::complex<double> turn = std::polar(1.0, -2 * M_PI * k / 50.0);
      reference_tone += (cycles[k].reference - (first + k * period)) * turn;
      feedback_tone += (cycles[k].feedback - (first + k * period)) * turn;
    }
    const std::complex<double> measured = feedback_tone / reference_tone;
    near(std::abs(measured), std::abs(expected), 0.03 * std::abs(expected), "|H| at 4 MHz");
    near(std::arg(measured) * 180 / M_PI, std::arg(expected) * 180 / M_PI, 3.0, "angle of H at 4 MHz (deg)");
  };
  all["apb_helpers"] = [] {
    const Parameters p = typical();
    Loop loop(p, std::make_unique<StandIn>(4, 16, true));
    loop.set_reset(false);
    const double before = loop.time();
    loop.apb_write(0x10, 0xbeef);
    check(!loop.apb_error(), "write without error");
    near(loop.apb_read(0x10), 0xbeef, 0, "read back");
    loop.apb_read(0x22);
    check(loop.apb_error(), "pslverr on an unknown address");
    check(loop.time() - before > 8 / p.f_ref, "transfers take clk cycles");
  };
  all["freqmon_scale"] = [] {
    // 2^18 edges is on target, and each count is 10^6 / 2^18 ppm
    near(freqmon_ppm_of(262144), 0, 1e-12, "ppm of 2^18");
    near(freqmon_ppm_of(262145), 3.814697265625, 1e-9, "ppm of one count over");
    near(freqmon_ppm_of(262144 - 262), -999.4506836, 1e-6, "ppm of 262 counts under");
  };
  all["phase_edges_known"] = [] {
    // early below 41.3 ps and late above 77.9 ps, read at the difference asked for
    const auto read = [](double difference) {
      PhaseReading reading;
      reading.difference = difference;
      reading.early = difference < 41.3e-12 ? 16 : 0;
      reading.late = difference > 77.9e-12 ? 16 : 0;
      return reading;
    };
    const PhaseEdges edges = find_phase_edges(read, 10e-12, 110e-12, 2e-12, 0.05e-12);
    near(edges.early_edge * 1e12, 41.3, 0.05, "early edge (ps)");
    near(edges.late_edge * 1e12, 77.9, 0.05, "late edge (ps)");
    check(edges.sweep.size() == 51, "one reading a step over the sweep");
  };
  all["phase_edges_bad_input"] = [] {
    const auto flags = [](double early_below, double late_above, bool swapped, bool both) {
      return [=](double difference) {
        PhaseReading reading;
        reading.difference = difference;
        const bool early = difference < early_below || (both && difference > late_above);
        const bool late = difference > late_above;
        reading.early = (swapped ? late : early) ? 4 : 0;
        reading.late = (swapped ? early : late) ? 4 : 0;
        return reading;
      };
    };
    throws([&] { find_phase_edges(flags(40e-12, 80e-12, true, false), 10e-12, 110e-12, 2e-12, 0.1e-12); },
           "early and late swapped");
    throws([&] { find_phase_edges(flags(40e-12, 80e-12, false, true), 10e-12, 110e-12, 2e-12, 0.1e-12); },
           "both flags above the window");
    throws([&] { find_phase_edges(flags(5e-12, 80e-12, false, false), 10e-12, 110e-12, 2e-12, 0.1e-12); },
           "no early reading in the sweep");
    throws([&] { find_phase_edges(flags(40e-12, 80e-12, false, false), 110e-12, 10e-12, 2e-12, 0.1e-12); },
           "an empty sweep");
    const auto twice = [](double difference) {
      PhaseReading reading;
      reading.difference = difference;
      reading.early = (difference < 40e-12 || (difference > 60e-12 && difference < 64e-12)) ? 1 : 0;
      reading.late = difference > 80e-12 ? 1 : 0;
      return reading;
    };
    throws([&] { find_phase_edges(twice, 10e-12, 110e-12, 2e-12, 0.1e-12); }, "early flag changing twice");
  };
  return all;
}

}  // namespace

int main(int argc, char** argv) {
  auto all = cases();
  if (argc >= 3) cases_folder = argv[2];
  if (argc < 2 || std::string(argv[1]) == "--list") {
    for (const auto& [name, function] : all) std::printf("%s\n", name.c_str());
    return argc < 2 ? 2 : 0;
  }
  const auto it = all.find(argv[1]);
  if (it == all.end()) {
    std::fprintf(stderr, "no case %s\n", argv[1]);
    return 2;
  }
  try {
    it->second();
  } catch (const std::exception& error) {
    std::printf("miss: %s\n", error.what());
    return 1;
  }
  std::printf("pass\n");
  return 0;
}
