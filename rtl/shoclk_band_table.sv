module shoclk_band_table (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        write,
  input  logic [1:0]  write_band,
  input  logic [1:0]  write_tap,
  input  logic [10:0] write_count,
  input  logic        start,
  input  logic [7:0]  margin,
  output logic        done,
  output logic [6:0]  available,
  output logic [13:0] bands,
  output logic [27:0] trims,
  output logic [6:0]  above_middle
);

  typedef enum logic [3:0] {
    IDLE,
    EVALUATE,
    DIVIDE,
    COMPARE,
    NEXT,
    BEND,
    TRIM_START,
    TRIM
  } step_t;

  // Icp = (35/100)(12 + 3 k) uA against 16.15 uA x 550 MHz/V / 12, in counts (shoclk controller, Trim)
  localparam logic [10:0] TRIM_SCALE = 11'd1089;

  step_t       step;
  logic [10:0] counts [4][3];
  logic [2:0]  ratio_index;
  logic [1:0]  band;
  logic [3:0]  ratio;
  logic [10:0] low;
  logic [10:0] middle;
  logic [10:0] high;
  logic [12:0] target_three;
  logic [12:0] middle_three;
  logic        above;
  logic        eligible;
  logic [13:0] span;
  logic [13:0] remainder;
  logic [14:0] remainder_doubled;
  logic [7:0]  quotient;
  logic [2:0]  bit_index;
  logic        found;
  logic [7:0]  best_quotient;
  logic [1:0]  best_band;
  logic        best_above;
  logic signed [12:0] curvature;
  logic signed [21:0] product;
  logic signed [14:0] estimate;
  logic [11:0] mean_slope;
  logic [11:0] slope;
  logic [17:0] accumulated;
  logic [3:0]  code;
  logic        last_ratio;

  // measured counts, written by the search
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int b = 0; b < 4; b++)
        for (int t = 0; t < 3; t++)
          counts[b][t] <= '0;
    end else if (write) begin
      counts[write_band][write_tap] <= write_count;
    end

  // the target count is 128 N / 3, so work in thirds of a count
  assign ratio        = {1'b0, ratio_index} + 4'd6;
  assign low          = counts[band][0];
  assign middle       = counts[band][1];
  assign high         = counts[band][2];
  assign target_three = {2'b00, ratio, 7'd0};
  assign middle_three = {2'b00, middle} + {1'b0, middle, 1'b0};
  assign above        = target_three >= middle_three;
  // gain at the target from the parabola through the three taps, as a count over the whole window
  // The bands bend both ways, and the slope between the outer taps missed the gain at lock by up to
  // 1.5 times. With q the target's place in its half window from the middle tap (best_quotient / 256),
  // the parabola's slope there is (S_low + S_high) / 2 +- (S_high - S_low) q, the sign that of the half.
  assign curvature  = $signed({2'b00, high}) - $signed({1'b0, middle, 1'b0}) + $signed({2'b00, low});
  assign mean_slope = {1'b0, high - low};
  always_comb begin
    logic signed [14:0] bend;
    bend     = 15'(product >>> 7);
    estimate = best_above ? $signed({3'b000, mean_slope}) + bend : $signed({3'b000, mean_slope}) - bend;
    // held within half and twice the mean, where three taps still say something
    if (estimate < $signed({4'b0000, mean_slope[11:1]}))
      slope = {1'b0, mean_slope[11:1]};
    else if (estimate > $signed({2'b00, mean_slope, 1'b0}))
      slope = {mean_slope[10:0], 1'b0};
    else
      slope = estimate[11:0];
  end
  assign last_ratio   = ratio_index == 3'd6;

  // inside the outer taps by the margin, as a fraction of the target in 1/256
  always_comb begin
    logic [13:0] low_six;
    logic [13:0] high_six;
    logic [8:0]  below_factor;
    logic [8:0]  above_factor;
    logic [12:0] below_limit;
    logic [12:0] above_limit;

    low_six      = {1'b0, low, 2'b00} + {2'b00, low, 1'b0};
    high_six     = {1'b0, high, 2'b00} + {2'b00, high, 1'b0};
    below_factor = 9'd256 - {1'b0, margin};
    above_factor = 9'd256 + {1'b0, margin};
    below_limit  = {9'd0, ratio} * {4'd0, below_factor};
    above_limit  = {9'd0, ratio} * {4'd0, above_factor};
    eligible     = middle > low && high > middle &&
                   low_six <= {1'b0, below_limit} && {1'b0, above_limit} <= high_six;
  end

  assign remainder_doubled = {remainder, 1'b0};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      step          <= IDLE;
      done          <= 1'b0;
      ratio_index   <= '0;
      band          <= '0;
      span          <= '0;
      remainder     <= '0;
      quotient      <= '0;
      bit_index     <= '0;
      found         <= 1'b0;
      best_quotient <= '0;
      best_band     <= '0;
      best_above    <= 1'b0;
      accumulated   <= '0;
      product       <= '0;
      code          <= '0;
      available     <= '0;
      bands         <= '0;
      trims         <= '0;
      above_middle  <= '0;
    end else begin
      case (step)
        IDLE: begin
          if (start) begin
            done        <= 1'b0;
            ratio_index <= '0;
            band        <= '0;
            found       <= 1'b0;
            step        <= EVALUATE;
          end
        end

        // distance from the middle tap over the width of the tap interval it lies in
        EVALUATE: begin
          if (!eligible) begin
            step <= NEXT;
          end else begin
            remainder <= above ? 14'(target_three - middle_three) : 14'(middle_three - target_three);
            span      <= above ? 14'({1'b0, high - middle} + {high - middle, 1'b0})
                               : 14'({1'b0, middle - low} + {middle - low, 1'b0});
            quotient  <= '0;
            bit_index <= 3'd7;
            step      <= DIVIDE;
          end
        end

        // restoring division to eight bits, exact because distance < span when eligible
        DIVIDE: begin
          if (remainder_doubled >= {1'b0, span}) begin
            remainder <= 14'(remainder_doubled - {1'b0, span});
            quotient  <= {quotient[6:0], 1'b1};
          end else begin
            remainder <= remainder_doubled[13:0];
            quotient  <= {quotient[6:0], 1'b0};
          end
          bit_index <= bit_index - 3'd1;
          if (bit_index == 3'd0) step <= COMPARE;
        end

        // nearest the middle tap wins, ties to the lower band
        COMPARE: begin
          if (!found || quotient < best_quotient) begin
            found         <= 1'b1;
            best_quotient <= quotient;
            best_band     <= band;
            best_above    <= above;
          end
          step <= NEXT;
        end

        NEXT: begin
          if (band != 2'd3) begin
            band <= band + 2'd1;
            step <= EVALUATE;
          end else if (found) begin
            available[ratio_index]    <= 1'b1;
            bands[2*ratio_index +: 2] <= best_band;
            above_middle[ratio_index] <= best_above;
            band                      <= best_band;
            product                   <= '0;
            bit_index                 <= 3'd7;
            step                      <= BEND;
          end else begin
            available[ratio_index]    <= 1'b0;
            bands[2*ratio_index +: 2] <= '0;
            above_middle[ratio_index] <= 1'b0;
            trims[4*ratio_index +: 4] <= '0;
            band                      <= '0;
            ratio_index               <= ratio_index + 3'd1;
            done                      <= last_ratio;
            if (last_ratio) step <= IDLE;
            else            step <= EVALUATE;
          end
        end

        // curvature times the place in the half window, shift and add from the top bit
        BEND: begin
          product   <= (product <<< 1) + (best_quotient[bit_index] ? 22'(curvature) : 22'sd0);
          bit_index <= bit_index - 3'd1;
          if (bit_index == 3'd0) step <= TRIM_START;
        end

        // 9 S is (7 + 2k) S at k = 1, the threshold between codes 0 and 1
        TRIM_START: begin
          accumulated <= {3'd0, slope, 3'd0} + {6'd0, slope};
          code        <= '0;
          step        <= TRIM;
        end

        TRIM: begin
          if (code != 4'd15 && {1'b0, accumulated, 1'b0} <= {9'd0, TRIM_SCALE} * {16'd0, ratio}) begin
            code        <= code + 4'd1;
            accumulated <= accumulated + {5'd0, slope, 1'b0};
          end else begin
            trims[4*ratio_index +: 4] <= code;
            band                      <= '0;
            found                     <= 1'b0;
            ratio_index               <= ratio_index + 3'd1;
            done                      <= last_ratio;
            if (last_ratio) step <= IDLE;
            else            step <= EVALUATE;
          end
        end

        default: step <= IDLE;
      endcase
    end

endmodule
