module phy_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        address,
  input  logic              write,
  input  logic [15:0]       write_data,
  output logic [15:0]       read_data,

  // configuration
  output logic              soft_reset,
  output logic              trim_override,
  output logic [7:0]        settle_clocks,
  output logic [15:0]       cal_timeout,
  output logic [7:0]        reset_clocks,
  output logic [15:0]       clock_timeout,
  output logic [15:0]       train_words,
  output logic [15:0]       deskew_timeout,
  output logic [3:0]        gain_shift,
  output logic [15:0]       correction,
  output logic [11:0][5:0]  trim_manual,

  // core-clock status
  input  logic              ready,
  input  logic              calibrated,
  input  logic              active,
  input  logic [2:0]        state_code,
  input  logic [2:0]        fault,
  input  logic              cal_done,
  input  logic              cal_timed_out,
  input  logic [11:0]       cal_fail,
  input  logic [11:0][5:0]  trim_found,

  // word-clock status
  input  logic              word_clk,
  input  logic              word_rst_n,
  input  logic              phase_locked,
  input  logic [15:0]       phase,
  input  logic              deskew_found,
  input  logic [4:0]        deskew_delay,
  input  logic              prbs_locked,
  input  logic [31:0]       errors
);

  localparam logic [5:0] CONTROL        = 6'h00;
  localparam logic [5:0] SETTLE         = 6'h01;
  localparam logic [5:0] CAL_TIMEOUT    = 6'h02;
  localparam logic [5:0] RESET_CLOCKS   = 6'h03;
  localparam logic [5:0] CLOCK_TIMEOUT  = 6'h04;
  localparam logic [5:0] TRAIN_WORDS    = 6'h05;
  localparam logic [5:0] DESKEW_TIMEOUT = 6'h06;
  localparam logic [5:0] GAIN           = 6'h07;
  localparam logic [5:0] CORRECTION     = 6'h08;
  localparam logic [5:0] STATUS         = 6'h09;
  localparam logic [5:0] CAL_FAIL       = 6'h0a;
  localparam logic [5:0] PHASE          = 6'h0b;
  localparam logic [5:0] DESKEW         = 6'h0c;
  localparam logic [5:0] ERRORS_LOW     = 6'h0d;
  localparam logic [5:0] ERRORS_HIGH    = 6'h0e;
  localparam logic [5:0] TRIM           = 6'h10;

  // word-clock snapshot
  // The status is copied every eighth word and held, and the core side takes the copy a few
  // clocks after the toggle, while it cannot change.
  logic [2:0]  snapshot_count;
  logic        snapshot_toggle;
  logic [55:0] snapshot;

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      snapshot_count  <= '0;
      snapshot_toggle <= 1'b0;
      snapshot        <= '0;
    end else begin
      snapshot_count <= snapshot_count + 3'd1;
      if (snapshot_count == 3'd7) begin
        snapshot        <= {phase_locked, prbs_locked, deskew_found, deskew_delay, phase, errors};
        snapshot_toggle <= ~snapshot_toggle;
      end
    end
  end

  logic [2:0]  toggle_sync;
  logic [55:0] status;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      status      <= '0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], snapshot_toggle};
      if (toggle_sync[2] != toggle_sync[1])
        status <= snapshot;
    end
  end

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      soft_reset     <= 1'b0;
      trim_override  <= 1'b0;
      settle_clocks  <= 8'd16;
      cal_timeout    <= 16'd4096;
      reset_clocks   <= 8'd32;
      clock_timeout  <= 16'd1024;
      train_words    <= 16'd1024;
      deskew_timeout <= 16'd1024;
      gain_shift     <= 4'd3;
      correction     <= 16'd2296;
      trim_manual    <= '0;
    end else if (write) begin
      case (address)
        CONTROL:        {trim_override, soft_reset} <= write_data[1:0];
        SETTLE:         settle_clocks  <= write_data[7:0];
        CAL_TIMEOUT:    cal_timeout    <= write_data;
        RESET_CLOCKS:   reset_clocks   <= write_data[7:0];
        CLOCK_TIMEOUT:  clock_timeout  <= write_data;
        TRAIN_WORDS:    train_words    <= write_data;
        DESKEW_TIMEOUT: deskew_timeout <= write_data;
        GAIN:           gain_shift     <= write_data[3:0];
        CORRECTION:     correction     <= write_data;
        default:
          if (address >= TRIM && address < TRIM + 6'd12)
            trim_manual[address - TRIM] <= write_data[13:8];
      endcase
    end
  end

  // reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CONTROL:        read_data <= {14'd0, trim_override, soft_reset};
        SETTLE:         read_data <= {8'd0, settle_clocks};
        CAL_TIMEOUT:    read_data <= cal_timeout;
        RESET_CLOCKS:   read_data <= {8'd0, reset_clocks};
        CLOCK_TIMEOUT:  read_data <= clock_timeout;
        TRAIN_WORDS:    read_data <= train_words;
        DESKEW_TIMEOUT: read_data <= deskew_timeout;
        GAIN:           read_data <= {12'd0, gain_shift};
        CORRECTION:     read_data <= correction;
        STATUS:         read_data <= {2'd0, status[55:53], cal_timed_out, cal_done, fault, state_code,
                                      active, calibrated, ready};
        CAL_FAIL:       read_data <= {4'd0, cal_fail};
        PHASE:          read_data <= status[47:32];
        DESKEW:         read_data <= {status[53], 10'd0, status[52:48]};
        ERRORS_LOW:     read_data <= status[15:0];
        ERRORS_HIGH:    read_data <= status[31:16];
        default:
          if (address >= TRIM && address < TRIM + 6'd12)
            read_data <= {cal_fail[address - TRIM], 1'b0, trim_manual[address - TRIM],
                          2'd0, trim_found[address - TRIM]};
          else
            read_data <= '0;
      endcase
    end
  end

endmodule
