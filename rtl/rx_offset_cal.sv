module rx_offset_cal #(
  parameter int FLUSH_WORDS = 4
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic [7:0]      settle_clocks,
  input  logic [15:0]     timeout_clocks,

  input  logic            word_clk,
  input  logic            word_rst_n,
  input  logic            word_valid,
  input  logic [31:0]     word_lo,
  input  logic [31:0]     word_mid,
  input  logic [31:0]     word_hi,

  output logic            sel_lo,
  output logic            sel_mid,
  output logic            sel_hi,
  output logic [3:0][5:0] trim_lo,
  output logic [3:0][5:0] trim_mid,
  output logic [3:0][5:0] trim_hi,
  output logic [11:0]     comparator_done,
  output logic [11:0]     comparator_fail,
  output logic            busy,
  output logic            done,
  output logic            failed,
  output logic            timed_out
);

  localparam logic [5:0] CODE_MAX = 6'd31;
  localparam logic [5:0] CODE_MIN = 6'd32;

  typedef enum logic [2:0] {IDLE, SETTLE, REQUEST, COLLECT, FINISH} state_t;

  // comparator n sits at tap n / 4 and phase n % 4 (I, Q, IB, QB)
  state_t           state;
  logic [2:0]       select;
  logic [1:0]       tap;
  logic [7:0]       settle_count;
  logic [15:0]      elapsed;
  logic [11:0][5:0] code;
  logic [11:0]      stepped;
  logic [11:0]      last_up;
  logic [11:0]      finished;
  logic [11:0]      fail;
  logic             request;
  logic [1:0]       ack_sync;
  logic [11:0]      vote;

  // decision gathering, word clock
  logic [1:0]       request_sync;
  logic             collecting;
  logic             target;
  logic [2:0]       flush_count;
  logic [1:0]       word_count;
  logic [11:0][5:0] ones;
  logic [11:0][5:0] ones_next;
  logic             ack;

  function automatic logic [3:0] phase_ones(input logic [31:0] word, input int phase);
    logic [3:0] sum;
    sum = '0;
    for (int k = 0; k < 8; k++)
      sum = sum + {3'b000, word[4 * k + phase]};
    return sum;
  endfunction

  always_comb begin
    for (int phase = 0; phase < 4; phase++) begin
      ones_next[phase]     = ones[phase]     + {2'b00, phase_ones(word_lo, phase)};
      ones_next[4 + phase] = ones[4 + phase] + {2'b00, phase_ones(word_mid, phase)};
      ones_next[8 + phase] = ones[8 + phase] + {2'b00, phase_ones(word_hi, phase)};
    end
  end

  // The first words after a request were decided before the new codes reached the comparators
  // and are still in the demux and deserialiser, so they are dropped.
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      request_sync <= '0;
      collecting   <= 1'b0;
      target       <= 1'b0;
      flush_count  <= '0;
      word_count   <= '0;
      ones         <= '0;
      vote         <= '0;
      ack          <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};

      if (!collecting) begin
        if (request_sync[1] != ack) begin
          collecting  <= 1'b1;
          target      <= request_sync[1];
          flush_count <= 3'(FLUSH_WORDS);
          word_count  <= '0;
          ones        <= '0;
        end
      end else if (word_valid) begin
        if (flush_count != 0) begin
          flush_count <= flush_count - 3'd1;
        end else begin
          ones       <= ones_next;
          word_count <= word_count + 2'd1;
          if (word_count == 2'd3) begin
            for (int n = 0; n < 12; n++)
              vote[n] <= ones_next[n] > 6'd16;
            ack        <= target;
            collecting <= 1'b0;
          end
        end
      end
    end
  end

  // one step of the four comparators at the selected tap
  logic [3:0]      up;
  logic [3:0]      toggled;
  logic [3:0]      at_end;
  logic [3:0]      moves;
  logic [3:0]      tap_finished;
  logic [3:0][5:0] current;

  always_comb begin
    for (int phase = 0; phase < 4; phase++) begin
      current[phase] = code[4 * tap + phase];
      up[phase]      = vote[4 * tap + phase];
      toggled[phase] = !finished[4 * tap + phase] && stepped[4 * tap + phase]
                       && up[phase] != last_up[4 * tap + phase];
      at_end[phase]  = !finished[4 * tap + phase] && !toggled[phase]
                       && current[phase] == (up[phase] ? CODE_MAX : CODE_MIN);
      moves[phase]   = !finished[4 * tap + phase] && !toggled[phase] && !at_end[phase];
      tap_finished[phase] = finished[4 * tap + phase] || toggled[phase] || at_end[phase];
    end
  end

  // trim search, core clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      select       <= '0;
      settle_count <= '0;
      elapsed      <= '0;
      code         <= '0;
      stepped      <= '0;
      last_up      <= '0;
      finished     <= '0;
      fail         <= '0;
      request      <= 1'b0;
      ack_sync     <= '0;
      done         <= 1'b0;
      timed_out    <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], ack};

      if (state != IDLE && state != FINISH)
        elapsed <= elapsed + 16'd1;

      case (state)
        IDLE, FINISH: ;

        SETTLE: begin
          if (settle_count >= settle_clocks)
            state <= REQUEST;
          else
            settle_count <= settle_count + 8'd1;
        end

        REQUEST: begin
          if (ack_sync[1] == request) begin
            request <= ~request;
            state   <= COLLECT;
          end
        end

        // the votes are held from the ack until the next request
        COLLECT: begin
          if (ack_sync[1] == request) begin
            for (int phase = 0; phase < 4; phase++) begin
              if (toggled[phase] || at_end[phase])
                finished[4 * tap + phase] <= 1'b1;
              if (at_end[phase])
                fail[4 * tap + phase] <= 1'b1;
              if (moves[phase]) begin
                code[4 * tap + phase]    <= up[phase] ? current[phase] + 6'd1 : current[phase] - 6'd1;
                last_up[4 * tap + phase] <= up[phase];
                stepped[4 * tap + phase] <= 1'b1;
              end
            end

            if (&tap_finished) begin
              if (select[2]) begin
                state  <= FINISH;
                select <= '0;
                done   <= 1'b1;
              end else begin
                select       <= select << 1;
                settle_count <= '0;
                state        <= SETTLE;
              end
            end else begin
              state <= REQUEST;
            end
          end
        end

        default: state <= IDLE;
      endcase

      // time-out ends the whole search, and every comparator still open fails
      if (state != IDLE && state != FINISH && elapsed >= timeout_clocks) begin
        state     <= FINISH;
        select    <= '0;
        done      <= 1'b1;
        timed_out <= 1'b1;
        finished  <= '1;
        fail      <= fail | ~finished;
      end

      // a start restarts the search from any state
      if (start) begin
        state        <= SETTLE;
        select       <= 3'b001;
        settle_count <= '0;
        elapsed      <= '0;
        code         <= '0;
        stepped      <= '0;
        last_up      <= '0;
        finished     <= '0;
        fail         <= '0;
        done         <= 1'b0;
        timed_out    <= 1'b0;
      end
    end
  end

  // outputs
  assign tap     = select[2] ? 2'd2 : select[1] ? 2'd1 : 2'd0;
  assign busy    = state != IDLE && state != FINISH;
  assign sel_lo  = select[0];
  assign sel_mid = select[1];
  assign sel_hi  = select[2];

  assign comparator_done = finished;
  assign comparator_fail = fail;
  assign failed          = |fail;

  always_comb begin
    for (int phase = 0; phase < 4; phase++) begin
      trim_lo[phase]  = code[phase];
      trim_mid[phase] = code[4 + phase];
      trim_hi[phase]  = code[8 + phase];
    end
  end

endmodule
