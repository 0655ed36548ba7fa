// Gated fcount measurement: settle with the counter cleared, count, wait, read.
module hushspur_measure (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        long_gate,
  input  logic        abort,
  output logic        fc_gate,
  output logic        fc_clear,
  input  logic [13:0] fc_q,
  output logic        done,
  output logic [13:0] count
);

  localparam int unsigned SETTLE_CYCLES = 30;
  localparam int unsigned SHORT_GATE    = 128;
  localparam int unsigned LONG_GATE     = 384;
  localparam int unsigned RIPPLE_CYCLES = 4;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    GATE   = 2'd2,
    RIPPLE = 2'd3
  } phase_t;

  phase_t     phase;
  logic [8:0] timer;
  logic [8:0] gate_cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      gate_cycles <= 9'(SHORT_GATE);
      fc_gate     <= 1'b0;
      fc_clear    <= 1'b1;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase    <= IDLE;
        fc_gate  <= 1'b0;
        fc_clear <= 1'b1;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase       <= SETTLE;
              timer       <= '0;
              gate_cycles <= long_gate ? 9'(LONG_GATE) : 9'(SHORT_GATE);
              fc_clear    <= 1'b1;
            end
          end

          // The clear drops two cycles before the gate opens so that the
          // counter's own gate synchroniser starts from a released clear.
          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 9'(SETTLE_CYCLES - 3))
              fc_clear <= 1'b0;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              phase   <= GATE;
              timer   <= '0;
              fc_gate <= 1'b1;
            end
          end

          GATE: begin
            timer <= timer + 1'b1;
            if (timer == gate_cycles - 1'b1) begin
              phase   <= RIPPLE;
              timer   <= '0;
              fc_gate <= 1'b0;
            end
          end

          RIPPLE: begin
            timer <= timer + 1'b1;
            if (timer == 9'(RIPPLE_CYCLES - 1)) begin
              phase    <= IDLE;
              count    <= fc_q;
              done     <= 1'b1;
              fc_clear <= 1'b1;
            end
          end
        endcase
      end
    end
  end

endmodule
