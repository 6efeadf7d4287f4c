module prbs7_chk #(
  parameter logic [15:0] MARKER = 16'h00ff
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [15:0] word,
  input  logic        restart,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] words_checked
);

  // history of the last seven bits, bit 0 the latest
  logic [6:0] history;
  logic [6:0] history_next;
  logic [4:0] mismatches;
  logic [1:0] good_words;
  logic [1:0] bad_words;
  logic       checked;

  // idle and marker words carry no sequence
  assign checked = valid && word != 16'h0000 && word != MARKER;

  // a locked checker runs on its own prediction, so that one wrong bit counts once
  always_comb begin
    logic predicted;
    history_next = history;
    mismatches = '0;
    for (int i = 0; i < 16; i++) begin
      predicted = history_next[6] ^ history_next[5];
      mismatches = mismatches + {4'd0, predicted != word[i]};
      history_next = {history_next[5:0], locked ? predicted : word[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      locked <= 1'b0;
      good_words <= '0;
      bad_words <= '0;
      errors <= '0;
      words_checked <= '0;
    end else if (restart) begin
      locked <= 1'b0;
      good_words <= '0;
      bad_words <= '0;
    end else if (checked) begin
      history <= history_next;
      if (!locked) begin
        good_words <= mismatches == 0 ? good_words + 2'd1 : 2'd0;
        if (mismatches == 0 && good_words == 2'd1)
          locked <= 1'b1;
        bad_words <= '0;
      end else begin
        if (errors != 32'hffff_ffff)
          errors <= errors + {27'd0, mismatches};
        words_checked <= words_checked + 32'd1;

        // more than four wrong bits in four words running means the sequence was lost
        bad_words <= mismatches > 5'd4 ? bad_words + 2'd1 : 2'd0;
        if (mismatches > 5'd4 && bad_words == 2'd3) begin
          locked <= 1'b0;
          good_words <= '0;
        end
      end
    end
  end

endmodule
