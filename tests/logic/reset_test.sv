// Icarus reset test of hushspur_ctrl: no output may be unknown
`timescale 1ns / 1ps

module reset_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [15:0] pwdata = 16'h0000;
  logic [13:0] fc_q = 'x;
  logic        fb_cnt = 1'bx;
  logic        lock_early = 1'bx;
  logic        lock_late = 1'bx;
  logic        mon_early = 1'bx;
  logic        mon_late = 1'bx;

  logic [15:0] prdata;
  logic        pready, pslverr;
  logic [2:0]  band;
  logic [5:0]  icp_code;
  logic        cp_en, up_test, lf_preset;
  logic [1:0]  vpreset_sel;
  logic        s, fc_gate, fc_clear, locked, irq;

  hushspur_ctrl dut (.*);

  localparam int OUTPUTS = 14;

  string names [OUTPUTS] = '{
    "prdata", "pready", "pslverr", "band", "icp_code", "cp_en", "up_test",
    "lf_preset", "vpreset_sel", "s", "fc_gate", "fc_clear", "locked", "irq"
  };

  logic unknown [OUTPUTS];
  int   checks = 0;

  // An output counts once, however often it is seen unknown.
  task automatic check(input string phase);
    logic now [OUTPUTS];
    now[0]  = $isunknown(prdata);
    now[1]  = $isunknown(pready);
    now[2]  = $isunknown(pslverr);
    now[3]  = $isunknown(band);
    now[4]  = $isunknown(icp_code);
    now[5]  = $isunknown(cp_en);
    now[6]  = $isunknown(up_test);
    now[7]  = $isunknown(lf_preset);
    now[8]  = $isunknown(vpreset_sel);
    now[9]  = $isunknown(s);
    now[10] = $isunknown(fc_gate);
    now[11] = $isunknown(fc_clear);
    now[12] = $isunknown(locked);
    now[13] = $isunknown(irq);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (now[i] && !unknown[i])
        $display("unknown output %s %s at %t", names[i], phase, $realtime);
      unknown[i] = unknown[i] | now[i];
    end
    checks++;
  endtask

  always #5 clk = ~clk;

  // feedback clock at 200 MHz once the analog side is up
  logic fb_run = 1'b0;
  always #2.5 if (fb_run) fb_cnt = ~fb_cnt;

  task automatic apb_read(input logic [7:0] address);
    @(negedge clk);
    psel  = 1'b1;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    check($sformatf("in a read of 0x%02h", address));
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    check("after a read");
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    check($sformatf("in a write of 0x%02h", address));
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    check("after a write");
  endtask

  int unknown_count;

  initial begin
    for (int i = 0; i < OUTPUTS; i++)
      unknown[i] = 1'b0;

    $timeformat(-9, 1, " ns", 0);

    // Assert reset after time zero so that its falling edge reaches the
    // flops, and check before any clock edge with the analog inputs unknown.
    #0.1 rst_n = 1'b0;
    #0.9 check("in reset before the first clock");

    repeat (10) begin
      @(negedge clk);
      check("in reset");
    end

    // release between clock edges, analog side up
    #2.3 rst_n = 1'b1;
    fc_q       = '0;
    fb_cnt     = 1'b0;
    fb_run     = 1'b1;
    lock_early = 1'b0;
    lock_late  = 1'b0;
    mon_early  = 1'b0;
    mon_late   = 1'b0;

    repeat (200) begin
      @(negedge clk);
      check("after release");
    end

    for (int address = 0; address < 256; address += 4)
      apb_read(8'(address));

    // through the band search and into the fail state
    repeat (4000) begin
      @(negedge clk);
      check("during calibration");
    end

    // both monitors through whole windows, the phase monitor seeing early
    // and late flags, then every register read again
    apb_write(8'h64, 16'd100);
    apb_write(8'h60, 16'h0007);
    apb_write(8'h40, 16'h0003);
    mon_early = 1'b1;
    repeat (300) begin
      @(negedge clk);
      check("with the monitors running");
    end
    mon_early = 1'b0;
    mon_late  = 1'b1;
    repeat (66000) @(negedge clk);
    check("after a frequency monitor window");
    mon_late = 1'b0;
    for (int address = 0; address < 256; address += 4)
      apb_read(8'(address));

    unknown_count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        unknown_count++;
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
