module rx_deser (
  input  logic        clk,
  input  logic        rst_n,
  // bit 4 * half + phase, phases I, Q, IB, QB, so the bits run in time from 0 to 7
  input  logic [7:0]  demux_lo,
  input  logic [7:0]  demux_mid,
  input  logic [7:0]  demux_hi,
  output logic        word_clk,
  output logic        word_valid,
  output logic [31:0] word_lo,
  output logic [31:0] word_mid,
  output logic [31:0] word_hi
);

  logic [7:0] retimed_lo, retimed_mid, retimed_hi;
  logic       retimed_valid;
  logic [1:0] slot;
  logic [23:0] gathered_lo, gathered_mid, gathered_hi;

  // retiming, then four sets a word
  // the word changes as word_clk falls, half a word before the edge that takes it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      retimed_lo <= '0;
      retimed_mid <= '0;
      retimed_hi <= '0;
      retimed_valid <= 1'b0;
      slot <= '0;
      gathered_lo <= '0;
      gathered_mid <= '0;
      gathered_hi <= '0;
      word_lo <= '0;
      word_mid <= '0;
      word_hi <= '0;
      word_valid <= 1'b0;
    end else begin
      retimed_lo <= demux_lo;
      retimed_mid <= demux_mid;
      retimed_hi <= demux_hi;
      retimed_valid <= 1'b1;
      if (retimed_valid) begin
        slot <= slot + 2'd1;
        gathered_lo <= {retimed_lo, gathered_lo[23:8]};
        gathered_mid <= {retimed_mid, gathered_mid[23:8]};
        gathered_hi <= {retimed_hi, gathered_hi[23:8]};
        if (slot == 2'd3) begin
          word_lo <= {retimed_lo, gathered_lo};
          word_mid <= {retimed_mid, gathered_mid};
          word_hi <= {retimed_hi, gathered_hi};
          word_valid <= 1'b1;
        end
      end
    end
  end

  assign word_clk = slot[1];

endmodule
