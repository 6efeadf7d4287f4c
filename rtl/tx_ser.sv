module tx_ser #(
  parameter logic [6:0]  SEED = 7'h7f,
  parameter logic [15:0] MARKER = 16'h00ff,
  parameter int          MARKER_PERIOD = 32
) (
  input  logic        clk,
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic [15:0] payload,
  input  logic        clock_enable,
  output logic [3:0]  b,
  output logic        clock_gate_en
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] TRAIN = 2'd1;
  localparam logic [1:0] PRBS = 2'd2;
  localparam logic [1:0] PAYLOAD = 2'd3;

  logic [15:0] sequence_word;
  logic        advance;
  logic        marker_due;
  logic [$clog2(MARKER_PERIOD)-1:0] marker_count;
  logic [15:0] word;
  logic        gate_request;

  // word selection, word clock
  assign marker_due = mode == TRAIN && marker_count == 0;
  assign advance = (mode == TRAIN && !marker_due) || mode == PRBS;

  prbs7_gen #(.SEED(SEED)) generator (
    .clk(word_clk),
    .rst_n(rst_n),
    .advance(advance),
    .word(sequence_word)
  );

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      gate_request <= 1'b0;
      marker_count <= '0;
    end else begin
      case (mode)
        TRAIN:   word <= marker_due ? MARKER : sequence_word;
        PRBS:    word <= sequence_word;
        PAYLOAD: word <= payload;
        default: word <= '0;
      endcase
      marker_count <= mode == TRAIN ? marker_count + 1'b1 : '0;
      gate_request <= clock_enable;
    end
  end

  // word phase, 250 MHz clock
  // word_clk is sampled on the falling edge of clk because both clocks rise together, so each word
  // is loaded one clk cycle after it changed
  logic        word_level;
  logic        word_level_last;
  logic        load;
  logic [11:0] shift;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      word_level <= 1'b0;
    else
      word_level <= word_clk;
  end

  assign load = word_level && !word_level_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_level_last <= 1'b0;
      shift <= '0;
      b <= '0;
      clock_gate_en <= 1'b0;
    end else begin
      word_level_last <= word_level;
      if (load) begin
        b <= word[3:0];
        shift <= word[15:4];
        clock_gate_en <= gate_request;
      end else begin
        b <= shift[3:0];
        shift <= {4'd0, shift[11:4]};
      end
    end
  end

endmodule
