// Controller of the hushspur synthesizer.
// It brings the loop up from reset (band search, loop-gain trim, lock), watches
// lock and recalibrates after a loss, runs the frequency and phase-error
// monitors, and holds the APB3 registers. Every analog control comes straight
// from a flop, and the feedback clock is counted in its own domain and handed
// to clk in Gray code.
module hushspur_ctrl #(
  parameter logic [15:0] G0_RESET = 16'd3530
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [2:0]  band,
  output logic [5:0]  icp_code,
  output logic        cp_en,
  output logic        up_test,
  output logic        lf_preset,
  output logic [1:0]  vpreset_sel,
  output logic        s,
  output logic        fc_gate,
  output logic        fc_clear,
  input  logic [13:0] fc_q,
  input  logic        fb_cnt,
  input  logic        lock_early,
  input  logic        lock_late,
  input  logic        mon_early,
  input  logic        mon_late,
  output logic        locked,
  output logic        irq
);

  logic clk_rst_n;

  hushspur_reset_sync reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (clk_rst_n)
  );

  // registers
  logic        start, no_restart, manual, manual_count;
  logic        band_override_en, code_override_en;
  logic [2:0]  band_override;
  logic [5:0]  code_override;
  logic        manual_cp_en, manual_up_test, manual_lf_preset;
  logic [1:0]  manual_vpreset_sel;
  logic [15:0] g0;
  logic [7:0]  lock_cycles;
  logic [4:0]  loss_cycles;

  logic        lock_event, loss_event, busy, failed;
  logic [3:0]  state_code;
  logic [2:0]  fail_code;
  logic [15:0] band_error, trim_delta;
  logic [7:0]  relocks;
  logic [13:0] meas_count;
  logic [11:0] fb_short_count;
  logic [18:0] fb_total;

  logic        fmon_start, fmon_continuous, fmon_busy, fmon_done, fmon_saturated;
  logic [18:0] fmon_count;
  logic [15:0] fmon_ppm;
  logic        pmon_start, pmon_continuous, pmon_busy, pmon_done;
  logic [15:0] pmon_window, pmon_early, pmon_late;

  hushspur_regs #(
    .G0_RESET (G0_RESET)
  ) regs (
    .clk                (clk),
    .rst_n              (clk_rst_n),
    .psel               (psel),
    .penable            (penable),
    .pwrite             (pwrite),
    .paddr              (paddr),
    .pwdata             (pwdata),
    .prdata             (prdata),
    .pready             (pready),
    .pslverr            (pslverr),
    .start              (start),
    .channel            (s),
    .no_restart         (no_restart),
    .manual             (manual),
    .manual_count       (manual_count),
    .band_override_en   (band_override_en),
    .band_override      (band_override),
    .code_override_en   (code_override_en),
    .code_override      (code_override),
    .manual_cp_en       (manual_cp_en),
    .manual_up_test     (manual_up_test),
    .manual_lf_preset   (manual_lf_preset),
    .manual_vpreset_sel (manual_vpreset_sel),
    .g0                 (g0),
    .lock_cycles        (lock_cycles),
    .loss_cycles        (loss_cycles),
    .fmon_start         (fmon_start),
    .fmon_continuous    (fmon_continuous),
    .pmon_start         (pmon_start),
    .pmon_continuous    (pmon_continuous),
    .pmon_window        (pmon_window),
    .locked             (locked),
    .lock_event         (lock_event),
    .loss_event         (loss_event),
    .state_code         (state_code),
    .busy               (busy),
    .failed             (failed),
    .fail_code          (fail_code),
    .band               (band),
    .icp_code           (icp_code),
    .last_count         (meas_count),
    .band_error         (band_error),
    .trim_delta         (trim_delta),
    .fb_short_count     (fb_short_count),
    .relocks            (relocks),
    .fmon_busy          (fmon_busy),
    .fmon_done          (fmon_done),
    .fmon_count         (fmon_count),
    .fmon_ppm           (fmon_ppm),
    .fmon_saturated     (fmon_saturated),
    .pmon_busy          (pmon_busy),
    .pmon_done          (pmon_done),
    .pmon_early         (pmon_early),
    .pmon_late          (pmon_late),
    .irq                (irq)
  );

  // fcount measurements
  logic meas_start, meas_long, meas_abort, meas_done;

  hushspur_measure measure (
    .clk       (clk),
    .rst_n     (clk_rst_n),
    .start     (meas_start),
    .long_gate (meas_long),
    .abort     (meas_abort),
    .fc_gate   (fc_gate),
    .fc_clear  (fc_clear),
    .fc_q      (fc_q),
    .done      (meas_done),
    .count     (meas_count)
  );

  // feedback edges, one count for lock detection and the frequency monitor
  hushspur_fb_count #(
    .WIDTH (19)
  ) fb_count (
    .clk       (clk),
    .rst_n     (rst_n),
    .clk_rst_n (clk_rst_n),
    .fb_cnt    (fb_cnt),
    .total     (fb_total)
  );

  // lock detection
  logic detect_enable, lock_ok, loss;

  hushspur_lock_detect lock_detect (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .lock_early  (lock_early),
    .lock_late   (lock_late),
    .fb_total    (fb_total[11:0]),
    .enable      (detect_enable),
    .locked      (locked),
    .lock_cycles (lock_cycles),
    .loss_cycles (loss_cycles),
    .lock_ok     (lock_ok),
    .loss        (loss),
    .short_count (fb_short_count)
  );

  // sequencer
  hushspur_sequencer sequencer (
    .clk                (clk),
    .rst_n              (clk_rst_n),
    .start              (start),
    .manual             (manual),
    .no_restart         (no_restart),
    .band_override_en   (band_override_en),
    .band_override      (band_override),
    .code_override_en   (code_override_en),
    .code_override      (code_override),
    .manual_cp_en       (manual_cp_en),
    .manual_up_test     (manual_up_test),
    .manual_lf_preset   (manual_lf_preset),
    .manual_vpreset_sel (manual_vpreset_sel),
    .manual_count       (manual_count),
    .g0                 (g0),
    .meas_start         (meas_start),
    .meas_long          (meas_long),
    .meas_abort         (meas_abort),
    .meas_done          (meas_done),
    .meas_count         (meas_count),
    .detect_enable      (detect_enable),
    .lock_ok            (lock_ok),
    .loss               (loss),
    .band               (band),
    .icp_code           (icp_code),
    .cp_en              (cp_en),
    .up_test            (up_test),
    .lf_preset          (lf_preset),
    .vpreset_sel        (vpreset_sel),
    .locked             (locked),
    .lock_event         (lock_event),
    .loss_event         (loss_event),
    .state_code         (state_code),
    .busy               (busy),
    .failed             (failed),
    .fail_code          (fail_code),
    .band_error         (band_error),
    .trim_delta         (trim_delta),
    .relocks            (relocks)
  );

  // monitors
  hushspur_freq_monitor freq_monitor (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .fb_total   (fb_total),
    .start      (fmon_start),
    .continuous (fmon_continuous),
    .busy       (fmon_busy),
    .done       (fmon_done),
    .count      (fmon_count),
    .ppm        (fmon_ppm),
    .saturated  (fmon_saturated)
  );

  hushspur_phase_monitor phase_monitor (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .mon_early   (mon_early),
    .mon_late    (mon_late),
    .start       (pmon_start),
    .continuous  (pmon_continuous),
    .window      (pmon_window),
    .busy        (pmon_busy),
    .done        (pmon_done),
    .early_count (pmon_early),
    .late_count  (pmon_late)
  );

endmodule
