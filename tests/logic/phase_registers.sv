module phase_registers (
  input  logic        core_clk,
  input  logic        rst_n,
  input  logic [5:0]  address,
  input  logic        write,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  input  logic        clk,
  input  logic        word_rst_n,
  input  logic        valid,
  input  logic [31:0] lo,
  input  logic [31:0] mid,
  input  logic [31:0] hi,
  output logic        locked,
  output logic        bits_valid,
  output logic [16:0] bits,
  output logic [4:0]  count,
  output logic        zeros,
  output logic [29:0] average,
  output logic [6:0]  pick
);

  logic [3:0]  gain_shift;
  logic [15:0] correction;

  // gain and correction reach rx_phase as phy_lane connects them
  phy_regs registers (
    .clk(core_clk), .rst_n(rst_n),
    .address(address), .write(write), .write_data(write_data), .read_data(read_data),
    .soft_reset(), .trim_override(), .settle_clocks(), .cal_timeout(), .reset_clocks(), .clock_timeout(),
    .train_words(), .deskew_timeout(), .gain_shift(gain_shift), .correction(correction), .trim_manual(),
    .ready(1'b0), .calibrated(1'b0), .active(1'b0), .state_code(3'd0), .fault(3'd0),
    .cal_done(1'b0), .cal_timed_out(1'b0), .cal_fail(12'd0), .trim_found('0),
    .word_clk(clk), .word_rst_n(word_rst_n), .phase_locked(locked), .phase(average[29:14]),
    .deskew_found(1'b0), .deskew_delay(5'd0), .prbs_locked(1'b0), .errors(32'd0)
  );

  rx_phase phase (
    .clk(clk), .rst_n(word_rst_n), .valid(valid),
    .lo(lo), .mid(mid), .hi(hi),
    .gain_shift(gain_shift), .correction({correction, 8'd0}), .hold(1'b0),
    .locked(locked), .bits_valid(bits_valid), .bits(bits), .count(count),
    .zeros(zeros), .average(average), .pick(pick)
  );

endmodule
