module tx_seq #(
  parameter int TRAIN_WORDS = 2048
) (
  input  logic       word_clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       calibrated,
  input  logic       payload_select,
  output logic       clock_enable,
  output logic       driver_enable,
  output logic [1:0] mode
);

  localparam logic [1:0] IDLE    = 2'd0;
  localparam logic [1:0] TRAIN   = 2'd1;
  localparam logic [1:0] PRBS    = 2'd2;
  localparam logic [1:0] PAYLOAD = 2'd3;

  // sideband synchronisers
  logic [1:0] ready_sync;
  logic [1:0] calibrated_sync;

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_sync      <= '0;
      calibrated_sync <= '0;
    end else begin
      ready_sync      <= {ready_sync[0], ready};
      calibrated_sync <= {calibrated_sync[0], calibrated};
    end
  end

  // clock, driver and pattern
  // tx_ser takes clock_enable at the next word boundary, so the forwarded clock starts and
  // stops on whole words
  logic [$clog2(TRAIN_WORDS + 1)-1:0] trained;

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_enable  <= 1'b0;
      driver_enable <= 1'b0;
      mode          <= IDLE;
      trained       <= '0;
    end else begin
      clock_enable  <= ready_sync[1];
      driver_enable <= ready_sync[1] && calibrated_sync[1];

      if (!(ready_sync[1] && calibrated_sync[1])) begin
        mode    <= IDLE;
        trained <= '0;
      end else if (trained < TRAIN_WORDS) begin
        mode    <= TRAIN;
        trained <= trained + 1'b1;
      end else begin
        mode <= payload_select ? PAYLOAD : PRBS;
      end
    end
  end

endmodule
