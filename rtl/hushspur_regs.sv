// APB3 register block of the controller.
// Registers sit on word addresses, take effect on the access phase of a write
// and read back combinationally with no wait states. An address outside the
// map answers with pslverr.
module hushspur_regs #(
  parameter logic [15:0] G0_RESET = 16'd3530
) (
  input  logic        clk,
  input  logic        rst_n,

  // APB3 slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // controls
  output logic        start,
  output logic        channel,
  output logic        no_restart,
  output logic        manual,
  output logic        manual_count,
  output logic        band_override_en,
  output logic [2:0]  band_override,
  output logic        code_override_en,
  output logic [5:0]  code_override,
  output logic        manual_cp_en,
  output logic        manual_up_test,
  output logic        manual_lf_preset,
  output logic [1:0]  manual_vpreset_sel,
  output logic [15:0] g0,
  output logic [7:0]  lock_cycles,
  output logic [4:0]  loss_cycles,
  output logic        fmon_start,
  output logic        fmon_continuous,
  output logic        pmon_start,
  output logic        pmon_continuous,
  output logic [15:0] pmon_window,

  // status
  input  logic        locked,
  input  logic        lock_event,
  input  logic        loss_event,
  input  logic [3:0]  state_code,
  input  logic        busy,
  input  logic        failed,
  input  logic [2:0]  fail_code,
  input  logic [2:0]  band,
  input  logic [5:0]  icp_code,
  input  logic [13:0] last_count,
  input  logic [15:0] band_error,
  input  logic [15:0] trim_delta,
  input  logic [11:0] fb_short_count,
  input  logic [7:0]  relocks,
  input  logic        fmon_busy,
  input  logic        fmon_done,
  input  logic [18:0] fmon_count,
  input  logic [15:0] fmon_ppm,
  input  logic        fmon_saturated,
  input  logic        pmon_busy,
  input  logic        pmon_done,
  input  logic [15:0] pmon_early,
  input  logic [15:0] pmon_late,
  output logic        irq
);

  localparam logic [7:0] ADDR_CONTROL       = 8'h00;
  localparam logic [7:0] ADDR_CHANNEL       = 8'h04;
  localparam logic [7:0] ADDR_STATUS        = 8'h08;
  localparam logic [7:0] ADDR_BAND          = 8'h0c;
  localparam logic [7:0] ADDR_CODE          = 8'h10;
  localparam logic [7:0] ADDR_BAND_OVERRIDE = 8'h14;
  localparam logic [7:0] ADDR_CODE_OVERRIDE = 8'h18;
  localparam logic [7:0] ADDR_MANUAL        = 8'h1c;
  localparam logic [7:0] ADDR_G0            = 8'h20;
  localparam logic [7:0] ADDR_TIMING        = 8'h24;
  localparam logic [7:0] ADDR_COUNT         = 8'h28;
  localparam logic [7:0] ADDR_BAND_ERROR    = 8'h2c;
  localparam logic [7:0] ADDR_DELTA         = 8'h30;
  localparam logic [7:0] ADDR_FB_COUNT      = 8'h34;
  localparam logic [7:0] ADDR_RELOCKS       = 8'h38;
  localparam logic [7:0] ADDR_FMON_CONTROL  = 8'h40;
  localparam logic [7:0] ADDR_FMON_STATUS   = 8'h44;
  localparam logic [7:0] ADDR_FMON_PPM      = 8'h48;
  localparam logic [7:0] ADDR_FMON_COUNT_LO = 8'h4c;
  localparam logic [7:0] ADDR_FMON_COUNT_HI = 8'h50;
  localparam logic [7:0] ADDR_PMON_CONTROL  = 8'h60;
  localparam logic [7:0] ADDR_PMON_WINDOW   = 8'h64;
  localparam logic [7:0] ADDR_PMON_STATUS   = 8'h68;
  localparam logic [7:0] ADDR_PMON_EARLY    = 8'h6c;
  localparam logic [7:0] ADDR_PMON_LATE     = 8'h70;

  localparam logic [15:0] PMON_WINDOW_RESET = 16'd1024;

  logic write, access, read;
  assign access = psel && penable;
  assign write  = access && pwrite;
  assign read   = access && !pwrite;

  // control fields
  logic       irq_lock_en, irq_loss_en, irq_fail_en;
  logic       lock_flag, loss_flag;
  logic       pmon_irq_en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start              <= 1'b0;
      manual_count       <= 1'b0;
      channel            <= 1'b1;
      no_restart         <= 1'b0;
      manual             <= 1'b0;
      irq_lock_en        <= 1'b0;
      irq_loss_en        <= 1'b0;
      irq_fail_en        <= 1'b0;
      band_override_en   <= 1'b0;
      band_override      <= 3'd4;
      code_override_en   <= 1'b0;
      code_override      <= 6'd24;
      manual_cp_en       <= 1'b0;
      manual_up_test     <= 1'b0;
      manual_lf_preset   <= 1'b1;
      manual_vpreset_sel <= 2'b00;
      g0                 <= G0_RESET;
      lock_cycles        <= 8'd64;
      loss_cycles        <= 5'd16;
      lock_flag          <= 1'b0;
      loss_flag          <= 1'b0;
      fmon_start         <= 1'b0;
      fmon_continuous    <= 1'b0;
      pmon_start         <= 1'b0;
      pmon_continuous    <= 1'b0;
      pmon_irq_en        <= 1'b0;
      pmon_window        <= PMON_WINDOW_RESET;
    end else begin
      start        <= 1'b0;
      manual_count <= 1'b0;
      fmon_start   <= 1'b0;
      pmon_start   <= 1'b0;

      if (lock_event)
        lock_flag <= 1'b1;
      if (loss_event)
        loss_flag <= 1'b1;

      if (write) begin
        case (paddr)
          ADDR_CONTROL: begin
            start        <= pwdata[0];
            no_restart   <= pwdata[1];
            manual       <= pwdata[2];
            manual_count <= pwdata[3];
            irq_lock_en  <= pwdata[8];
            irq_loss_en  <= pwdata[9];
            irq_fail_en  <= pwdata[10];
          end
          ADDR_CHANNEL: begin
            channel <= pwdata[0];
            start   <= 1'b1;
          end
          // sticky flags clear on a written one
          ADDR_STATUS: begin
            if (pwdata[1] && !lock_event)
              lock_flag <= 1'b0;
            if (pwdata[2] && !loss_event)
              loss_flag <= 1'b0;
          end
          ADDR_BAND_OVERRIDE: begin
            band_override    <= pwdata[2:0];
            band_override_en <= pwdata[15];
          end
          ADDR_CODE_OVERRIDE: begin
            code_override    <= pwdata[5:0];
            code_override_en <= pwdata[15];
          end
          ADDR_MANUAL: begin
            manual_cp_en       <= pwdata[0];
            manual_up_test     <= pwdata[1];
            manual_lf_preset   <= pwdata[2];
            manual_vpreset_sel <= pwdata[4:3];
          end
          ADDR_G0:     g0 <= pwdata;
          ADDR_TIMING: begin
            lock_cycles <= pwdata[7:0];
            loss_cycles <= pwdata[12:8];
          end
          ADDR_FMON_CONTROL: begin
            fmon_start      <= pwdata[0];
            fmon_continuous <= pwdata[1];
          end
          ADDR_PMON_CONTROL: begin
            pmon_start      <= pwdata[0];
            pmon_continuous <= pwdata[1];
            pmon_irq_en     <= pwdata[2];
          end
          ADDR_PMON_WINDOW: pmon_window <= pwdata;
          default: ;
        endcase
      end
    end
  end

  // monitor flags, each set by a finished window and cleared on a written one
  logic fmon_valid, fmon_updated, pmon_valid, pmon_updated, pmon_outside;
  logic pmon_early_seen, pmon_late_seen;
  logic [2:0] fmon_count_high;

  assign pmon_early_seen = pmon_early != '0;
  assign pmon_late_seen  = pmon_late != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fmon_valid      <= 1'b0;
      fmon_updated    <= 1'b0;
      pmon_valid      <= 1'b0;
      pmon_updated    <= 1'b0;
      pmon_outside    <= 1'b0;
      fmon_count_high <= '0;
    end else begin
      if (fmon_done) begin
        fmon_valid   <= 1'b1;
        fmon_updated <= 1'b1;
      end else if (write && paddr == ADDR_FMON_STATUS && pwdata[1]) begin
        fmon_updated <= 1'b0;
      end

      if (pmon_done) begin
        pmon_valid   <= 1'b1;
        pmon_updated <= 1'b1;
      end else if (write && paddr == ADDR_PMON_STATUS && pwdata[1]) begin
        pmon_updated <= 1'b0;
      end

      if (pmon_done && (pmon_early_seen || pmon_late_seen))
        pmon_outside <= 1'b1;
      else if (write && paddr == ADDR_PMON_STATUS && pwdata[5])
        pmon_outside <= 1'b0;

      // A read of the low half holds the high half of the same count for the
      // read that follows, so a window ending between them cannot tear it.
      if (read && paddr == ADDR_FMON_COUNT_LO)
        fmon_count_high <= fmon_count[18:16];
    end
  end

  // interrupt
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      irq <= 1'b0;
    else
      irq <= (irq_lock_en && lock_flag) || (irq_loss_en && loss_flag) || (irq_fail_en && failed)
          || (pmon_irq_en && pmon_outside);
  end

  // read back
  logic        mapped;
  logic [15:0] read_value;

  always_comb begin
    mapped     = 1'b1;
    read_value = '0;
    case (paddr)
      ADDR_CONTROL:       read_value = {5'd0, irq_fail_en, irq_loss_en, irq_lock_en, 5'd0, manual, no_restart, 1'b0};
      ADDR_CHANNEL:       read_value = {15'd0, channel};
      ADDR_STATUS:        read_value = {4'd0, state_code, fail_code, busy, failed, loss_flag, lock_flag, locked};
      ADDR_BAND:          read_value = {13'd0, band};
      ADDR_CODE:          read_value = {10'd0, icp_code};
      ADDR_BAND_OVERRIDE: read_value = {band_override_en, 12'd0, band_override};
      ADDR_CODE_OVERRIDE: read_value = {code_override_en, 9'd0, code_override};
      ADDR_MANUAL:        read_value = {11'd0, manual_vpreset_sel, manual_lf_preset, manual_up_test, manual_cp_en};
      ADDR_G0:            read_value = g0;
      ADDR_TIMING:        read_value = {3'd0, loss_cycles, lock_cycles};
      ADDR_COUNT:         read_value = {2'd0, last_count};
      ADDR_BAND_ERROR:    read_value = band_error;
      ADDR_DELTA:         read_value = trim_delta;
      ADDR_FB_COUNT:      read_value = {4'd0, fb_short_count};
      ADDR_RELOCKS:       read_value = {8'd0, relocks};
      ADDR_FMON_CONTROL:  read_value = {14'd0, fmon_continuous, 1'b0};
      ADDR_FMON_STATUS:   read_value = {12'd0, fmon_saturated, fmon_busy, fmon_updated, fmon_valid};
      ADDR_FMON_PPM:      read_value = fmon_ppm;
      ADDR_FMON_COUNT_LO: read_value = fmon_count[15:0];
      ADDR_FMON_COUNT_HI: read_value = {13'd0, fmon_count_high};
      ADDR_PMON_CONTROL:  read_value = {13'd0, pmon_irq_en, pmon_continuous, 1'b0};
      ADDR_PMON_WINDOW:   read_value = pmon_window;
      ADDR_PMON_STATUS:   read_value = {10'd0, pmon_outside, pmon_late_seen, pmon_early_seen, pmon_busy,
                                        pmon_updated, pmon_valid};
      ADDR_PMON_EARLY:    read_value = pmon_early;
      ADDR_PMON_LATE:     read_value = pmon_late;
      default:            mapped = 1'b0;
    endcase
  end

  assign prdata  = psel ? read_value : 16'd0;
  assign pready  = 1'b1;
  assign pslverr = access && !mapped;

endmodule
