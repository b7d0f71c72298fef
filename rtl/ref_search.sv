module ref_search #(
  parameter int SETTLE_WORDS = 4,
  parameter int COARSE_WORDS = 6,
  parameter int COARSE_SPAN = 60,
  parameter int COARSE_STEP = 4,
  parameter int ERROR_BAR = 1,
  parameter int CONVERGE_WORDS = 128,
  parameter int AVERAGE_WORDS = 256,
  parameter int POSITIVE_STEP_D1 = 12,
  parameter int POSITIVE_STEP_D2 = 22,
  parameter int SIGN_ERROR_WORDS = 4
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [27:0] calibrated,
  input  logic [15:0] sign_word,
  input  logic [15:0] a_errors,
  input  logic [15:0] b_errors,
  input  logic        errors_valid,
  output logic [27:0] codes,
  output logic        done,
  output logic        valid
);

  // comparators in the order u0, u1, l0, l1
  localparam int COMPARATORS = 4;
  localparam int AVERAGE_SHIFT = $clog2(AVERAGE_WORDS);
  localparam int POINTS = 2 * COARSE_SPAN / COARSE_STEP + 1;
  localparam int RUN_BITS = $clog2(POINTS + 1);
  localparam int BAR_BITS = $clog2(ERROR_BAR + 2);
  localparam int COUNT_BITS = $clog2(SETTLE_WORDS + CONVERGE_WORDS + AVERAGE_WORDS);
  localparam logic [15:0] EVEN = 16'h5555;
  localparam logic [15:0] ODD = 16'haaaa;
  localparam logic [1:0] COARSE = 2'd0;
  localparam logic [1:0] LOW = 2'd1;
  localparam logic [1:0] HIGH = 2'd2;

  logic running;
  logic finishing;
  logic [1:0] stage;
  logic [8:0] offset;
  logic [COUNT_BITS-1:0] word_count;
  logic [2:0] sign_errors;
  logic measuring;
  logic tracking;
  logic averaging;
  logic point_end;
  logic [COMPARATORS-1:0] charged;
  logic [COMPARATORS-1:0] errored;
  logic [COMPARATORS-1:0] in_range;
  logic [COMPARATORS-1:0] at_limit;
  logic [BAR_BITS-1:0] errored_words [COMPARATORS];
  logic [8:0] base [COMPARATORS];
  logic [8:0] step [COMPARATORS];
  logic [8:0] trial [COMPARATORS];
  logic [8:0] run_start [COMPARATORS];
  logic [RUN_BITS-1:0] run_length [COMPARATORS];
  logic [RUN_BITS-1:0] best_length [COMPARATORS];
  logic [8:0] low_edge [COMPARATORS];
  logic [8:0] high_edge [COMPARATORS];
  logic signed [12:0] position [COMPARATORS];
  logic signed [20:0] total [COMPARATORS];
  logic signed [12:0] mean [COMPARATORS];
  logic [8:0] low_found [COMPARATORS];
  logic [8:0] high_found [COMPARATORS];
  logic [5:0] walk;
  logic [1:0] chosen;
  logic [2:0] trial_bit;
  logic [6:0] candidate;
  logic [8:0] low_code;
  logic [8:0] high_code;
  logic signed [13:0] low_volts;
  logic signed [13:0] high_volts;
  logic signed [13:0] low_held;
  logic signed [13:0] high_held;
  logic signed [13:0] middle;
  logic signed [13:0] candidate_volts;
  logic [6:0] positive [COMPARATORS];
  logic [6:0] result [COMPARATORS];

  assign measuring = word_count >= COUNT_BITS'(SETTLE_WORDS);
  assign tracking = word_count > COUNT_BITS'(SETTLE_WORDS);
  assign averaging = word_count >= COUNT_BITS'(SETTLE_WORDS + CONVERGE_WORDS);
  assign point_end = stage == COARSE ? word_count == COUNT_BITS'(SETTLE_WORDS + COARSE_WORDS - 1)
                                     : word_count == COUNT_BITS'(SETTLE_WORDS + CONVERGE_WORDS + AVERAGE_WORDS - 1);

  // a B error is charged to D1 when the received sign is positive, to D2 otherwise, and to the phase of its slot
  assign charged[0] = |(b_errors & sign_word & EVEN);
  assign charged[1] = |(b_errors & sign_word & ODD);
  assign charged[2] = |(b_errors & ~sign_word & EVEN);
  assign charged[3] = |(b_errors & ~sign_word & ODD);

  for (genvar c = 0; c < COMPARATORS; c++) begin : window
    assign base[c] = {{2{calibrated[7 * c + 6]}}, calibrated[7 * c +: 7]};
    assign errored[c] = charged[c] || !errors_valid;

    // coarse points share one offset; each edge is then tracked on its own, in sixteenths of a code
    assign step[c] = stage == COARSE ? offset : 9'((position[c] + 13'sd8) >>> 4);
    assign trial[c] = base[c] + step[c];
    assign in_range[c] = $signed(trial[c]) >= -9'sd63 && $signed(trial[c]) <= 9'sd63;
    assign at_limit[c] = stage == LOW ? $signed(trial[c]) <= -9'sd63 : $signed(trial[c]) >= 9'sd63;
    assign codes[7 * c +: 7] = !running ? result[c]
                             : in_range[c] ? trial[c][6:0]
                             : trial[c][8] ? -7'sd63 : 7'sd63;
    assign mean[c] = 13'(total[c] >>> AVERAGE_SHIFT);
  end

  // The trim step at reference code 16 is about a quarter smaller on positive codes for D1 and a
  // third larger for D2 (mismatch characterisation at typical), so the middle of the window is
  // taken in volts, with each code weighed in sixteenths of the negative step. One comparator at a
  // time goes through this arithmetic while the search finishes, eight word clocks each: the edges'
  // volts are registered in the first, and the bits are decided in the other seven.
  function automatic logic signed [13:0] positive_volts(input logic [8:0] code);
    return chosen[1] ? 14'(POSITIVE_STEP_D2) * 14'(code) : 14'(POSITIVE_STEP_D1) * 14'(code);
  endfunction

  assign chosen = walk[4:3];
  assign trial_bit = walk[2:0];
  assign low_code = base[chosen] + low_found[chosen];
  assign high_code = base[chosen] + high_found[chosen];
  assign low_volts = $signed(low_code) > 0 ? positive_volts(low_code) : 14'sd16 * 14'($signed(low_code));
  assign high_volts = $signed(high_code) > 0 ? positive_volts(high_code) : 14'sd16 * 14'($signed(high_code));
  assign middle = low_held + high_held;
  assign candidate = positive[chosen] | (7'd64 >> trial_bit);
  assign candidate_volts = positive_volts(9'(2 * candidate - 1));

  always_ff @(posedge clk)
    if (rst) begin
      running <= 1'b0;
      finishing <= 1'b0;
      stage <= COARSE;
      offset <= 9'd0;
      word_count <= '0;
      sign_errors <= 3'd0;
      done <= 1'b0;
      valid <= 1'b0;
      walk <= 6'd0;
      low_held <= 14'sd0;
      high_held <= 14'sd0;
      for (int c = 0; c < COMPARATORS; c++) begin
        errored_words[c] <= '0;
        run_start[c] <= 9'd0;
        run_length[c] <= '0;
        best_length[c] <= '0;
        low_edge[c] <= 9'd0;
        high_edge[c] <= 9'd0;
        position[c] <= 13'sd0;
        total[c] <= 21'sd0;
        low_found[c] <= 9'd0;
        high_found[c] <= 9'd0;
        positive[c] <= 7'd0;
        result[c] <= 7'd0;
      end
    end else begin
      done <= 1'b0;
      if (start) begin
        running <= 1'b1;
        stage <= COARSE;
        offset <= -9'(COARSE_SPAN);
        word_count <= '0;
        sign_errors <= 3'd0;
        valid <= 1'b0;
        for (int c = 0; c < COMPARATORS; c++) begin
          errored_words[c] <= '0;
          run_length[c] <= '0;
          best_length[c] <= '0;
          result[c] <= calibrated[7 * c +: 7];
        end
      end else if (running) begin
        word_count <= point_end ? '0 : word_count + 1'b1;

        // The sign thresholds stay put, so A errors mean the sequence was lost (a transmitter
        // reset or a clock stop); the search then ends at once and the final check sends the pair
        // back to the lock wait.
        if (measuring && errors_valid && a_errors != 16'h0 && sign_errors != 3'(SIGN_ERROR_WORDS))
          sign_errors <= sign_errors + 3'd1;

        if (stage == COARSE) begin
          // errored words at each coarse point, a missing check counting as one, up to one past the bar
          if (measuring)
            for (int c = 0; c < COMPARATORS; c++)
              if (errored[c] && errored_words[c] != BAR_BITS'(ERROR_BAR + 1))
                errored_words[c] <= errored_words[c] + 1'b1;

          if (point_end) begin
            // longest run of coarse points at or below the bar
            for (int c = 0; c < COMPARATORS; c++) begin
              errored_words[c] <= '0;
              if (!in_range[c] || 32'(errored_words[c]) + 32'(errored[c]) > ERROR_BAR) begin
                run_length[c] <= '0;
              end else begin
                if (run_length[c] == '0)
                  run_start[c] <= offset;
                run_length[c] <= run_length[c] + 1'b1;
                if (run_length[c] + 1'b1 > best_length[c]) begin
                  best_length[c] <= run_length[c] + 1'b1;
                  low_edge[c] <= run_length[c] == '0 ? offset : run_start[c];
                  high_edge[c] <= offset;
                end
              end
            end
            offset <= offset + 9'(COARSE_STEP);
            if (offset == 9'(COARSE_SPAN))
              stage <= LOW;
          end
        end else begin
          // Each edge is tracked to where one word in seventeen is errored: a code inward on an
          // errored word, a sixteenth of a code outward on a clean one. The mean position over
          // the last words is the edge.
          for (int c = 0; c < COMPARATORS; c++) begin
            if (word_count == '0) begin
              position[c] <= 13'($signed(stage == LOW ? low_edge[c] : high_edge[c])) <<< 4;
              total[c] <= 21'sd0;
            end else if (tracking) begin
              if (errored[c])
                position[c] <= stage == LOW ? position[c] + 13'sd16 : position[c] - 13'sd16;
              else if (!at_limit[c])
                position[c] <= stage == LOW ? position[c] - 13'sd1 : position[c] + 13'sd1;
            end
            if (averaging)
              total[c] <= total[c] + 21'(position[c]);
          end

          if (point_end) begin
            for (int c = 0; c < COMPARATORS; c++)
              if (stage == LOW)
                low_found[c] <= 9'((mean[c] + 13'sd8) >>> 4);
              else
                high_found[c] <= 9'((mean[c] + 13'sd8) >>> 4);
            if (stage == LOW) begin
              stage <= HIGH;
            end else begin
              running <= 1'b0;
              finishing <= 1'b1;
              walk <= 6'd0;
              for (int c = 0; c < COMPARATORS; c++)
                positive[c] <= 7'd0;
            end
          end
        end

        if (sign_errors == 3'(SIGN_ERROR_WORDS)) begin
          running <= 1'b0;
          finishing <= 1'b0;
          done <= 1'b1;
        end
      end else if (finishing) begin
        // Each threshold goes to the middle of its own window, half codes rounded up. A positive
        // middle takes the largest code k whose volts (2k - 1) x step lie below it, found bit by bit
        // from the top. The search ends 63 word clocks after finishing begins.
        walk <= walk + 6'd1;
        low_held <= low_volts;
        high_held <= high_volts;
        if (!walk[5] && trial_bit != 3'd0 && trial_bit != 3'd7 && middle > candidate_volts)
          positive[chosen] <= candidate;
        if (!walk[5] && trial_bit == 3'd7 && middle <= 14'sd0)
          positive[chosen] <= 7'((middle + 14'sd16) >>> 5);
        if (walk == 6'd62) begin
          finishing <= 1'b0;
          done <= 1'b1;
          valid <= sign_errors != 3'(SIGN_ERROR_WORDS);
          for (int c = 0; c < COMPARATORS; c++)
            if (best_length[c] == '0)
              valid <= 1'b0;
            else
              result[c] <= positive[c];
        end
      end
    end

endmodule
