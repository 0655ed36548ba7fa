// hushspur_model: the loop from reset on both channels, one phase-step run, or the spur of a measured pump
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "monitors.hpp"
#include "params.hpp"

using namespace hushspur;

namespace {

constexpr std::uint8_t channel_register = 0x04;
constexpr std::uint8_t g0_register = 0x20;
constexpr double reset_release = 0.1e-6;
constexpr double sample_step = 10e-9;
constexpr int hold_cycles = 100;
constexpr double target_bandwidth = 4e6;

// monitors
constexpr int lock_monitor_samples = 1024;
constexpr double freqmon_offsets_ppm[] = {-1000, -100, -20, 20, 100, 1000};
constexpr int phase_sweep_samples = 16;
constexpr double phase_sweep_margin = 30e-12;
constexpr double phase_sweep_step = 2e-12;
constexpr double phase_edge_resolution = 0.05e-12;

const char* usage =
    "usage: hushspur_model PARAMS [--out DIR] [--run-us US] [--g0 N] [--gain-band B --gain-code C]\n"
    "       hushspur_model PARAMS --step --band B --code C --vtune V --late S\n"
    "                      [--modulus 28|29] [--first-feedback S] [--pump-on S] [--cycles K] --out FILE\n"
    "       hushspur_model --spur FILE\n";

struct Options {
  std::string params;
  std::map<std::string, std::string> values;
  bool step = false;

  bool has(const std::string& name) const { return values.count(name) > 0; }

  double number(const std::string& name, double fallback) const {
    const auto it = values.find(name);
    if (it == values.end()) return fallback;
    size_t used = 0;
    double value = 0;
    try {
      value = std::stod(it->second, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used != it->second.size() || !std::isfinite(value))
      throw std::invalid_argument("--" + name + " takes a number, not '" + it->second + "'");
    return value;
  }

  double required(const std::string& name) const {
    if (!has(name)) throw std::invalid_argument("--" + name + " is required");
    return number(name, 0);
  }
};

Options parse(int argc, char** argv) {
  Options options;
  const std::vector<std::string> known = {"spur", "out", "run-us", "g0", "band", "code", "vtune", "late",
                                          "modulus", "first-feedback", "pump-on", "cycles", "gain-band",
                                          "gain-code"};
  for (int i = 1; i < argc; ++i) {
    const std::string word = argv[i];
    if (word == "--step") {
      options.step = true;
    } else if (word.rfind("--", 0) == 0) {
      const std::string name = word.substr(2);
      bool found = false;
      for (const auto& k : known) found = found || k == name;
      if (!found || i + 1 >= argc) throw std::invalid_argument("unknown option or missing value: " + word);
      options.values[name] = argv[++i];
    } else if (options.params.empty()) {
      options.params = word;
    } else {
      throw std::invalid_argument("unexpected argument: " + word);
    }
  }
  if (options.has("spur")) {
    if (!options.params.empty() || options.step || options.values.size() > 1)
      throw std::invalid_argument("--spur takes its file and nothing else");
  } else if (options.params.empty()) {
    throw std::invalid_argument("no parameter file given");
  }
  return options;
}

void print(const std::string& name, double value) {
  if (!std::isfinite(value)) throw std::runtime_error(name + " is not a finite number");
  std::printf("%s = %.6g\n", name.c_str(), value);
}

FILE* open_output(const std::string& path) {
  FILE* file = std::fopen(path.c_str(), "w");
  if (!file) throw std::runtime_error("cannot write " + path);
  return file;
}

struct ChannelRun {
  std::string name;
  int modulus = 29;
  bool locked_once = false;
  double lock_time = 0;
  bool held_at_end = false;
  int band = 0, code = 0;
  double hold = 0;
  double ripple = 0;
  std::uint16_t g0 = 0;
  int monitor_early = 0, monitor_late = 0;
  double monitor_difference = 0;
};

ChannelRun run_from_reset(const Parameters& p, int modulus, double run_length, const Options& options,
                          const std::string& waveform) {
  ChannelRun run;
  run.modulus = modulus;
  run.name = modulus == 28 ? "5g6" : "5g8";

  Loop loop(p, make_verilated_controller());
  loop.run_until(reset_release);
  loop.set_reset(false);
  if (options.has("g0")) loop.apb_write(g0_register, static_cast<std::uint16_t>(options.number("g0", 0)));
  if (modulus == 28) loop.apb_write(channel_register, 0);
  run.g0 = loop.apb_read(g0_register);

  FILE* csv = waveform.empty() ? nullptr : open_output(waveform);
  if (csv) std::fprintf(csv, "time_s,band,icp_code,vtune_v,locked\n");
  const double end = reset_release + run_length;
  while (loop.time() < end - 0.5 * sample_step) {
    loop.run_for(sample_step);
    if (loop.locked() && !run.locked_once) {
      run.locked_once = true;
      run.lock_time = loop.time() - reset_release;
    }
    if (csv)
      std::fprintf(csv, "%.9e,%d,%d,%.6f,%d\n", loop.time() - reset_release, loop.band(), loop.icp_code(), loop.vtune(),
                   loop.locked() ? 1 : 0);
    if (loop.cycles().size() > 4 * hold_cycles && loop.time() < end - 2 * hold_cycles / p.f_ref) loop.clear_cycles();
  }
  if (csv) std::fclose(csv);
  if (!run.locked_once) run.lock_time = run_length;
  run.held_at_end = loop.locked();
  run.band = loop.band();
  run.code = loop.icp_code();

  std::vector<double> offsets;
  for (const Cycle& cycle : loop.cycles()) offsets.push_back(cycle.offset);
  run.hold = peak_to_peak(offsets, hold_cycles);

  // tuning-line ripple at f_ref over the last 50 reference cycles
  const double step = 1 / p.f_ref / 64;
  const auto samples = loop.run_sampled(loop.time() + 50 / p.f_ref - 0.5 * step, step);
  run.ripple = tone_amplitude(samples, 1 / step, p.f_ref);

  // phase monitor over one window in lock
  loop.clear_cycles();
  loop.apb_write(monitor_map::pmon_window, lock_monitor_samples);
  loop.apb_write(monitor_map::pmon_control, monitor_map::start);
  loop.run_clock_cycles(lock_monitor_samples + 4);
  run.monitor_early = loop.apb_read(monitor_map::pmon_early);
  run.monitor_late = loop.apb_read(monitor_map::pmon_late);
  double sum = 0;
  for (const Cycle& cycle : loop.cycles()) sum += cycle.up_width - cycle.dn_width;
  if (loop.cycles().empty()) throw std::runtime_error("no PFD cycle during the phase monitor window in lock");
  run.monitor_difference = sum / loop.cycles().size();
  return run;
}

// The frequency monitor with the oscillator held off each channel
void frequency_monitor(const Parameters& p) {
  double worst = 0, worst_count = 0, worst_held = 0;
  for (int modulus : {28, 29}) {
    for (double ppm : freqmon_offsets_ppm) {
      auto loop = held_loop(p, modulus, ppm);
      loop->start_edge_history();
      loop->run_clock_cycles(4);
      const FrequencyReading reading = frequency_window(*loop, false);
      if (!(reading.status & monitor_map::valid)) throw std::runtime_error("the frequency monitor gave no result");
      const std::string name = std::string("freqmon_") + (modulus == 28 ? "5g6" : "5g8") + "_" +
                               (ppm < 0 ? "minus" : "plus") + std::to_string(static_cast<int>(std::fabs(ppm)));
      print(name + "_ppm", reading.ppm);
      worst = std::max(worst, reading.error_ppm);
      worst_count = std::max(worst_count, std::fabs(double(reading.count - reading.true_count)));
      worst_held = std::max(worst_held, std::fabs(freqmon_ppm_of(reading.true_count) - ppm));
    }
  }
  print("freqmon_error_ppm", worst);
  print("freqmon_count_error_max", worst_count);
  print("freqmon_true_against_held_max_ppm", worst_held);
}

// The phase monitor's flag changes, with the model's width difference swept
// by moving the reference against a held oscillator
void phase_monitor(const Parameters& p) {
  auto loop = held_loop(p, 29, 0);
  const auto read = [&](double difference) { return phase_window(*loop, difference, phase_sweep_samples); };
  const PhaseEdges edges = find_phase_edges(read, p.phmon_mon[0] - phase_sweep_margin,
                                            p.phmon_mon[1] + phase_sweep_margin, phase_sweep_step,
                                            phase_edge_resolution);
  print("phasemon_early_edge_offset_ps", edges.early_edge * 1e12);
  print("phasemon_late_edge_offset_ps", edges.late_edge * 1e12);
  print("phasemon_sweep_points", static_cast<double>(edges.sweep.size()));
}

void print_spur(const SpurPrediction& spur) {
  print("spur_model_dbc", spur.dbc);
  print("spur_model_ripple_uv", spur.ripple_v * 1e6);
  print("spur_model_lead_ps", spur.locked_lead * 1e12);
  for (const auto& [cause, dbc] : spur.alone_dbc) print("spur_alone_" + cause + "_dbc", dbc);
}

int lock_mode(const Parameters& p, const Options& options) {
  const std::string out = options.has("out") ? options.values.at("out") : "";
  const double run_length = options.number("run-us", 50) * 1e-6;
  if (!(run_length > 2 * hold_cycles / p.f_ref)) throw std::invalid_argument("--run-us is too short");
  if (options.has("gain-band") != options.has("gain-code"))
    throw std::invalid_argument("--gain-band and --gain-code go together");
  if (options.has("gain-band")) {
    const double band = options.number("gain-band", 0), code = options.number("gain-code", 0);
    if (band != std::floor(band) || band < 0 || band >= band_count || code != std::floor(code) || code < 1 ||
        code >= code_count)
      throw std::invalid_argument("--gain-band or --gain-code is not a band or a pump code");
  }

  std::vector<ChannelRun> runs;
  for (int modulus : {28, 29}) {
    const std::string waveform = out.empty() ? "" : out + "/lock_" + (modulus == 28 ? "5g6" : "5g8") + ".csv";
    runs.push_back(run_from_reset(p, modulus, run_length, options, waveform));
  }

  std::vector<double> lock_times, bandwidths, margins;
  for (const ChannelRun& run : runs) {
    print("locked_" + run.name, run.locked_once && run.held_at_end ? 1 : 0);
    print("lock_time_" + run.name + "_us", run.lock_time * 1e6);
    print("band_" + run.name, run.band);
    print("code_" + run.name, run.code);
    print("hold_" + run.name + "_ps", run.hold * 1e12);
    const LinearLoop loop(p, lock_point(p, run.modulus, run.band, run.code));
    const double bandwidth = loop.unity_gain_frequency(), margin = loop.phase_margin_deg();
    print("bandwidth_" + run.name + "_mhz", bandwidth / 1e6);
    print("phase_margin_" + run.name + "_deg", margin);
    lock_times.push_back(run.lock_time);
    bandwidths.push_back(bandwidth);
    margins.push_back(margin);
  }
  print("lock_time_us", largest(lock_times) * 1e6);
  print("hold_5g6_ps", runs[0].hold * 1e12);
  print("bandwidth_min_mhz", smallest(bandwidths) / 1e6);
  print("bandwidth_max_mhz", largest(bandwidths) / 1e6);
  print("phase_margin_deg", smallest(margins));
  print("div_headroom_pct", (p.div_fmax / p.highest_frequency() - 1) * 100);

  // monitors
  for (const ChannelRun& run : runs) {
    print("phasemon_lock_" + run.name + "_early", run.monitor_early);
    print("phasemon_lock_" + run.name + "_late", run.monitor_late);
    print("phasemon_lock_" + run.name + "_difference_ps", run.monitor_difference * 1e12);
  }
  print("phasemon_lock_samples", lock_monitor_samples);
  phase_monitor(p);
  frequency_monitor(p);

  // trim constant for 4 MHz, against the register the runs used
  const TrimConstant trim = trim_constant(p, target_bandwidth);
  print("g0_model", std::round(trim.g0));
  print("g0_register", runs[1].g0);

  // the time-domain pump's gain at 5.8 GHz, at the run's band and code unless the bench names its own
  const ChannelRun& high = runs[1];
  const int gain_band = static_cast<int>(options.number("gain-band", high.band));
  const int gain_code = static_cast<int>(options.number("gain-code", high.code));
  const LoopPoint gain_point = lock_point(p, 29, gain_band, gain_code);
  const PumpGain gain = model_pump_gain(p, gain_point);
  print("pump_gain_model", gain.gain);
  print("pump_gain_model_lock_ps", gain.lock_offset * 1e12);
  print("pump_gain_model_band", gain_band);
  print("pump_gain_model_code", gain_code);
  print("pump_gain_linear", p.pump_gain);

  // reference spur at 5.8 GHz after trim
  const LoopPoint point = lock_point(p, 29, high.band, high.code);
  const SpurPrediction spur = predict_spur(p, point);
  print_spur(spur);
  print("spur_time_domain_dbc", ripple_spur_dbc(point.kv, high.ripple, p.f_ref));

  // phase noise and jitter at 5.8 GHz, an estimate
  if (p.has_noise) {
    const NoiseEstimate noise = estimate_noise(p, point, 1e4, 1e8);
    print("jitter_ps", noise.jitter_s * 1e12);
    for (size_t k = 0; k < noise.sources.size(); ++k)
      print("jitter_share_" + noise.sources[k], std::pow(noise.source_jitter_s[k] / noise.jitter_s, 2));
    std::fprintf(stderr, "jitter_ps is an estimate from .noise and the impulse sensitivity: each noise source "
                         "shaped by its loop transfer function\n");
    if (!out.empty()) {
      FILE* csv = open_output(out + "/phase_noise.csv");
      std::fprintf(csv, "offset_hz");
      for (const auto& source : noise.sources) std::fprintf(csv, ",%s", source.c_str());
      std::fprintf(csv, ",total\n");
      for (size_t i = 0; i < noise.offset_hz.size(); ++i) {
        std::fprintf(csv, "%.6e", noise.offset_hz[i]);
        for (const auto& curve : noise.source_dbc) std::fprintf(csv, ",%.3f", curve[i]);
        std::fprintf(csv, ",%.3f\n", noise.total_dbc[i]);
      }
      std::fclose(csv);
    }
  }
  print("cpu_s", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
  return 0;
}

int step_mode(const Parameters& p, const Options& options) {
  if (!options.has("out")) throw std::invalid_argument("--out is required in step mode");
  const int modulus = static_cast<int>(options.number("modulus", 29));
  if (modulus != 28 && modulus != 29) throw std::invalid_argument("--modulus must be 28 or 29");
  const int band = static_cast<int>(options.required("band"));
  const int code = static_cast<int>(options.required("code"));
  if (band < 0 || band >= band_count || code < 0 || code >= code_count)
    throw std::invalid_argument("band or code out of range");
  const int cycles = static_cast<int>(options.number("cycles", 160));

  ControllerOutputs pins;
  pins.band = band;
  pins.icp_code = code;
  pins.cp_en = true;
  pins.lf_preset = false;
  pins.s = modulus == 29;
  Start start;
  start.vtune = options.required("vtune");
  start.first_feedback = options.number("first-feedback", p.div_delay + 2e-9);
  start.reference_late = options.required("late");
  start.pump_enable_at = options.number("pump-on", 0);

  Loop loop(p, make_fixed_controller(pins), start);
  loop.run_until(start.first_feedback + start.reference_late + (cycles + 0.5) / p.f_ref);

  FILE* csv = open_output(options.values.at("out"));
  std::fprintf(csv, "cycle,reference_s,offset_s,vtune_v\n");
  int index = 0;
  for (const Cycle& cycle : loop.cycles())
    std::fprintf(csv, "%d,%.12e,%.6e,%.6f\n", index++, cycle.reference, cycle.offset, cycle.vtune);
  std::fclose(csv);

  const auto& all = loop.cycles();
  if (all.size() < 2) throw std::runtime_error("the step run gave fewer than two cycles");
  print("step_cycles", static_cast<double>(all.size()));
  print("step_first_offset_ps", all.front().offset * 1e12);
  print("step_last_offset_ps", all.back().offset * 1e12);
  print("cpu_s", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const Options options = parse(argc, argv);
    if (options.has("spur")) {
      print_spur(predict_spur(read_spur_input(options.values.at("spur"))));
      return 0;
    }
    const Parameters p = Parameters::read(options.params);
    // refused before the long runs, so that an older file fails at once
    if (p.has_noise && !p.has_noise_budget)
      throw std::runtime_error(options.params + ": no varactor or divider noise keys; fit the file again");
    return options.step ? step_mode(p, options) : lock_mode(p, options);
  } catch (const std::invalid_argument& error) {
    std::fprintf(stderr, "hushspur_model: %s\n%s", error.what(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "hushspur_model: %s\n", error.what());
    return 1;
  }
}
