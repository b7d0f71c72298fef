module ref_search #(
  parameter int SETTLE_WORDS = 4,
  parameter int MEASURE_WORDS = 16,
  parameter int SPAN = 62,
  parameter int STEP = 2,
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
  localparam logic [15:0] EVEN = 16'h5555;
  localparam logic [15:0] ODD = 16'haaaa;

  logic running;
  logic [7:0] offset;
  logic [4:0] word_count;
  logic [2:0] sign_errors;
  logic [COMPARATORS-1:0] errored;
  logic [COMPARATORS-1:0] charged;
  logic [COMPARATORS-1:0] in_range;
  logic [7:0] trial [COMPARATORS];
  logic [7:0] run_start [COMPARATORS];
  logic [6:0] run_length [COMPARATORS];
  logic [7:0] best_start [COMPARATORS];
  logic [6:0] best_length [COMPARATORS];
  logic [6:0] result [COMPARATORS];
  logic [7:0] centre [COMPARATORS];
  logic measuring;
  logic point_end;
  logic finishing;

  assign measuring = word_count >= 5'(SETTLE_WORDS);
  assign point_end = word_count == 5'(SETTLE_WORDS + MEASURE_WORDS - 1);

  // a B error is charged to D1 when the received sign is positive, to D2 otherwise, and to the phase of its slot
  assign charged[0] = |(b_errors & sign_word & EVEN);
  assign charged[1] = |(b_errors & sign_word & ODD);
  assign charged[2] = |(b_errors & ~sign_word & EVEN);
  assign charged[3] = |(b_errors & ~sign_word & ODD);

  for (genvar c = 0; c < COMPARATORS; c++) begin : window
    assign trial[c] = {calibrated[7 * c + 6], calibrated[7 * c +: 7]} + offset;
    assign in_range[c] = $signed(trial[c]) >= -8'sd63 && $signed(trial[c]) <= 8'sd63;
    assign centre[c] = 8'((16'(best_length[c] - 7'd1) * STEP) >> 1);
    assign codes[7 * c +: 7] = !running ? result[c]
                             : in_range[c] ? trial[c][6:0]
                             : trial[c][7] ? -7'sd63 : 7'sd63;
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      running <= 1'b0;
      offset <= 8'd0;
      word_count <= 5'd0;
      sign_errors <= 3'd0;
      errored <= '0;
      done <= 1'b0;
      finishing <= 1'b0;
      valid <= 1'b0;
      for (int c = 0; c < COMPARATORS; c++) begin
        run_start[c] <= 8'd0;
        run_length[c] <= 7'd0;
        best_start[c] <= 8'd0;
        best_length[c] <= 7'd0;
        result[c] <= 7'd0;
      end
    end else begin
      done <= 1'b0;
      if (start) begin
        running <= 1'b1;
        offset <= -8'(SPAN);
        word_count <= 5'd0;
        sign_errors <= 3'd0;
        errored <= '0;
        valid <= 1'b0;
        for (int c = 0; c < COMPARATORS; c++) begin
          run_length[c] <= 7'd0;
          best_length[c] <= 7'd0;
          result[c] <= calibrated[7 * c +: 7];
        end
      end else if (running) begin
        word_count <= point_end ? 5'd0 : word_count + 5'd1;

        // The sign thresholds stay put, so A errors mean the sequence was lost (a transmitter
        // reset or a clock stop); the search still runs to its end and the final check sees it.
        if (measuring && errors_valid && a_errors != 16'h0 && sign_errors != 3'(SIGN_ERROR_WORDS))
          sign_errors <= sign_errors + 3'd1;
        if (measuring && errors_valid)
          errored <= errored | charged;
        if (measuring && !errors_valid)
          errored <= '1;

        if (point_end) begin
          // longest error-free run of each comparator
          for (int c = 0; c < COMPARATORS; c++)
            if (errored[c] || charged[c] || !in_range[c] || !errors_valid) begin
              run_length[c] <= 7'd0;
            end else begin
              if (run_length[c] == 7'd0)
                run_start[c] <= offset;
              run_length[c] <= run_length[c] + 7'd1;
              if (run_length[c] + 7'd1 > best_length[c]) begin
                best_length[c] <= run_length[c] + 7'd1;
                best_start[c] <= run_length[c] == 7'd0 ? offset : run_start[c];
              end
            end
          errored <= '0;
          offset <= offset + 8'(STEP);
          if (offset == 8'(SPAN)) begin
            running <= 1'b0;
            finishing <= 1'b1;
          end
        end
      end else if (finishing) begin
        // each threshold to the centre of its own window
        finishing <= 1'b0;
        done <= 1'b1;
        valid <= sign_errors != 3'(SIGN_ERROR_WORDS) && best_length[0] != 7'd0 && best_length[1] != 7'd0
                 && best_length[2] != 7'd0 && best_length[3] != 7'd0;
        for (int c = 0; c < COMPARATORS; c++)
          if (best_length[c] != 7'd0)
            result[c] <= 7'({calibrated[7 * c + 6], calibrated[7 * c +: 7]} + best_start[c] + centre[c]);
      end
    end

endmodule
