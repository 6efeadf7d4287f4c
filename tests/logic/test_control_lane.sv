`timescale 1ns/1ps

module control_lane_bench #(
  parameter int    TX_TRAIN_WORDS = 512,
  parameter real   CORE_PERIOD = 16.3,
  parameter real   FLIGHT = 0.35
) (
  input  logic            tx_rst_n,
  input  logic            rst_n,
  input  logic            tx_payload_select,
  input  logic [7:0]      demux_lo,
  input  logic [7:0]      demux_mid,
  input  logic [7:0]      demux_hi,
  input  logic [5:0]      reg_address,
  input  logic            reg_write,
  input  logic [15:0]     reg_write_data,
  output logic [15:0]     reg_read_data,
  output logic            core_clk,
  output logic            rx_clk,
  output logic [3:0]      block,
  output logic            block_driven,
  output logic [3:0]      tx_phase,
  output logic [1:0]      divider_state
);

  // transmit clocks
  logic       clk1g = 1'b0;
  logic [3:0] tx_count = 4'd0;
  logic       tx_clk;
  logic       tx_word_clk;

  always #0.5 clk1g = ~clk1g;
  always @(posedge clk1g) tx_count <= tx_count + 4'd1;
  assign tx_clk      = tx_count[1];
  assign tx_word_clk = tx_count[3];
  assign tx_phase    = tx_count;

  initial core_clk = 1'b0;
  always #(CORE_PERIOD / 2) core_clk = ~core_clk;

  // lane logic, flash decisions from the testbench
  logic [3:0]      tx_b;
  logic            tx_clock_gate_en;
  logic            tx_driver_en;
  logic            divider_reset;
  logic            clock_hold;
  logic            ready;
  logic            calibrated;
  logic            sel_lo, sel_mid, sel_hi;
  logic [3:0][5:0] trim_lo, trim_mid, trim_hi;
  logic            rx_word_clk;
  logic            rx_word_valid;
  logic [15:0]     rx_word;

  phy_lane #(.TX_TRAIN_WORDS(TX_TRAIN_WORDS)) lane (
    .tx_clk(tx_clk),
    .tx_word_clk(tx_word_clk),
    .tx_rst_n(tx_rst_n),
    .tx_ready(ready),
    .tx_calibrated(calibrated),
    .tx_payload_select(tx_payload_select),
    .tx_payload(16'd0),
    .tx_b(tx_b),
    .tx_clock_gate_en(tx_clock_gate_en),
    .tx_driver_en(tx_driver_en),
    .core_clk(core_clk),
    .rst_n(rst_n),
    .rx_clk(rx_clk),
    .demux_lo(demux_lo),
    .demux_mid(demux_mid),
    .demux_hi(demux_hi),
    .divider_reset(divider_reset),
    .clock_hold(clock_hold),
    .ready(ready),
    .calibrated(calibrated),
    .sel_lo(sel_lo),
    .sel_mid(sel_mid),
    .sel_hi(sel_hi),
    .trim_lo(trim_lo),
    .trim_mid(trim_mid),
    .trim_hi(trim_hi),
    .rx_word_clk(rx_word_clk),
    .rx_word_valid(rx_word_valid),
    .rx_word(rx_word),
    .reg_address(reg_address),
    .reg_write(reg_write),
    .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data)
  );

  // mux, clock gate and flight
  // tx_b changes as tx_count becomes 2, 6, 10 and 14, and its bit 0 leaves first
  logic gate_open = 1'b0;
  logic forwarded;
  logic serial;
  logic received_clock;
  logic received_bit;
  logic received_driven;

  always @(clk1g or tx_clock_gate_en)
    if (!clk1g) gate_open = tx_clock_gate_en;

  assign forwarded = clk1g & gate_open;
  assign serial    = tx_b[2'(tx_count - 4'd2)];

  assign #(FLIGHT) received_clock  = forwarded;
  assign #(FLIGHT) received_bit    = serial;
  assign #(FLIGHT) received_driven = tx_driver_en;

  // receive dividers with their level reset
  logic [1:0] divider = 2'd0;
  logic [2:0] recent;

  always @(posedge received_clock or posedge divider_reset)
    if (divider_reset) divider <= 2'd0;
    else divider <= divider + 2'd1;

  assign rx_clk        = divider[1];
  assign divider_state = divider;

  // bits in flight, four to a divider cycle
  always @(negedge received_clock or posedge divider_reset)
    if (divider_reset) begin
      recent       <= '0;
      block        <= '0;
      block_driven <= 1'b0;
    end else begin
      recent <= {received_bit, recent[2:1]};
      if (divider == 2'd0) begin
        block        <= {received_bit, recent};
        block_driven <= received_driven;
      end
    end

endmodule
