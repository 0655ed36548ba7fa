// hushspur_ctrl from rtl/, Verilated, behind the model's controller interface
#include <memory>

#include "Vhushspur_ctrl.h"
#include "loop.hpp"
#include "verilated.h"

namespace hushspur {

namespace {

class VerilatedController : public Controller {
 public:
  VerilatedController() : context_(std::make_unique<VerilatedContext>()) {
    model_ = std::make_unique<Vhushspur_ctrl>(context_.get());
  }

  ~VerilatedController() override { model_->final(); }

  ControllerOutputs evaluate(const ControllerInputs& in) override {
    Vhushspur_ctrl& m = *model_;
    m.clk = in.clk;
    m.rst_n = in.rst_n;
    m.psel = in.psel;
    m.penable = in.penable;
    m.pwrite = in.pwrite;
    m.paddr = in.paddr;
    m.pwdata = in.pwdata;
    m.fc_q = in.fc_q & 0x3fff;
    m.fb_cnt = in.fb_cnt;
    m.lock_early = in.lock_early;
    m.lock_late = in.lock_late;
    m.mon_early = in.mon_early;
    m.mon_late = in.mon_late;
    m.eval();

    ControllerOutputs out;
    out.prdata = m.prdata;
    out.pready = m.pready;
    out.pslverr = m.pslverr;
    out.band = m.band;
    out.icp_code = m.icp_code;
    out.cp_en = m.cp_en;
    out.up_test = m.up_test;
    out.lf_preset = m.lf_preset;
    out.vpreset_sel = m.vpreset_sel;
    out.s = m.s;
    out.fc_gate = m.fc_gate;
    out.fc_clear = m.fc_clear;
    out.locked = m.locked;
    out.irq = m.irq;
    return out;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vhushspur_ctrl> model_;
};

}  // namespace

std::unique_ptr<Controller> make_verilated_controller() { return std::make_unique<VerilatedController>(); }

}  // namespace hushspur
