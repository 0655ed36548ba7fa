// Lock and loss-of-lock detector.
// The lock-window flags from phmon are synchronised and counted in runs of
// consecutive clk samples, and the feedback edge total is differenced over a
// 1.28 us window (512 edges on target) and, while locked, over a 5.12 us
// window (2048 edges). Lock needs a long enough run inside the window and a
// good short count; loss follows a long enough run outside or a bad long count.
module hushspur_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        lock_early,
  input  logic        lock_late,
  input  logic [11:0] fb_total,
  input  logic        enable,
  input  logic        locked,
  input  logic [7:0]  lock_cycles,
  input  logic [4:0]  loss_cycles,
  output logic        lock_ok,
  output logic        loss,
  output logic [11:0] short_count
);

  localparam int unsigned SHORT_TARGET    = 512;
  localparam int unsigned SHORT_TOLERANCE = 2;
  localparam int unsigned LONG_TARGET     = 2048;
  localparam int unsigned LONG_TOLERANCE  = 4;

  // window flag synchronisers
  logic [1:0] early_sync, late_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_sync <= 2'b00;
      late_sync  <= 2'b00;
    end else begin
      early_sync <= {early_sync[0], lock_early};
      late_sync  <= {late_sync[0], lock_late};
    end
  end

  logic outside;
  assign outside = early_sync[1] | late_sync[1];

  // runs inside and outside the window
  logic [7:0] inside_run;
  logic [4:0] outside_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_run  <= '0;
      outside_run <= '0;
    end else if (!enable) begin
      inside_run  <= '0;
      outside_run <= '0;
    end else if (outside) begin
      inside_run  <= '0;
      outside_run <= (outside_run == 5'd31) ? outside_run : outside_run + 1'b1;
    end else begin
      outside_run <= '0;
      inside_run  <= (inside_run == 8'd255) ? inside_run : inside_run + 1'b1;
    end
  end

  // 1.28 us count, restarted when detection is enabled and at a loss
  logic [6:0]  short_timer;
  logic [11:0] short_start;
  logic        short_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short_timer <= '0;
      short_start <= '0;
      short_count <= '0;
      short_valid <= 1'b0;
    end else if (!enable || loss) begin
      short_timer <= '0;
      short_start <= fb_total;
      short_valid <= 1'b0;
    end else begin
      short_timer <= short_timer + 1'b1;
      if (short_timer == 7'd127) begin
        short_count <= fb_total - short_start;
        short_start <= fb_total;
        short_valid <= 1'b1;
      end
    end
  end

  logic short_good;
  assign short_good = short_valid
                   && short_count >= 12'(SHORT_TARGET - SHORT_TOLERANCE)
                   && short_count <= 12'(SHORT_TARGET + SHORT_TOLERANCE);

  // 5.12 us count, only over time spent locked
  logic [8:0]  long_timer;
  logic [11:0] long_start;
  logic [11:0] long_count;
  logic        long_bad;

  assign long_count = fb_total - long_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      long_timer <= '0;
      long_start <= '0;
      long_bad   <= 1'b0;
    end else if (!locked) begin
      long_timer <= '0;
      long_start <= fb_total;
      long_bad   <= 1'b0;
    end else begin
      long_timer <= long_timer + 1'b1;
      long_bad   <= 1'b0;
      if (long_timer == 9'd511) begin
        long_start <= fb_total;
        long_bad   <= long_count < 12'(LONG_TARGET - LONG_TOLERANCE)
                   || long_count > 12'(LONG_TARGET + LONG_TOLERANCE);
      end
    end
  end

  // decisions
  assign lock_ok = enable && short_good && inside_run >= lock_cycles;
  assign loss    = locked && (outside_run >= loss_cycles || long_bad);

endmodule
