module phy_lane #(
  parameter int TX_TRAIN_WORDS = 2048
) (
  // transmit die
  input  logic             tx_clk,
  input  logic             tx_word_clk,
  input  logic             tx_rst_n,
  input  logic             tx_ready,
  input  logic             tx_calibrated,
  input  logic             tx_payload_select,
  input  logic [15:0]      tx_payload,
  output logic [3:0]       tx_b,
  output logic             tx_clock_gate_en,
  output logic             tx_driver_en,

  // receive die
  input  logic             core_clk,
  input  logic             rst_n,
  input  logic             rx_clk,
  input  logic [7:0]       demux_lo,
  input  logic [7:0]       demux_mid,
  input  logic [7:0]       demux_hi,
  output logic             divider_reset,
  output logic             clock_hold,
  output logic             ready,
  output logic             calibrated,
  output logic             sel_lo,
  output logic             sel_mid,
  output logic             sel_hi,
  output logic [3:0][5:0]  trim_lo,
  output logic [3:0][5:0]  trim_mid,
  output logic [3:0][5:0]  trim_hi,
  output logic             rx_word_clk,
  output logic             rx_word_valid,
  output logic [15:0]      rx_word,

  // registers, core clock
  input  logic [5:0]       reg_address,
  input  logic             reg_write,
  input  logic [15:0]      reg_write_data,
  output logic [15:0]      reg_read_data
);

  // transmit
  logic [1:0] tx_mode;
  logic       tx_clock_enable;

  tx_seq #(.TRAIN_WORDS(TX_TRAIN_WORDS)) tx_sequencer (
    .word_clk(tx_word_clk),
    .rst_n(tx_rst_n),
    .ready(tx_ready),
    .calibrated(tx_calibrated),
    .payload_select(tx_payload_select),
    .clock_enable(tx_clock_enable),
    .driver_enable(tx_driver_en),
    .mode(tx_mode)
  );

  tx_ser serialiser (
    .clk(tx_clk),
    .word_clk(tx_word_clk),
    .rst_n(tx_rst_n),
    .mode(tx_mode),
    .payload(tx_payload),
    .clock_enable(tx_clock_enable),
    .b(tx_b),
    .clock_gate_en(tx_clock_gate_en)
  );

  // registers
  logic              soft_reset;
  logic              trim_override;
  logic [7:0]        settle_clocks;
  logic [15:0]       cal_timeout;
  logic [7:0]        reset_clocks;
  logic [15:0]       clock_timeout;
  logic [15:0]       train_words;
  logic [15:0]       deskew_timeout;
  logic [3:0]        gain_shift;
  logic [15:0]       correction;
  logic [11:0][5:0]  trim_manual;
  logic [11:0][5:0]  trim_found;

  // sequencer and calibration
  logic        cal_start;
  logic        cal_busy;
  logic        cal_done;
  logic        cal_failed;
  logic        cal_timed_out;
  logic [11:0] cal_finished;
  logic [11:0] cal_fail;
  logic [3:0][5:0] found_lo, found_mid, found_hi;
  logic        deskew_start;
  logic        deskew_done;
  logic        deskew_fail;
  logic        active;
  logic [2:0]  state_code;
  logic [2:0]  fault;
  logic        word_rst_n;
  logic        word_valid;
  logic [31:0] word_lo, word_mid, word_hi;

  // The divider reset is released only while the forwarded clock is stopped, so the logic behind
  // the dividers takes the same release as its reset without a synchroniser.
  assign word_rst_n = !divider_reset;

  phy_seq sequencer (
    .clk(core_clk),
    .rst_n(rst_n),
    .soft_reset(soft_reset),
    .reset_clocks(reset_clocks),
    .clock_timeout(clock_timeout),
    .train_words(train_words),
    .deskew_timeout(deskew_timeout),
    .word_clk(rx_word_clk),
    .word_rst_n(word_rst_n),
    .deskew_done(deskew_done),
    .deskew_fail(deskew_fail),
    .deskew_start(deskew_start),
    .cal_done(cal_done),
    .cal_failed(cal_failed),
    .cal_start(cal_start),
    .divider_reset(divider_reset),
    .clock_hold(clock_hold),
    .ready(ready),
    .calibrated(calibrated),
    .active(active),
    .state_code(state_code),
    .fault(fault)
  );

  rx_offset_cal calibration (
    .clk(core_clk),
    .rst_n(rst_n),
    .start(cal_start),
    .settle_clocks(settle_clocks),
    .timeout_clocks(cal_timeout),
    .word_clk(rx_word_clk),
    .word_rst_n(word_rst_n),
    .word_valid(word_valid),
    .word_lo(word_lo),
    .word_mid(word_mid),
    .word_hi(word_hi),
    .sel_lo(sel_lo),
    .sel_mid(sel_mid),
    .sel_hi(sel_hi),
    .trim_lo(found_lo),
    .trim_mid(found_mid),
    .trim_hi(found_hi),
    .comparator_done(cal_finished),
    .comparator_fail(cal_fail),
    .busy(cal_busy),
    .done(cal_done),
    .failed(cal_failed),
    .timed_out(cal_timed_out)
  );

  // trims
  always_comb begin
    for (int phase = 0; phase < 4; phase++) begin
      trim_found[phase]     = found_lo[phase];
      trim_found[4 + phase] = found_mid[phase];
      trim_found[8 + phase] = found_hi[phase];
      trim_lo[phase]  = trim_override ? trim_manual[phase]     : found_lo[phase];
      trim_mid[phase] = trim_override ? trim_manual[4 + phase] : found_mid[phase];
      trim_hi[phase]  = trim_override ? trim_manual[8 + phase] : found_hi[phase];
    end
  end

  // receive data path
  logic        phase_locked;
  logic [29:0] average;
  logic        bits_valid;
  logic [16:0] bits;
  logic [4:0]  bit_count;
  logic        elastic_valid;
  logic [15:0] elastic_word;
  logic        search;
  logic        found;
  logic [11:0] position;
  logic [4:0]  delay;
  logic        prbs_locked;
  logic [31:0] errors;

  rx_deser deserialiser (
    .clk(rx_clk),
    .rst_n(word_rst_n),
    .demux_lo(demux_lo),
    .demux_mid(demux_mid),
    .demux_hi(demux_hi),
    .word_clk(rx_word_clk),
    .word_valid(word_valid),
    .word_lo(word_lo),
    .word_mid(word_mid),
    .word_hi(word_hi)
  );

  rx_phase phase_recovery (
    .clk(rx_word_clk),
    .rst_n(word_rst_n),
    .valid(word_valid),
    .lo(word_lo),
    .mid(word_mid),
    .hi(word_hi),
    .gain_shift(gain_shift),
    .correction({correction, 8'd0}),
    .hold(1'b0),
    .locked(phase_locked),
    .bits_valid(bits_valid),
    .bits(bits),
    .count(bit_count),
    .zeros(),
    .average(average),
    .pick()
  );

  rx_elastic elastic (
    .clk(rx_word_clk),
    .rst_n(word_rst_n),
    .bits_valid(bits_valid),
    .bits(bits),
    .count(bit_count),
    .word_valid(elastic_valid),
    .word(elastic_word),
    .level(),
    .overlap(),
    .overlaps()
  );

  rx_deskew deskew (
    .clk(rx_word_clk),
    .rst_n(word_rst_n),
    .word_valid(elastic_valid),
    .word(elastic_word),
    .search(search),
    .delay(delay),
    .found(found),
    .position(position),
    .out_valid(rx_word_valid),
    .out_word(rx_word)
  );

  // a lane on its own aligns to itself
  rx_deskew_control #(.LANES(1)) deskew_control (
    .clk(rx_word_clk),
    .rst_n(word_rst_n),
    .start(deskew_start),
    .found(found),
    .position(position),
    .search(search),
    .delay(delay),
    .done(deskew_done),
    .fail(deskew_fail)
  );

  prbs7_chk prbs_check (
    .clk(rx_word_clk),
    .rst_n(word_rst_n),
    .valid(rx_word_valid),
    .word(rx_word),
    .restart(!deskew_done),
    .locked(prbs_locked),
    .errors(errors),
    .words_checked()
  );

  phy_regs registers (
    .clk(core_clk),
    .rst_n(rst_n),
    .address(reg_address),
    .write(reg_write),
    .write_data(reg_write_data),
    .read_data(reg_read_data),
    .soft_reset(soft_reset),
    .trim_override(trim_override),
    .settle_clocks(settle_clocks),
    .cal_timeout(cal_timeout),
    .reset_clocks(reset_clocks),
    .clock_timeout(clock_timeout),
    .train_words(train_words),
    .deskew_timeout(deskew_timeout),
    .gain_shift(gain_shift),
    .correction(correction),
    .trim_manual(trim_manual),
    .ready(ready),
    .calibrated(calibrated),
    .active(active),
    .state_code(state_code),
    .fault(fault),
    .cal_done(cal_done),
    .cal_timed_out(cal_timed_out),
    .cal_fail(cal_fail),
    .trim_found(trim_found),
    .word_clk(rx_word_clk),
    .word_rst_n(word_rst_n),
    .phase_locked(phase_locked),
    .phase(average[29:14]),
    .deskew_found(deskew_done),
    .deskew_delay(delay),
    .prbs_locked(prbs_locked),
    .errors(errors)
  );

endmodule
