// Frequency monitor.
// Both feedback edges are counted over 2^16 clk cycles, which gives 2^18 on
// target, and the count is turned into signed ppm of the reference, 3.81 ppm
// a count. A window runs once after start, or back to back while continuous
// is set, and every result is held until the next window ends.
module hushspur_freq_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [18:0] fb_total,
  input  logic        start,
  input  logic        continuous,
  output logic        busy,
  output logic        done,
  output logic [18:0] count,
  output logic [15:0] ppm,
  output logic        saturated
);

  localparam logic [18:0] TARGET  = 19'h40000;
  localparam int          PPM_MAX = 32767;

  // window
  logic [15:0] timer;
  logic        running;
  logic [18:0] window_start;
  logic        window_end;
  logic [18:0] window_count;

  assign window_end   = running && timer == 16'hffff;
  assign window_count = fb_total - window_start;

  // The count is captured at the window's end and scaled in the next cycle,
  // so the subtraction and the scaling do not share one clk period.
  logic        convert;
  logic [18:0] captured;

  // ppm = (count - 2^18) * 10^6 / 2^18 = (count - 2^18) * 15625 / 4096, rounded
  logic signed [19:0] deviation;
  logic signed [35:0] scaled;
  logic signed [23:0] rounded;

  assign deviation = $signed({1'b0, captured}) - $signed({1'b0, TARGET});
  assign scaled    = deviation * 36'sd15625 + 36'sd2048;
  assign rounded   = 24'(scaled >>> 12);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      convert      <= 1'b0;
      timer        <= '0;
      window_start <= '0;
      captured     <= '0;
      count        <= '0;
      ppm          <= '0;
      saturated    <= 1'b0;
    end else begin
      done    <= 1'b0;
      convert <= window_end;
      if (window_end)
        captured <= window_count;

      // busy stays set until the result is written
      if (convert) begin
        done  <= 1'b1;
        count <= captured;
        if (rounded > 24'sd32767) begin
          ppm       <= 16'(PPM_MAX);
          saturated <= 1'b1;
        end else if (rounded < -24'sd32767) begin
          ppm       <= 16'(-PPM_MAX);
          saturated <= 1'b1;
        end else begin
          ppm       <= 16'(rounded);
          saturated <= 1'b0;
        end
        if (!running)
          busy <= 1'b0;
      end

      // The next window starts from the same snapshot, so no edge is lost
      // between continuous windows.
      if (start || (window_end && continuous)) begin
        running      <= 1'b1;
        busy         <= 1'b1;
        timer        <= '0;
        window_start <= fb_total;
      end else if (window_end) begin
        running <= 1'b0;
      end else if (running) begin
        timer <= timer + 1'b1;
      end
    end
  end

endmodule
