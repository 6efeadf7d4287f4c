module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);

  // the word holds the next 16 bits, bit 0 first in time
  logic [6:0] state;
  logic [6:0] state_next;

  always_comb begin
    state_next = state;
    for (int i = 0; i < 16; i++) begin
      word[i] = state_next[6];
      state_next = {state_next[5:0], state_next[6] ^ state_next[5]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (advance)
      state <= state_next;
  end

endmodule
