module port_rx #(
  parameter int LANES = 16
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    valid,
  input  logic [LANES-1:0][31:0]  lo,
  input  logic [LANES-1:0][31:0]  mid,
  input  logic [LANES-1:0][31:0]  hi,
  input  logic [3:0]              gain_shift,
  input  logic                    deskew_start,
  output logic                    deskew_done,
  output logic                    deskew_fail,
  output logic [LANES-1:0][4:0]   delay,
  output logic [LANES-1:0]        out_valid,
  output logic [LANES-1:0][15:0]  out_word,
  output logic [LANES-1:0]        checker_locked,
  output logic [LANES-1:0][31:0]  checker_errors,
  output logic [LANES-1:0][7:0]   overlaps
);

  logic                   search;
  logic [LANES-1:0]       found;
  logic [LANES-1:0][11:0] position;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic        bits_valid;
    logic [16:0] bits;
    logic [4:0]  count;
    logic        word_valid;
    logic [15:0] word;

    rx_phase phase (
      .clk(clk), .rst_n(rst_n), .valid(valid),
      .lo(lo[lane]), .mid(mid[lane]), .hi(hi[lane]),
      .gain_shift(gain_shift), .correction(24'sd0), .hold(1'b0),
      .locked(), .bits_valid(bits_valid), .bits(bits), .count(count),
      .zeros(), .average(), .pick()
    );

    rx_elastic elastic (
      .clk(clk), .rst_n(rst_n),
      .bits_valid(bits_valid), .bits(bits), .count(count),
      .word_valid(word_valid), .word(word),
      .level(), .overlap(), .overlaps(overlaps[lane])
    );

    rx_deskew deskew (
      .clk(clk), .rst_n(rst_n),
      .word_valid(word_valid), .word(word),
      .search(search), .delay(delay[lane]),
      .found(found[lane]), .position(position[lane]),
      .out_valid(out_valid[lane]), .out_word(out_word[lane])
    );

    prbs7_chk prbs_check (
      .clk(clk), .rst_n(rst_n),
      .valid(out_valid[lane]), .word(out_word[lane]),
      .restart(!deskew_done),
      .locked(checker_locked[lane]), .errors(checker_errors[lane]), .words_checked()
    );
  end

  rx_deskew_control #(.LANES(LANES)) control (
    .clk(clk), .rst_n(rst_n),
    .start(deskew_start), .found(found), .position(position),
    .search(search), .delay(delay), .done(deskew_done), .fail(deskew_fail)
  );

endmodule
