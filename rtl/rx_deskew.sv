module rx_deskew #(
  parameter logic [15:0] MARKER = 16'h00ff
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic [15:0] word,
  input  logic        search,
  input  logic [4:0]  delay,
  output logic        found,
  output logic [11:0] position,
  output logic        out_valid,
  output logic [15:0] out_word
);

  // history, the oldest bit lowest
  logic [47:0] history;
  logic [2:0]  history_valid;
  logic [47:0] joined;

  assign joined = {word, history[47:16]};

  // marker search over the last two words
  // position counts bits from the rise of search, the same on every lane of the port
  logic [7:0]  words_searched;
  logic        seen;
  logic [3:0]  offset;

  always_comb begin
    seen = 1'b0;
    offset = '0;
    for (int o = 15; o >= 0; o--) begin
      if (joined[16 + o +: 16] == MARKER) begin
        seen = 1'b1;
        offset = 4'(o);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      history_valid <= '0;
      words_searched <= '0;
      found <= 1'b0;
      position <= '0;
      out_word <= '0;
      out_valid <= 1'b0;
    end else begin
      history <= joined;
      history_valid <= {word_valid, history_valid[2:1]};

      if (!search) begin
        words_searched <= '0;
        found <= 1'b0;
      end else begin
        if (words_searched != 8'hff)
          words_searched <= words_searched + 8'd1;
        if (!found && seen && history_valid[2] && word_valid && words_searched != 0) begin
          found <= 1'b1;
          position <= {words_searched - 8'd1, offset};
        end
      end

      // each bit leaves delay bits after it arrived
      out_word <= joined[32 - delay +: 16];
      out_valid <= delay > 5'd16 ? history_valid[1] : delay != 0 ? history_valid[2] : word_valid;
    end
  end

endmodule
