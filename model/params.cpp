#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace hushspur {

namespace {

struct Entry {
  std::vector<std::string> words;
  int line = 0;
};

class Reader {
 public:
  explicit Reader(const std::string& path) : path_(path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open the parameter file");
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
      ++number;
      const auto hash = line.find('#');
      if (hash != std::string::npos) line.erase(hash);
      std::istringstream stream(line);
      std::string name;
      if (!(stream >> name)) continue;
      Entry entry;
      entry.line = number;
      std::string word;
      while (stream >> word) entry.words.push_back(word);
      if (entry.words.empty()) fail(number, "'" + name + "' has no value");
      if (entries_.count(name)) fail(number, "'" + name + "' is given twice");
      entries_[name] = entry;
    }
    if (entries_.empty()) throw std::runtime_error(path + ": no parameters");
  }

  bool has(const std::string& name) const { return entries_.count(name) > 0; }

  std::string word(const std::string& name) {
    const Entry& entry = find(name);
    if (entry.words.size() != 1) fail(entry.line, "'" + name + "' takes one word");
    return entry.words[0];
  }

  std::vector<double> numbers(const std::string& name, size_t count = 0) {
    const Entry& entry = find(name);
    if (count && entry.words.size() != count)
      fail(entry.line, "'" + name + "' has " + std::to_string(entry.words.size()) + " values, " +
                           std::to_string(count) + " expected");
    std::vector<double> values;
    for (const std::string& word : entry.words) {
      size_t used = 0;
      double value = 0;
      try {
        value = std::stod(word, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != word.size() || !std::isfinite(value))
        fail(entry.line, "'" + name + "' holds '" + word + "', not a finite number");
      values.push_back(value);
    }
    return values;
  }

  double number(const std::string& name) { return numbers(name, 1)[0]; }

  double positive(const std::string& name) {
    const double value = number(name);
    if (!(value > 0)) fail(find(name).line, "'" + name + "' must be positive");
    return value;
  }

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw std::runtime_error(path_ + ":" + std::to_string(line) + ": " + what);
  }

  [[noreturn]] void fail(const std::string& what) const { throw std::runtime_error(path_ + ": " + what); }

  // every numeric entry must read, even one the model does not use
  void check_numbers() {
    for (const auto& [name, entry] : entries_)
      if (name != "corner") numbers(name);
  }

 private:
  const Entry& find(const std::string& name) const {
    const auto it = entries_.find(name);
    if (it == entries_.end()) throw std::runtime_error(path_ + ": '" + name + "' is missing");
    return it->second;
  }

  std::string path_;
  std::map<std::string, Entry> entries_;
};

void require_ascending(const Reader& reader, const std::vector<double>& values, const std::string& name) {
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) reader.fail("'" + name + "' must be strictly ascending");
}

// Monotone cubic (Fritsch-Carlson) through the table, so that the gain is
// continuous; outside the table the end slopes continue.
void pchip(const std::vector<double>& x, const std::vector<double>& y, double at, double& value, double& slope) {
  const size_t n = x.size();
  if (n == 1) {
    value = y[0];
    slope = 0;
    return;
  }
  auto secant = [&](size_t i) { return (y[i + 1] - y[i]) / (x[i + 1] - x[i]); };
  auto knot_slope = [&](size_t i) {
    if (i == 0) return secant(0);
    if (i == n - 1) return secant(n - 2);
    const double left = secant(i - 1), right = secant(i);
    if (left * right <= 0) return 0.0;
    const double w1 = 2 * (x[i + 1] - x[i]) + (x[i] - x[i - 1]);
    const double w2 = (x[i + 1] - x[i]) + 2 * (x[i] - x[i - 1]);
    return (w1 + w2) / (w1 / left + w2 / right);
  };

  if (at <= x[0]) {
    slope = knot_slope(0);
    value = y[0] + slope * (at - x[0]);
    return;
  }
  if (at >= x[n - 1]) {
    slope = knot_slope(n - 1);
    value = y[n - 1] + slope * (at - x[n - 1]);
    return;
  }
  const size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
  const double h = x[i + 1] - x[i];
  const double t = (at - x[i]) / h;
  const double d0 = knot_slope(i), d1 = knot_slope(i + 1);
  const double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
  const double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
  value = h00 * y[i] + h10 * h * d0 + h01 * y[i + 1] + h11 * h * d1;
  const double g00 = 6 * t * t - 6 * t, g10 = 3 * t * t - 4 * t + 1;
  const double g01 = -6 * t * t + 6 * t, g11 = 3 * t * t - 2 * t;
  slope = (g00 * y[i] + g01 * y[i + 1]) / h + g10 * d0 + g11 * d1;
}

double linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.size() == 1 || at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  const size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
  const double t = (at - x[i]) / (x[i + 1] - x[i]);
  return y[i] + t * (y[i + 1] - y[i]);
}

}  // namespace

Parameters Parameters::read(const std::string& path) {
  Reader reader(path);
  reader.check_numbers();
  Parameters p;

  p.corner = reader.word("corner");
  p.vdd = reader.positive("vdd");
  p.temp = reader.number("temp");
  p.f_ref = reader.positive("f_ref");

  // oscillator
  p.vco_vtune = reader.numbers("vco_vtune");
  if (p.vco_vtune.size() < 2) reader.fail("'vco_vtune' needs at least two points");
  require_ascending(reader, p.vco_vtune, "vco_vtune");
  for (int band = 0; band < band_count; ++band) {
    const std::string name = "vco_band" + std::to_string(band);
    p.vco_band[band] = reader.numbers(name, p.vco_vtune.size());
    for (double f : p.vco_band[band])
      if (!(f > 0)) reader.fail("'" + name + "' holds a frequency that is not positive");
  }
  p.cport_vtune = reader.numbers("cport_vtune");
  require_ascending(reader, p.cport_vtune, "cport_vtune");
  p.cport = reader.numbers("cport", p.cport_vtune.size());
  for (double c : p.cport)
    if (!(c >= 0)) reader.fail("'cport' holds a negative capacitance");

  // pump
  p.iup_code = reader.numbers("iup_code", code_count);
  p.idn_code = reader.numbers("idn_code", code_count);
  for (int code = 1; code < code_count; ++code)
    if (!(p.iup_code[code] > 0 && p.idn_code[code] > 0)) reader.fail("pump currents must be positive from code 1 on");
  p.pump_vout = reader.numbers("pump_vout", 3);
  require_ascending(reader, p.pump_vout, "pump_vout");
  p.iup_shape = reader.numbers("iup_shape", 3);
  p.idn_shape = reader.numbers("idn_shape", 3);
  for (double share : p.iup_shape)
    if (!(share > 0)) reader.fail("'iup_shape' must be positive");
  for (double share : p.idn_shape)
    if (!(share > 0)) reader.fail("'idn_shape' must be positive");
  p.t_pfd = reader.positive("t_pfd");
  p.t_inv = reader.positive("t_inv");
  p.pump_gain = reader.positive("pump_gain");
  p.up_delay = reader.positive("up_delay");
  p.dn_delay = reader.positive("dn_delay");
  p.tau_up_on = reader.positive("tau_up_on");
  p.tau_up_off = reader.positive("tau_up_off");
  p.tau_dn_on = reader.positive("tau_dn_on");
  p.tau_dn_off = reader.positive("tau_dn_off");
  p.q_up_pulse = reader.positive("q_up_pulse");
  p.q_dn_pulse = reader.positive("q_dn_pulse");
  p.leak = reader.number("leak");
  p.itest = reader.positive("itest");

  // optional charge table, the three keys together
  const int charge_found = reader.has("charge_code") + reader.has("charge_offset") + reader.has("charge_net");
  if (charge_found != 0 && charge_found != 3) reader.fail("charge_code, charge_offset and charge_net must come together");
  if (charge_found == 3) {
    const double code = reader.number("charge_code");
    if (!(code >= 1 && code < code_count && code == std::floor(code))) reader.fail("'charge_code' must be a pump code");
    p.charge_code = static_cast<int>(code);
    p.charge_offset = reader.numbers("charge_offset");
    if (p.charge_offset.size() < 2) reader.fail("'charge_offset' needs at least two points");
    require_ascending(reader, p.charge_offset, "charge_offset");
    p.charge_net = reader.numbers("charge_net", p.charge_offset.size());
  }
  if (reader.has("charge_enable")) p.charge_enable = reader.numbers("charge_enable");

  // Optional balance against the tuning line, the two keys together. The sets in model/params/ were
  // fitted before the keys existed, so without them the balance stays where the lock voltage puts it.
  const int balance_found = reader.has("balance_vtune") + reader.has("balance_shift");
  if (balance_found == 1) reader.fail("balance_vtune and balance_shift must come together");
  if (balance_found == 2) {
    p.balance_vtune = reader.numbers("balance_vtune");
    require_ascending(reader, p.balance_vtune, "balance_vtune");
    p.balance_shift = reader.numbers("balance_shift", p.balance_vtune.size());
  }

  // filter
  p.c1 = reader.positive("c1");
  p.r2 = reader.positive("r2");
  p.c2 = reader.positive("c2");
  p.r3 = reader.positive("r3");
  p.c3 = reader.positive("c3");
  p.vpreset = reader.numbers("vpreset", 3);
  for (double v : p.vpreset)
    if (!(v > 0 && v < p.vdd)) reader.fail("'vpreset' levels must lie between the rails");

  // divider, reference, phase monitor
  p.div_delay = reader.positive("div_delay");
  p.div_fmax = reader.positive("div_fmax");
  p.ref_delay = reader.positive("ref_delay");
  p.phmon_mon = reader.numbers("phmon_mon", 2);
  p.phmon_lock = reader.numbers("phmon_lock", 2);
  require_ascending(reader, p.phmon_mon, "phmon_mon");
  require_ascending(reader, p.phmon_lock, "phmon_lock");

  // noise keys come all together or not at all
  const char* noise_keys[] = {"noise_offset_hz", "noise_vco_dbc", "noise_cp", "noise_cp_corner", "noise_ref_dbc"};
  int noise_found = 0;
  for (const char* key : noise_keys) noise_found += reader.has(key);
  if (noise_found != 0 && noise_found != 5) reader.fail("the noise keys must come together, some are missing");
  if (noise_found == 5) {
    p.has_noise = true;
    p.noise_offset_hz = reader.numbers("noise_offset_hz");
    if (p.noise_offset_hz.size() < 2) reader.fail("'noise_offset_hz' needs at least two points");
    require_ascending(reader, p.noise_offset_hz, "noise_offset_hz");
    if (!(p.noise_offset_hz[0] > 0)) reader.fail("'noise_offset_hz' must be positive");
    p.noise_vco_dbc = reader.numbers("noise_vco_dbc", p.noise_offset_hz.size());
    p.noise_cp = reader.number("noise_cp");
    if (!(p.noise_cp >= 0)) reader.fail("'noise_cp' must not be negative");
    p.noise_cp_corner = reader.number("noise_cp_corner");
    if (!(p.noise_cp_corner >= 0)) reader.fail("'noise_cp_corner' must not be negative");
    p.noise_ref_dbc = reader.number("noise_ref_dbc");
  }
  const int budget_found = reader.has("noise_varactor_dbc") + reader.has("noise_div_dbc");
  if (budget_found != 0 && (budget_found != 2 || !p.has_noise))
    reader.fail("'noise_varactor_dbc' and 'noise_div_dbc' come together, with the other noise keys");
  if (budget_found == 2) {
    p.has_noise_budget = true;
    p.noise_varactor_dbc = reader.numbers("noise_varactor_dbc", p.noise_offset_hz.size());
    p.noise_div_dbc = reader.number("noise_div_dbc");
  }

  // the window must reach the lowest loop currents
  if (!(p.vco_vtune.front() <= p.vpreset[1] && p.vco_vtune.back() >= p.vpreset[2]))
    reader.fail("'vco_vtune' must span the preset levels");
  return p;
}

double Parameters::oscillator_frequency(double vtune, int band) const {
  double value, slope;
  pchip(vco_vtune, vco_band[band], vtune, value, slope);
  return value;
}

double Parameters::oscillator_gain(double vtune, int band) const {
  double value, slope;
  pchip(vco_vtune, vco_band[band], vtune, value, slope);
  return slope;
}

double Parameters::port_capacitance(double vtune) const { return linear(cport_vtune, cport, vtune); }

double Parameters::charge_share(double offset) const { return linear(charge_offset, charge_net, offset); }

double Parameters::balance_offset(double vtune) const {
  return balance_vtune.empty() ? 0.0 : linear(balance_vtune, balance_shift, vtune);
}

namespace {

// Inside the window the share is interpolated between the three points. Past
// the outer points the source runs out of headroom, so we take its share down
// linearly to zero at the rail it pulls towards.
double pump_shape(const std::vector<double>& vout, const std::vector<double>& share, double v, double rail) {
  const bool towards_top = rail > vout.back();
  if (towards_top && v > vout.back())
    return share.back() * std::clamp((rail - v) / (rail - vout.back()), 0.0, 1.0);
  if (!towards_top && v < vout.front())
    return share.front() * std::clamp((v - rail) / (vout.front() - rail), 0.0, 1.0);
  return linear(vout, share, v);
}

}  // namespace

double Parameters::up_shape(double vout) const { return pump_shape(pump_vout, iup_shape, vout, vdd); }

double Parameters::dn_shape(double vout) const { return pump_shape(pump_vout, idn_shape, vout, 0.0); }

double Parameters::highest_frequency() const {
  double highest = 0;
  for (const auto& table : vco_band)
    for (double f : table) highest = std::max(highest, f);
  return highest;
}

}  // namespace hushspur
