// Event-driven model of the hushspur loop around its controller
//
// Events are reference edges, feedback edges found from the integrated
// oscillator phase, the pump's switching instants and the clk edges. Between
// events the filter and both pump currents are one linear system, solved by
// its matrix exponential, so the tuning line is exact at every event.
#pragma once

#include <cstdint>
#include <memory>
#include <vector>

#include "params.hpp"

namespace hushspur {

struct ControllerInputs {
  bool clk = false;
  bool rst_n = false;
  bool psel = false, penable = false, pwrite = false;
  std::uint8_t paddr = 0;
  std::uint16_t pwdata = 0;
  std::uint16_t fc_q = 0;
  bool fb_cnt = false;
  bool lock_early = false, lock_late = false;
  bool mon_early = false, mon_late = false;
};

struct ControllerOutputs {
  std::uint16_t prdata = 0;
  bool pready = false, pslverr = false;
  int band = 4;
  int icp_code = 24;
  bool cp_en = false, up_test = false;
  bool lf_preset = true;
  int vpreset_sel = 0;
  bool s = true;
  bool fc_gate = false, fc_clear = false;
  bool locked = false, irq = false;
};

// The controller sees its inputs change and settles its outputs, as a
// Verilated model does on eval().
class Controller {
 public:
  virtual ~Controller() = default;
  virtual ControllerOutputs evaluate(const ControllerInputs& inputs) = 0;
};

// hushspur_ctrl from rtl/, Verilated
std::unique_ptr<Controller> make_verilated_controller();

// Pins held at fixed levels, for the open-loop and phase-step runs
std::unique_ptr<Controller> make_fixed_controller(const ControllerOutputs& pins);

// One PFD pulse pair: the reference and feedback edges that set the two flops
// before the same reset (times at the PFD inputs).
struct Cycle {
  double reference = 0;
  double feedback = 0;
  double offset = 0;    // feedback minus reference, so a leading reference is positive
  double up_width = 0;  // PFD output pulse widths
  double dn_width = 0;
  double vtune = 0;     // at the reset
};

struct Start {
  double vtune = -1;           // every filter node; below zero takes the vdd/2 preset level
  double first_feedback = -1;  // first feedback edge at the PFD; below zero starts the divider at phase 0 at time 0
  double reference_late = 0;   // first reference edge at the PFD after first_feedback (s), with first_feedback set
  double pump_enable_at = 0;   // cp_en takes effect from this time on
};

class Loop {
 public:
  Loop(const Parameters& parameters, std::unique_ptr<Controller> controller, const Start& start = Start());
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // time
  void run_until(double time);
  void run_for(double duration);
  void run_clock_cycles(int count);
  std::vector<double> run_sampled(double until, double step);  // the tuning line every step until then

  // reset and register bus; each transfer takes its clk cycles of loop time
  void set_reset(bool asserted);
  void apb_write(std::uint8_t address, std::uint16_t data);
  std::uint16_t apb_read(std::uint8_t address);
  bool apb_error() const;  // pslverr of the last transfer

  // probes
  double time() const;
  double vtune() const;
  double filter_node(int index) const;  // 0 the pump node (C1), 1 the C2 node, 2 the tuning line
  double oscillator_frequency() const;
  double feedback_periods() const;      // feedback periods since the start, with the fraction of the current one
  long feedback_edges() const;          // fb_cnt edges, rising and falling, since the start
  long clock_rises() const;             // rising clk edges since the start

  // fb_cnt edges before each rising clk edge from now on, kept for a true
  // count over a window of the logic's own clk edges
  void start_edge_history();
  long edges_before_rise(long rise) const;  // rise counts from the start, as clock_rises() does
  int band() const;
  int icp_code() const;
  bool locked() const;
  const ControllerOutputs& outputs() const;
  const std::vector<Cycle>& cycles() const;
  void clear_cycles();
  void set_cycle_log(bool enabled);

  // disturbances
  void set_reference_frequency(double hz);  // from the next reference edge on
  void kick_reference(double seconds);      // every later reference edge moves by this much
  void kick_oscillator_phase(double cycles);
  void set_frequency_offset(double ppm);    // tuning curves scaled by 1 + ppm/1e6
  void hold_oscillator(double ppm);         // oscillator at N f_ref (1 + ppm/1e6) whatever the tuning line
  void release_oscillator();
  void scale_pump(double icp, double ratio);  // both currents by icp, Idn again by ratio
  void swap_parameters(const Parameters& parameters);  // same state, new blocks (a temperature change)

 private:
  struct State;
  std::unique_ptr<State> state_;
};

}  // namespace hushspur
