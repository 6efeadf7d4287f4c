module phy_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        soft_reset,
  input  logic [7:0]  reset_clocks,
  input  logic [15:0] clock_timeout,
  input  logic [15:0] train_words,
  input  logic [15:0] deskew_timeout,

  input  logic        word_clk,
  input  logic        word_rst_n,
  input  logic        deskew_done,
  input  logic        deskew_fail,
  output logic        deskew_start,

  input  logic        cal_done,
  input  logic        cal_failed,
  output logic        cal_start,

  output logic        divider_reset,
  output logic        clock_hold,
  output logic        ready,
  output logic        calibrated,
  output logic        active,
  output logic [2:0]  state_code,
  output logic [2:0]  fault
);

  typedef enum logic [2:0] {
    RESET, RELEASE, WAIT_CLOCK, CALIBRATE, TRAIN, DESKEW, ACTIVE, FAULT
  } state_t;

  localparam logic [2:0] FAULT_NONE        = 3'd0;
  localparam logic [2:0] FAULT_NO_CLOCK    = 3'd1;
  localparam logic [2:0] FAULT_CALIBRATION = 3'd2;
  localparam logic [2:0] FAULT_CLOCK_LOST  = 3'd3;
  localparam logic [2:0] FAULT_DESKEW      = 3'd4;

  // word clock side
  // The activity tick toggles every second word, so each level lasts about two core clocks and no
  // toggle is lost between the two nominally equal clocks.
  logic [1:0] word_count;
  logic [1:0] start_sync;
  logic       deskew_enable;

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      word_count <= '0;
      start_sync <= '0;
    end else begin
      word_count <= word_count + 2'd1;
      start_sync <= {start_sync[0], deskew_enable};
    end
  end

  assign deskew_start = start_sync[1];

  // synchronisers
  logic [2:0] tick_sync;
  logic [1:0] done_sync;
  logic [1:0] fail_sync;
  logic       tick;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_sync <= '0;
      done_sync <= '0;
      fail_sync <= '0;
    end else begin
      tick_sync <= {tick_sync[1:0], word_count[1]};
      done_sync <= {done_sync[0], deskew_done};
      fail_sync <= {fail_sync[0], deskew_fail};
    end
  end

  assign tick = tick_sync[2] != tick_sync[1];

  // sequence
  state_t      state;
  logic [15:0] count;
  logic [15:0] silent;
  logic        cal_passed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= RESET;
      count      <= '0;
      silent     <= '0;
      cal_start  <= 1'b0;
      cal_passed <= 1'b0;
      fault      <= FAULT_NONE;
    end else begin
      cal_start <= 1'b0;
      silent    <= tick ? 16'd0 : silent == 16'hffff ? silent : silent + 16'd1;

      case (state)
        RESET: begin
          cal_passed <= 1'b0;
          fault      <= FAULT_NONE;
          if (soft_reset) begin
            count <= '0;
          end else if (count >= 16'(reset_clocks)) begin
            state <= RELEASE;
            count <= '0;
          end else begin
            count <= count + 16'd1;
          end
        end

        RELEASE: begin
          state <= WAIT_CLOCK;
          count <= '0;
        end

        WAIT_CLOCK: begin
          if (tick) begin
            state     <= CALIBRATE;
            count     <= '0;
            cal_start <= 1'b1;
          end else if (count >= clock_timeout) begin
            state <= FAULT;
            fault <= FAULT_NO_CLOCK;
          end else begin
            count <= count + 16'd1;
          end
        end

        // done still shows the previous run for the first clocks after the start pulse
        CALIBRATE: begin
          if (count < 16'd3) begin
            count <= count + 16'd1;
          end else if (cal_done) begin
            count <= '0;
            if (cal_failed) begin
              state <= FAULT;
              fault <= FAULT_CALIBRATION;
            end else begin
              state      <= TRAIN;
              cal_passed <= 1'b1;
            end
          end
        end

        // every tick is two words
        TRAIN: begin
          if (silent >= clock_timeout) begin
            state <= FAULT;
            fault <= FAULT_CLOCK_LOST;
          end else if (tick) begin
            if (count + 16'd2 >= train_words) begin
              state <= DESKEW;
              count <= '0;
            end else begin
              count <= count + 16'd2;
            end
          end
        end

        DESKEW: begin
          if (done_sync[1] && !fail_sync[1]) begin
            state <= ACTIVE;
          end else if (fail_sync[1] || count >= deskew_timeout) begin
            state <= FAULT;
            fault <= FAULT_DESKEW;
          end else begin
            count <= count + 16'd1;
          end
        end

        default: ;
      endcase

      // a reset request wins over every state
      if (soft_reset && state != RESET) begin
        state <= RESET;
        count <= '0;
      end
    end
  end

  // outputs
  // Every output is a flop, so that no decode glitch reaches the dividers or the other die. The
  // divider reset is released while the forwarded clock is stopped, so the word-clock logic behind
  // the dividers can leave reset on the same release without a synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divider_reset <= 1'b1;
      clock_hold    <= 1'b1;
      ready         <= 1'b0;
      calibrated    <= 1'b0;
      deskew_enable <= 1'b0;
      active        <= 1'b0;
    end else begin
      divider_reset <= state == RESET;
      clock_hold    <= state == RESET || state == RELEASE || state == WAIT_CLOCK
                       || (state == FAULT && fault == FAULT_NO_CLOCK);
      ready         <= state != RESET && state != RELEASE;
      calibrated    <= cal_passed && state != RESET && state != RELEASE;
      deskew_enable <= state == DESKEW;
      active        <= state == ACTIVE;
    end
  end

  assign state_code = state;

endmodule
