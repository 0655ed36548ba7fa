// Phase-error monitor.
// phmon's mon_early and mon_late flags are synchronised and counted over a
// window of clk samples, one reference cycle's decision a sample. A window
// runs once after start, or back to back while continuous is set, and the two
// counts are held until the next window ends.
module hushspur_phase_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mon_early,
  input  logic        mon_late,
  input  logic        start,
  input  logic        continuous,
  input  logic [15:0] window,
  output logic        busy,
  output logic        done,
  output logic [15:0] early_count,
  output logic [15:0] late_count
);

  // flag synchronisers
  logic [1:0] early_sync, late_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_sync <= 2'b00;
      late_sync  <= 2'b00;
    end else begin
      early_sync <= {early_sync[0], mon_early};
      late_sync  <= {late_sync[0], mon_late};
    end
  end

  // window of samples; a window of 0 takes one sample
  logic [15:0] samples, early_run, late_run;
  logic        last_sample;
  logic [15:0] early_next, late_next;

  assign last_sample = busy && (samples + 1'b1 >= window);
  assign early_next  = early_run + 16'(early_sync[1]);
  assign late_next   = late_run + 16'(late_sync[1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      samples     <= '0;
      early_run   <= '0;
      late_run    <= '0;
      early_count <= '0;
      late_count  <= '0;
    end else begin
      done <= 1'b0;

      if (last_sample) begin
        done        <= 1'b1;
        early_count <= early_next;
        late_count  <= late_next;
      end

      if (start || (last_sample && continuous)) begin
        busy      <= 1'b1;
        samples   <= '0;
        early_run <= '0;
        late_run  <= '0;
      end else if (last_sample) begin
        busy <= 1'b0;
      end else if (busy) begin
        samples   <= samples + 1'b1;
        early_run <= early_next;
        late_run  <= late_next;
      end
    end
  end

endmodule
