module data_chain (
  input  logic        tx_clk,
  input  logic        tx_word_clk,
  input  logic        rst_n,
  input  logic [1:0]  tx_mode,
  output logic [3:0]  tx_b,
  input  logic        rx_clk,
  input  logic [7:0]  demux_lo,
  input  logic [7:0]  demux_mid,
  input  logic [7:0]  demux_hi,
  output logic        phase_locked,
  output logic        checker_locked,
  output logic [31:0] checker_errors,
  output logic [31:0] words_checked,
  output logic [7:0]  overlaps
);

  tx_ser serialiser (
    .clk(tx_clk), .word_clk(tx_word_clk), .rst_n(rst_n),
    .mode(tx_mode), .payload(16'd0), .clock_enable(1'b1),
    .b(tx_b), .clock_gate_en()
  );

  logic        word_clk;
  logic        word_valid;
  logic [31:0] word_lo, word_mid, word_hi;
  logic        bits_valid;
  logic [16:0] bits;
  logic [4:0]  count;
  logic        elastic_valid;
  logic [15:0] elastic_word;

  rx_deser deserialiser (
    .clk(rx_clk), .rst_n(rst_n),
    .demux_lo(demux_lo), .demux_mid(demux_mid), .demux_hi(demux_hi),
    .word_clk(word_clk), .word_valid(word_valid),
    .word_lo(word_lo), .word_mid(word_mid), .word_hi(word_hi)
  );

  rx_phase phase (
    .clk(word_clk), .rst_n(rst_n), .valid(word_valid),
    .lo(word_lo), .mid(word_mid), .hi(word_hi),
    .gain_shift(4'd3), .correction(24'sd0), .hold(1'b0),
    .locked(phase_locked), .bits_valid(bits_valid), .bits(bits), .count(count),
    .zeros(), .average(), .pick()
  );

  rx_elastic elastic (
    .clk(word_clk), .rst_n(rst_n),
    .bits_valid(bits_valid), .bits(bits), .count(count),
    .word_valid(elastic_valid), .word(elastic_word),
    .level(), .overlap(), .overlaps(overlaps)
  );

  prbs7_chk prbs_check (
    .clk(word_clk), .rst_n(rst_n),
    .valid(elastic_valid), .word(elastic_word), .restart(1'b0),
    .locked(checker_locked), .errors(checker_errors), .words_checked(words_checked)
  );

endmodule
