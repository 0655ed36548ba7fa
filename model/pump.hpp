// First-order pump pulses and the in-phase window that carries the measured charge
#pragma once

#include <algorithm>
#include <cmath>

namespace hushspur {

// Charge of a pulse that rises towards current with tau_on over a window of
// the given width and then falls with tau_off.
inline double pulse_charge(double current, double width, double tau_on, double tau_off) {
  return current * (width - (tau_on - tau_off) * (1 - std::exp(-width / tau_on)));
}

// Change of that charge with the window width, as a share of the current
inline double pulse_slope(double width, double tau_on, double tau_off) {
  return 1 - (1 - tau_off / tau_on) * std::exp(-width / tau_on);
}

inline double window_for_charge(double charge, double current, double tau_on, double tau_off) {
  double width = charge / current;
  for (int i = 0; i < 200; ++i) {
    const double error = pulse_charge(current, width, tau_on, tau_off) - charge;
    const double next = std::max(width - error / (current * pulse_slope(width, tau_on, tau_off)), 0.5 * width);
    if (std::fabs(next - width) < 1e-19) return next;
    width = next;
  }
  return width;
}

}  // namespace hushspur
