// Counts both edges of the feedback clock and hands the total to clk.
module hushspur_fb_count #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clk_rst_n,
  input  logic             fb_cnt,
  output logic [WIDTH-1:0] total
);

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // feedback-domain reset
  logic fb_rst_n;

  hushspur_reset_sync fb_reset (
    .clk        (fb_cnt),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // rising and falling edge counters
  // Each count is split so that no carry runs through every bit in one fb
  // cycle: the upper bits step on the edge after the low bits read all ones,
  // which a flop flags one edge ahead. The Gray copy is taken from the count
  // itself, one edge later, so the hand-off starts from a single XOR.
  localparam int LOW = 6;
  localparam logic [LOW-1:0] LOW_BEFORE_LAST = {{(LOW - 1){1'b1}}, 1'b0};

  logic [WIDTH-1:0] rise_count, rise_gray, fall_count, fall_gray;
  logic             rise_wrap, fall_wrap;

  always_ff @(posedge fb_cnt or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      rise_count <= '0;
      rise_wrap  <= 1'b0;
      rise_gray  <= '0;
    end else begin
      rise_count[LOW-1:0] <= rise_count[LOW-1:0] + 1'b1;
      if (rise_wrap)
        rise_count[WIDTH-1:LOW] <= rise_count[WIDTH-1:LOW] + 1'b1;
      rise_wrap <= rise_count[LOW-1:0] == LOW_BEFORE_LAST;
      rise_gray <= to_gray(rise_count);
    end
  end

  always_ff @(negedge fb_cnt or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fall_count <= '0;
      fall_wrap  <= 1'b0;
      fall_gray  <= '0;
    end else begin
      fall_count[LOW-1:0] <= fall_count[LOW-1:0] + 1'b1;
      if (fall_wrap)
        fall_count[WIDTH-1:LOW] <= fall_count[WIDTH-1:LOW] + 1'b1;
      fall_wrap <= fall_count[LOW-1:0] == LOW_BEFORE_LAST;
      fall_gray <= to_gray(fall_count);
    end
  end

  // Gray hand-off to clk
  logic [WIDTH-1:0] rise_meta, rise_sync, fall_meta, fall_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      total     <= '0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      total     <= from_gray(rise_sync) + from_gray(fall_sync);
    end
  end

endmodule
