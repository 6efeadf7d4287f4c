module rx_phase (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               valid,
  input  logic [31:0]        lo,
  input  logic [31:0]        mid,
  input  logic [31:0]        hi,
  input  logic [3:0]         gain_shift,
  input  logic signed [23:0] correction,
  input  logic               hold,
  output logic               locked,
  output logic               bits_valid,
  output logic [16:0]        bits,
  output logic [4:0]         count,
  output logic               zeros,
  output logic [29:0]        average,
  output logic [6:0]         pick
);

  // phase registers carry 24 fraction bits and 6 integer bits for every gain, of which gain shift g
  // uses the top 2g + 8, and every step clears the bits below them to equal the model's narrower
  // register exactly
  localparam int FRACTION = 24;
  localparam int WIDTH = FRACTION + 6;

  logic [3:0]       shift;
  logic [4:0]       unused;
  logic [4:0]       drift_shift;
  logic [WIDTH-1:0] low_mask;

  assign shift = gain_shift < 4'd2 ? 4'd2 : gain_shift > 4'd8 ? 4'd8 : gain_shift;
  assign unused = 5'd16 - {shift, 1'b0};
  assign drift_shift = {shift, 1'b0} + 5'd2;
  assign low_mask = ~((WIDTH'(1) << unused) - WIDTH'(1));

  // sample signs and magnitudes
  // a sample reads positive when two or more comparators read 1, and large at 0 or 3 of them
  logic        have_previous;
  logic [1:0]  previous_positive;
  logic        previous_big;
  logic [32:0] positive;
  logic [32:0] big;
  logic [31:0] crossing;

  always_comb begin
    logic [1:0] level;
    positive[0] = previous_positive[1];
    big[0] = previous_big;
    for (int j = 0; j < 32; j++) begin
      level = {1'b0, lo[j]} + {1'b0, mid[j]} + {1'b0, hi[j]};
      positive[j + 1] = level >= 2'd2;
      big[j + 1] = level == 2'd0 || level == 2'd3;
    end
    for (int s = 0; s < 32; s++)
      crossing[s] = positive[s] != positive[s + 1] && (s > 0 || have_previous);
  end

  // crossing estimates in eighths of a UI
  // pair s joins samples s - 1 and s of the word, and lies mu of the half UI past the first
  logic [2:0] eighths [32];
  logic [2:0] first_eighths;
  logic [5:0] estimates;
  logic [5:0] histogram [8];

  always_comb begin
    first_eighths = '0;
    estimates = '0;
    for (int v = 0; v < 8; v++)
      histogram[v] = '0;
    for (int s = 0; s < 32; s++) begin
      eighths[s] = (s % 2 == 0 ? 3'd4 : 3'd0) + 3'd2 + {2'd0, big[s]} - {2'd0, big[s + 1]};
      estimates = estimates + {5'd0, crossing[s]};
      for (int v = 0; v < 8; v++)
        histogram[v] = histogram[v] + {5'd0, crossing[s] && eighths[s] == 3'(v)};
    end
    for (int s = 31; s >= 0; s--)
      if (crossing[s])
        first_eighths = eighths[s];
  end

  // sum of the estimates' top bits for each top of the remainder
  // every error is a whole number of eighths plus the remainder below them, and the eight possible
  // sums are registered a word ahead so that the loop only selects one and its multiplies start from
  // registers, which keeps the loop short and synthesis quick
  logic signed [7:0] tops [8];

  always_comb begin
    logic [2:0] top;
    for (int h = 0; h < 8; h++) begin
      tops[h] = '0;
      for (int v = 0; v < 8; v++) begin
        top = 3'(v + h);
        tops[h] = tops[h] + $signed({2'd0, histogram[v]}) * $signed({{5{top[2]}}, top});
      end
    end
  end

  // first stage, registered a word ahead of the loop
  logic              staged;
  logic [33:0]       window;
  logic [5:0]        staged_estimates;
  logic [2:0]        staged_first;
  logic signed [7:0] staged_tops [8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      have_previous <= 1'b0;
      previous_positive <= '0;
      previous_big <= 1'b0;
      staged <= 1'b0;
      window <= '0;
      staged_estimates <= '0;
      staged_first <= '0;
      for (int h = 0; h < 8; h++)
        staged_tops[h] <= '0;
    end else begin
      staged <= valid;
      if (valid) begin
        have_previous <= 1'b1;
        previous_positive <= positive[32:31];
        previous_big <= big[32];
        window <= {positive[32:1], previous_positive};
        staged_estimates <= estimates;
        staged_first <= first_eighths;
        for (int h = 0; h < 8; h++)
          staged_tops[h] <= tops[h];
      end
    end
  end

  // the correction is given in 2^-24 UI and rounded to the register's own fraction bits, half to
  // even, as the model rounds it
  logic [WIDTH-1:0]   corrected;
  logic signed [23:0] correction_floor;
  logic [23:0]        correction_rest;
  logic [23:0]        correction_half;
  logic               correction_up;
  logic signed [23:0] correction_rounded;

  always_comb begin
    correction_floor = correction >>> unused;
    correction_rest = correction & ((24'd1 << unused) - 24'd1);
    correction_half = unused == 0 ? 24'd0 : 24'd1 << (unused - 5'd1);
    correction_up = unused != 0 && (correction_rest > correction_half
                                     || (correction_rest == correction_half && correction_floor[0]));
    correction_rounded = correction_floor + {23'd0, correction_up};
    corrected = WIDTH'(correction_rounded) << unused;
  end

  // the tops over the count, floored, by a multiply with the count's reciprocal, which is exact
  // for every count and top, with a negative top floored through the one below it
  function automatic logic [34:0] reciprocal_of(input logic [4:0] index);
    case (index)
      5'd0 : reciprocal_of = 35'h400000000;
      5'd1 : reciprocal_of = 35'h200000000;
      5'd2 : reciprocal_of = 35'h155555556;
      5'd3 : reciprocal_of = 35'h100000000;
      5'd4 : reciprocal_of = 35'h0cccccccd;
      5'd5 : reciprocal_of = 35'h0aaaaaaab;
      5'd6 : reciprocal_of = 35'h092492493;
      5'd7 : reciprocal_of = 35'h080000000;
      5'd8 : reciprocal_of = 35'h071c71c72;
      5'd9 : reciprocal_of = 35'h066666667;
      5'd10: reciprocal_of = 35'h05d1745d2;
      5'd11: reciprocal_of = 35'h055555556;
      5'd12: reciprocal_of = 35'h04ec4ec4f;
      5'd13: reciprocal_of = 35'h04924924a;
      5'd14: reciprocal_of = 35'h044444445;
      5'd15: reciprocal_of = 35'h040000000;
      5'd16: reciprocal_of = 35'h03c3c3c3d;
      5'd17: reciprocal_of = 35'h038e38e39;
      5'd18: reciprocal_of = 35'h035e50d7a;
      5'd19: reciprocal_of = 35'h033333334;
      5'd20: reciprocal_of = 35'h030c30c31;
      5'd21: reciprocal_of = 35'h02e8ba2e9;
      5'd22: reciprocal_of = 35'h02c8590b3;
      5'd23: reciprocal_of = 35'h02aaaaaab;
      5'd24: reciprocal_of = 35'h028f5c290;
      5'd25: reciprocal_of = 35'h027627628;
      5'd26: reciprocal_of = 35'h025ed097c;
      5'd27: reciprocal_of = 35'h024924925;
      5'd28: reciprocal_of = 35'h0234f72c3;
      5'd29: reciprocal_of = 35'h022222223;
      5'd30: reciprocal_of = 35'h021084211;
      5'd31: reciprocal_of = 35'h020000000;
    endcase
  endfunction

  logic [34:0]             reciprocal;
  logic signed [WIDTH-1:0] shares [8];

  always_comb begin
    logic [7:0]  magnitude;
    logic [42:0] product;
    logic [63:0] lowered;
    reciprocal = reciprocal_of(staged_estimates == 0 ? 5'd0 : 5'(staged_estimates - 6'd1));
    for (int h = 0; h < 8; h++) begin
      magnitude = staged_tops[h] < 0 ? 8'(-staged_tops[h]) : 8'(staged_tops[h]);
      product = 43'(magnitude) * 43'(reciprocal);
      lowered = {product, 21'd0} - 64'(reciprocal);
      shares[h] = staged_tops[h] < 0 ? -(WIDTH'(lowered >> 34) + WIDTH'(1)) : WIDTH'(product >> 13);
    end
  end

  // the loop: the first estimate loads the average, and the mean error is taken against it
  logic [WIDTH-1:0]        integral;
  logic [WIDTH-1:0]        first_estimate;
  logic [WIDTH-1:0]        start;
  logic [FRACTION-1:0]     remainder;
  logic signed [WIDTH-1:0] mean;
  logic                    update;
  logic                    locked_next;

  assign update = staged && staged_estimates != 0 && !hold;
  assign locked_next = locked || update;

  always_comb begin
    first_estimate = WIDTH'({staged_first, 21'd0}) - corrected;
    start = locked ? average : first_estimate;
    remainder = -(start[FRACTION-1:0] + corrected[FRACTION-1:0]);
    mean = (WIDTH'(remainder[FRACTION-4:0]) + shares[remainder[FRACTION-1:FRACTION-3]]) & low_mask;
  end

  // average and second integrator, then the pick
  logic [WIDTH-1:0] average_next;
  logic [WIDTH-1:0] integral_next;
  logic [WIDTH-1:0] step;
  logic [WIDTH-1:0] drift;
  logic [WIDTH:0]   doubled;
  logic [6:0]       pick_next;

  always_comb begin
    step = WIDTH'(mean >>> shift) & low_mask;
    drift = WIDTH'(mean >>> drift_shift) & low_mask;
    average_next = average;
    integral_next = integral;
    if (update) begin
      integral_next = (locked ? integral : '0) + drift;
      average_next = start + step + integral_next;
    end
    doubled = {average_next, 1'b0} + (WIDTH + 1)'(3 << (FRACTION - 1));
    pick_next = doubled[WIDTH:FRACTION];
  end

  // bits taken, each the sample nearest the pick
  // a pick that moves across a word boundary takes one sample more or one fewer, and the two
  // samples before the word stay available for it
  logic signed [7:0] carry;
  logic signed [7:0] position;
  logic signed [7:0] taken_first;
  logic signed [7:0] remaining;
  logic [5:0]        skipped;
  logic [33:0]       shifted;
  logic [16:0]       taken;
  logic [4:0]        taken_count;
  logic signed [7:0] carry_next;
  logic [6:0]        moved;

  always_comb begin
    moved = pick_next - pick;
    position = !locked ? {7'd0, pick_next[0]} : carry + {moved[6], moved};
    taken_first = position >= -8'sd2 ? position : position[0] ? -8'sd1 : -8'sd2;
    skipped = taken_first >= 8'sd32 ? 6'd34 : 6'(taken_first + 8'sd2);
    shifted = window >> skipped;
    remaining = 8'sd33 - taken_first;
    taken_count = taken_first >= 8'sd32 ? 5'd0 : 5'(remaining >>> 1);
    for (int k = 0; k < 17; k++)
      taken[k] = k < taken_count ? shifted[2 * k] : 1'b0;
    carry_next = position >= 8'sd32 ? position - 8'sd32 : {7'd0, position[0]};
  end

  // zero run ahead of the store, for the idle detector
  logic [5:0] zero_run;
  logic [5:0] zero_run_next;

  always_comb begin
    logic [4:0] trailing;
    logic       one;
    logic [6:0] longer;
    trailing = taken_count;
    one = 1'b0;
    for (int k = 0; k < 17; k++) begin
      if (taken[k]) begin
        trailing = taken_count - 5'(k) - 5'd1;
        one = 1'b1;
      end
    end
    longer = {1'b0, zero_run} + {2'd0, taken_count};
    zero_run_next = one ? {1'b0, trailing} : longer > 7'd63 ? 6'd63 : longer[5:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      average <= '0;
      integral <= '0;
      pick <= '0;
      carry <= '0;
      bits_valid <= 1'b0;
      bits <= '0;
      count <= '0;
      zero_run <= '0;
      zeros <= 1'b0;
    end else begin
      bits_valid <= staged && locked_next;
      if (staged) begin
        locked <= locked_next;
        average <= average_next;
        integral <= integral_next;
        if (locked_next) begin
          pick <= pick_next;
          carry <= carry_next;
          bits <= taken;
          count <= taken_count;
          zero_run <= zero_run_next;
          zeros <= zero_run_next >= 6'd32;
        end
      end
    end
  end

endmodule
