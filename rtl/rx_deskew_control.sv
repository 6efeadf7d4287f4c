module rx_deskew_control #(
  parameter int LANES = 16,
  parameter int TIMEOUT_WORDS = 128,
  parameter int RETRIES = 3
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [LANES-1:0]       found,
  input  logic [LANES-1:0][11:0] position,
  output logic                   search,
  output logic [LANES-1:0][4:0]  delay,
  output logic                   done,
  output logic                   fail
);

  typedef enum logic [1:0] {IDLE, SEARCH, PAUSE, DONE} state_t;

  state_t     state;
  logic [7:0] waited;
  logic [1:0] tries;

  // latest and earliest marker
  logic [11:0] latest;
  logic [11:0] earliest;
  logic [11:0] target;

  always_comb begin
    latest = position[0];
    earliest = position[0];
    for (int lane = 1; lane < LANES; lane++) begin
      if (position[lane] > latest)
        latest = position[lane];
      if (position[lane] < earliest)
        earliest = position[lane];
    end
    target = (latest + 12'd15) & ~12'd15;
  end

  assign search = state == SEARCH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      waited <= '0;
      tries <= '0;
      delay <= '0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state <= SEARCH;
            waited <= '0;
            tries <= '0;
            done <= 1'b0;
            fail <= 1'b0;
          end
        end
        SEARCH: begin
          waited <= waited + 8'd1;
          // lanes more than a word apart saw different markers, and the search starts again
          if (&found) begin
            if (latest - earliest <= 12'd16) begin
              for (int lane = 0; lane < LANES; lane++)
                delay[lane] <= 5'(target - position[lane]);
              state <= DONE;
              done <= 1'b1;
            end else
              state <= PAUSE;
          end else if (waited == 8'(TIMEOUT_WORDS - 1))
            state <= PAUSE;
        end
        PAUSE: begin
          waited <= '0;
          if (tries == 2'(RETRIES - 1)) begin
            state <= DONE;
            fail <= 1'b1;
          end else begin
            tries <= tries + 2'd1;
            state <= SEARCH;
          end
        end
        default: begin
          if (!start)
            state <= IDLE;
        end
      endcase
    end
  end

endmodule
