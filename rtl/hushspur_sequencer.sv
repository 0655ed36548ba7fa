// Start-up and calibration sequencer.
// After the power-up wait it runs a three-step binary band search at the
// vdd/2 preset, counts the missing end of the final bracket and keeps the band
// nearer the target. It then trims the pump code from two counts, one with the
// tuning line preset and one with it driven by the test current, closes the
// loop and watches for lock. A loss of lock restarts calibration unless
// disabled, and every failed check ends in FAIL with the pump tristated.
module hushspur_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // register controls
  input  logic        start,
  input  logic        manual,
  input  logic        no_restart,
  input  logic        band_override_en,
  input  logic [2:0]  band_override,
  input  logic        code_override_en,
  input  logic [5:0]  code_override,
  input  logic        manual_cp_en,
  input  logic        manual_up_test,
  input  logic        manual_lf_preset,
  input  logic [1:0]  manual_vpreset_sel,
  input  logic        manual_count,
  input  logic [15:0] g0,

  // fcount measurement
  output logic        meas_start,
  output logic        meas_long,
  output logic        meas_abort,
  input  logic        meas_done,
  input  logic [13:0] meas_count,

  // lock detector
  output logic        detect_enable,
  input  logic        lock_ok,
  input  logic        loss,

  // analog controls
  output logic [2:0]  band,
  output logic [5:0]  icp_code,
  output logic        cp_en,
  output logic        up_test,
  output logic        lf_preset,
  output logic [1:0]  vpreset_sel,

  // status
  output logic        locked,
  output logic        lock_event,
  output logic        loss_event,
  output logic [3:0]  state_code,
  output logic        busy,
  output logic        failed,
  output logic [2:0]  fail_code,
  output logic [15:0] band_error,
  output logic [15:0] trim_delta,
  output logic [7:0]  relocks
);

  // times in clk cycles at 100 MHz
  localparam int unsigned POWER_UP_CYCLES = 100;
  localparam int unsigned CLOSE_CYCLES    = 30;
  localparam int unsigned ACQUIRE_CYCLES  = 2000;
  localparam int unsigned RELOCK_WINDOW   = 10000;
  localparam int unsigned HISTORY_CYCLES  = 100000;

  // 1.28 us of prescaler output at 7 x 200 MHz
  localparam logic [13:0] TARGET_COUNT = 14'd1792;

  localparam logic [2:0] RESET_BAND = 3'd4;
  localparam logic [5:0] RESET_CODE = 6'd24;
  localparam logic [5:0] TEST_CODE  = 6'd3;
  localparam logic [6:0] MIN_CODE   = 7'd8;
  localparam logic [6:0] MAX_CODE   = 7'd63;

  localparam logic [1:0] PRESET_HALF  = 2'b00;
  localparam logic [1:0] PRESET_LOW   = 2'b01;
  localparam logic [1:0] PRESET_HIGH  = 2'b10;
  localparam logic [1:0] PRESET_TRIM  = 2'b11;

  localparam logic [2:0] FAIL_NONE      = 3'd0;
  localparam logic [2:0] FAIL_ABOVE     = 3'd1;
  localparam logic [2:0] FAIL_BELOW     = 3'd2;
  localparam logic [2:0] FAIL_CODE_LOW  = 3'd3;
  localparam logic [2:0] FAIL_CODE_HIGH = 3'd4;
  localparam logic [2:0] FAIL_RELOCK    = 3'd5;

  typedef enum logic [3:0] {
    POWER_UP     = 4'd0,
    SEARCH_START = 4'd1,
    SEARCH       = 4'd2,
    BRACKET      = 4'd3,
    RANGE        = 4'd4,
    BAND_CHOSEN  = 4'd5,
    TRIM_LOW     = 4'd6,
    TRIM_HIGH    = 4'd7,
    DIVIDE       = 4'd8,
    CLOSE        = 4'd9,
    ACQUIRE      = 4'd10,
    LOCKED       = 4'd11,
    FAIL         = 4'd12,
    MANUAL       = 4'd13
  } state_t;

  state_t state;
  assign state_code = state;
  assign busy       = state <= CLOSE;
  assign failed     = state == FAIL;

  // signed error of the count just taken
  logic        count_fast;
  logic [13:0] count_distance;
  assign count_fast     = meas_count >= TARGET_COUNT;
  assign count_distance = count_fast ? meas_count - TARGET_COUNT : TARGET_COUNT - meas_count;

  // band search record
  logic [2:0]  sar_code;
  logic [1:0]  sar_bit;
  logic        sar_active;
  logic [7:0]  measured;
  logic        above_valid, below_valid;
  logic [2:0]  above_band, below_band;
  logic [13:0] above_distance, below_distance;

  logic        pick_above;
  logic [2:0]  chosen_band;
  logic [15:0] chosen_error;
  assign pick_above   = above_valid && (!below_valid || above_distance <= below_distance);
  assign chosen_band  = pick_above ? above_band : below_band;
  assign chosen_error = pick_above ? 16'(above_distance) : -16'(below_distance);

  logic [2:0] sar_next_code;
  assign sar_next_code = count_fast ? band : sar_code;

  // loop-gain trim
  logic [13:0] count_low;
  logic        div_start, div_done, div_overflow;
  logic [6:0]  quotient;

  hushspur_divider divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (div_start),
    .g0       (g0),
    .delta    (meas_count - count_low),
    .done     (div_done),
    .quotient (quotient),
    .overflow (div_overflow)
  );

  // timers and relock history
  logic [10:0] timer;
  logic [16:0] locked_timer;
  logic [13:0] relock_timer;
  logic        is_relock, relock_close;
  logic        history_valid;
  logic [2:0]  history_band;

  logic relock_request;
  assign relock_request = !no_restart
                       && ((state == ACQUIRE && !lock_ok && timer == 11'(ACQUIRE_CYCLES - 1))
                        || (state == LOCKED && loss));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= POWER_UP;
      band           <= RESET_BAND;
      icp_code       <= RESET_CODE;
      cp_en          <= 1'b0;
      up_test        <= 1'b0;
      lf_preset      <= 1'b1;
      vpreset_sel    <= PRESET_HALF;
      meas_start     <= 1'b0;
      meas_long      <= 1'b0;
      meas_abort     <= 1'b0;
      detect_enable  <= 1'b0;
      locked         <= 1'b0;
      lock_event     <= 1'b0;
      loss_event     <= 1'b0;
      fail_code      <= FAIL_NONE;
      band_error     <= '0;
      trim_delta     <= '0;
      relocks        <= '0;
      sar_code       <= '0;
      sar_bit        <= '0;
      sar_active     <= 1'b0;
      measured       <= '0;
      above_valid    <= 1'b0;
      below_valid    <= 1'b0;
      above_band     <= '0;
      below_band     <= '0;
      above_distance <= '0;
      below_distance <= '0;
      count_low      <= '0;
      div_start      <= 1'b0;
      timer          <= '0;
      locked_timer   <= '0;
      relock_timer   <= '0;
      is_relock      <= 1'b0;
      relock_close   <= 1'b0;
      history_valid  <= 1'b0;
      history_band   <= '0;
    end else begin
      meas_start <= 1'b0;
      meas_abort <= 1'b0;
      div_start  <= 1'b0;
      lock_event <= 1'b0;
      loss_event <= 1'b0;

      if (relock_timer != 14'(RELOCK_WINDOW))
        relock_timer <= relock_timer + 1'b1;

      if (manual) begin
        if (state != MANUAL)
          meas_abort <= 1'b1;
        state         <= MANUAL;
        band          <= band_override;
        icp_code      <= code_override;
        cp_en         <= manual_cp_en;
        up_test       <= manual_up_test;
        lf_preset     <= manual_lf_preset;
        vpreset_sel   <= manual_vpreset_sel;
        meas_start    <= manual_count;
        meas_long     <= 1'b0;
        detect_enable <= 1'b0;
        locked        <= 1'b0;
        fail_code     <= FAIL_NONE;
        is_relock     <= 1'b0;
        history_valid <= 1'b0;

      end else if (start && state != POWER_UP) begin
        meas_abort    <= 1'b1;
        state         <= SEARCH_START;
        cp_en         <= 1'b0;
        up_test       <= 1'b0;
        lf_preset     <= 1'b1;
        vpreset_sel   <= PRESET_HALF;
        detect_enable <= 1'b0;
        locked        <= 1'b0;
        fail_code     <= FAIL_NONE;
        relocks       <= '0;
        is_relock     <= 1'b0;
        history_valid <= 1'b0;

      end else begin
        case (state)
          POWER_UP: begin
            timer <= timer + 1'b1;
            if (timer == 11'(POWER_UP_CYCLES - 1))
              state <= SEARCH_START;
          end

          // band search
          SEARCH_START: begin
            cp_en         <= 1'b0;
            up_test       <= 1'b0;
            lf_preset     <= 1'b1;
            vpreset_sel   <= PRESET_HALF;
            detect_enable <= 1'b0;
            locked        <= 1'b0;
            fail_code     <= FAIL_NONE;
            sar_code      <= '0;
            sar_bit       <= 2'd2;
            sar_active    <= 1'b1;
            measured      <= '0;
            above_valid   <= 1'b0;
            below_valid   <= 1'b0;
            if (band_override_en) begin
              band       <= band_override;
              band_error <= '0;
              state      <= BAND_CHOSEN;
            end else begin
              band       <= 3'd4;
              meas_start <= 1'b1;
              meas_long  <= 1'b0;
              state      <= SEARCH;
            end
          end

          SEARCH: begin
            if (meas_done) begin
              measured[band] <= 1'b1;
              if (count_fast) begin
                if (!above_valid || count_distance < above_distance) begin
                  above_valid    <= 1'b1;
                  above_band     <= band;
                  above_distance <= count_distance;
                end
              end else begin
                if (!below_valid || count_distance < below_distance) begin
                  below_valid    <= 1'b1;
                  below_band     <= band;
                  below_distance <= count_distance;
                end
              end

              if (sar_active && sar_bit != 2'd0) begin
                sar_code   <= sar_next_code;
                sar_bit    <= sar_bit - 1'b1;
                band       <= sar_next_code | (3'd1 << (sar_bit - 1'b1));
                meas_start <= 1'b1;
              end else begin
                if (sar_active)
                  sar_code <= sar_next_code;
                sar_active <= 1'b0;
                state      <= BRACKET;
              end
            end
          end

          // A plain binary search ends on a fixed side of the bracket, so we
          // count whichever end is missing and keep the nearer band.
          BRACKET: begin
            if (!measured[sar_code]) begin
              band       <= sar_code;
              meas_start <= 1'b1;
              state      <= SEARCH;
            end else if (sar_code != 3'd7 && !measured[sar_code + 1'b1]) begin
              band       <= sar_code + 1'b1;
              meas_start <= 1'b1;
              state      <= SEARCH;
            end else begin
              band       <= chosen_band;
              band_error <= chosen_error;
              if (chosen_band == 3'd7 && pick_above && above_distance != 0) begin
                vpreset_sel <= PRESET_LOW;
                meas_start  <= 1'b1;
                state       <= RANGE;
              end else if (chosen_band == 3'd0 && !pick_above) begin
                vpreset_sel <= PRESET_HIGH;
                meas_start  <= 1'b1;
                state       <= RANGE;
              end else begin
                state <= BAND_CHOSEN;
              end
            end
          end

          // an end band must reach the target between vdd/3 and 2vdd/3
          RANGE: begin
            if (meas_done) begin
              if (vpreset_sel == PRESET_LOW && count_fast && count_distance != 0) begin
                fail_code <= FAIL_BELOW;
                state     <= FAIL;
              end else if (vpreset_sel == PRESET_HIGH && !count_fast) begin
                fail_code <= FAIL_ABOVE;
                state     <= FAIL;
              end else begin
                vpreset_sel <= PRESET_HALF;
                state       <= BAND_CHOSEN;
              end
            end
          end

          BAND_CHOSEN: begin
            if (is_relock && relock_close && band == history_band) begin
              fail_code <= FAIL_RELOCK;
              state     <= FAIL;
            end else begin
              if (is_relock) begin
                history_valid <= 1'b1;
                history_band  <= band;
              end
              if (code_override_en) begin
                icp_code    <= code_override;
                vpreset_sel <= PRESET_HALF;
                timer       <= '0;
                state       <= CLOSE;
              end else begin
                icp_code    <= TEST_CODE;
                vpreset_sel <= PRESET_TRIM;
                meas_start  <= 1'b1;
                meas_long   <= 1'b1;
                state       <= TRIM_LOW;
              end
            end
          end

          // loop-gain trim
          TRIM_LOW: begin
            if (meas_done) begin
              count_low  <= meas_count;
              up_test    <= 1'b1;
              meas_start <= 1'b1;
              state      <= TRIM_HIGH;
            end
          end

          TRIM_HIGH: begin
            if (meas_done) begin
              up_test    <= 1'b0;
              meas_long  <= 1'b0;
              trim_delta <= 16'(meas_count) - 16'(count_low);
              if (meas_count <= count_low) begin
                fail_code <= FAIL_CODE_HIGH;
                state     <= FAIL;
              end else begin
                div_start <= 1'b1;
                state     <= DIVIDE;
              end
            end
          end

          DIVIDE: begin
            if (div_done) begin
              if (div_overflow || quotient > MAX_CODE) begin
                icp_code  <= 6'(MAX_CODE);
                fail_code <= FAIL_CODE_HIGH;
                state     <= FAIL;
              end else if (quotient < MIN_CODE) begin
                icp_code  <= 6'(MIN_CODE);
                fail_code <= FAIL_CODE_LOW;
                state     <= FAIL;
              end else begin
                icp_code    <= 6'(quotient);
                vpreset_sel <= PRESET_HALF;
                timer       <= '0;
                state       <= CLOSE;
              end
            end
          end

          // close the loop from vdd/2
          CLOSE: begin
            timer <= timer + 1'b1;
            if (timer == 11'(CLOSE_CYCLES - 1)) begin
              lf_preset     <= 1'b0;
              cp_en         <= 1'b1;
              detect_enable <= 1'b1;
              timer         <= '0;
              state         <= ACQUIRE;
            end
          end

          ACQUIRE: begin
            if (timer != 11'(ACQUIRE_CYCLES - 1))
              timer <= timer + 1'b1;
            if (lock_ok) begin
              locked       <= 1'b1;
              lock_event   <= 1'b1;
              locked_timer <= '0;
              state        <= LOCKED;
            end
          end

          LOCKED: begin
            if (locked_timer != 17'(HISTORY_CYCLES))
              locked_timer <= locked_timer + 1'b1;
            if (locked_timer == 17'(HISTORY_CYCLES - 1))
              history_valid <= 1'b0;
            if (loss) begin
              locked     <= 1'b0;
              loss_event <= 1'b1;
              timer      <= '0;
              state      <= ACQUIRE;
            end
          end

          FAIL: begin
            cp_en         <= 1'b0;
            up_test       <= 1'b0;
            lf_preset     <= 1'b1;
            vpreset_sel   <= PRESET_HALF;
            detect_enable <= 1'b0;
            locked        <= 1'b0;
          end

          MANUAL: begin
            state <= SEARCH_START;
          end

          default: begin
            state <= FAIL;
          end
        endcase

        // Restart calibration after a loss of lock or a lock timeout. Two
        // relocks close together that end on the same band go to FAIL.
        if (relock_request) begin
          locked        <= 1'b0;
          detect_enable <= 1'b0;
          cp_en         <= 1'b0;
          lf_preset     <= 1'b1;
          is_relock     <= 1'b1;
          relock_close  <= history_valid && relock_timer != 14'(RELOCK_WINDOW);
          relock_timer  <= '0;
          relocks       <= (relocks == 8'hff) ? relocks : relocks + 1'b1;
          state         <= SEARCH_START;
        end
      end
    end
  end

endmodule
