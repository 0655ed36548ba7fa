// Rounded quotient round(g0 / delta) for the loop-gain trim, one bit a cycle.
module hushspur_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] g0,
  input  logic [13:0] delta,
  output logic        done,
  output logic [6:0]  quotient,
  output logic        overflow
);

  // round(g0 / delta) = floor((2 g0 + delta) / (2 delta))
  logic [21:0] numerator, divisor;
  assign numerator = 22'({g0, 1'b0}) + 22'(delta);
  assign divisor   = 22'({delta, 1'b0});

  logic [21:0] remainder, shifted;
  logic [2:0]  bit_index;
  logic        busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      shifted   <= '0;
      bit_index <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
      overflow  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= numerator;
        shifted   <= divisor << 6;
        bit_index <= 3'd6;
        busy      <= 1'b1;
        quotient  <= '0;
        overflow  <= numerator >= (divisor << 7);
      end else if (busy) begin
        if (remainder >= shifted) begin
          remainder           <= remainder - shifted;
          quotient[bit_index] <= 1'b1;
        end
        shifted <= shifted >> 1;
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          bit_index <= bit_index - 1'b1;
        end
      end
    end
  end

endmodule
