module phase_search #(
  // the model reads these two lines from this file
  parameter int SIGN_STEP = 8,
  parameter int CLEAN_BAR = 0,
  parameter int SETTLE_WORDS = 4,
  parameter int POINT_WORDS = 7,
  parameter int COARSE_STEP = 4,
  parameter int MOVE_STEP = 8,
  parameter int STEP_LEVELS = 4
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        centre,
  input  logic        start,
  input  logic [13:0] calibrated,
  input  logic [15:0] a_errors,
  input  logic        errors_valid,
  output logic [13:0] sign_codes,
  output logic [5:0]  phase,
  output logic        running,
  output logic        done,
  output logic        valid,
  output logic        flag
);

  localparam int PHASES = 2;
  localparam int LAST_CODE = 63;
  localparam int LAST_COARSE = LAST_CODE / COARSE_STEP * COARSE_STEP;
  localparam int RUN_BITS = $clog2(LAST_CODE / COARSE_STEP + 2);
  localparam int BAR_BITS = $clog2(CLEAN_BAR + 2);
  localparam logic [15:0] EVEN = 16'h5555;
  localparam logic [15:0] ODD = 16'haaaa;
  localparam logic [2:0] COARSE = 3'd0;
  localparam logic [2:0] PLAN = 3'd1;
  localparam logic [2:0] CHOOSE = 3'd2;
  localparam logic [2:0] LOW = 3'd3;
  localparam logic [2:0] HIGH = 3'd4;
  localparam logic [2:0] ADD = 3'd5;
  localparam logic [2:0] MOVE = 3'd6;

  logic [2:0] stage;
  logic sweep;
  logic [5:0] target;
  logic [4:0] word_count;
  logic arrived;
  logic measuring;
  logic point_end;
  logic [PHASES-1:0] errored;
  logic [PHASES-1:0] clean;
  logic [BAR_BITS-1:0] errored_words [PHASES];
  logic [5:0] run_start [PHASES];
  logic [RUN_BITS-1:0] run_length [PHASES];
  logic [RUN_BITS-1:0] best_length [PHASES];
  logic [5:0] low_edge [PHASES];
  logic [5:0] high_edge [PHASES];
  logic [5:0] low_limit [PHASES];
  logic [5:0] high_limit [PHASES];
  logic [PHASES-1:0] low_open;
  logic [PHASES-1:0] high_open;
  logic [5:0] low_next;
  logic [5:0] high_next;
  logic [9:0] total;
  logic touched;
  logic [6:0] distance;
  logic [1:0] level;
  logic [7:0] step_now;
  logic touch_now;
  logic raise;

  assign arrived = phase == target;
  assign measuring = arrived && word_count >= 5'(SETTLE_WORDS);
  assign point_end = arrived && word_count == 5'(SETTLE_WORDS + POINT_WORDS - 1);
  assign errored[0] = |(a_errors & EVEN) || !errors_valid;
  assign errored[1] = |(a_errors & ODD) || !errors_valid;

  for (genvar p = 0; p < PHASES; p++) begin : point
    assign clean[p] = 32'(errored_words[p]) + 32'(errored[p]) <= CLEAN_BAR;
  end

  // Each sweep moves both sign thresholds the same way, off zero by the step, where the eye is
  // narrower than the trim's range.
  for (genvar p = 0; p < PHASES; p++) begin : threshold
    logic signed [7:0] base;
    logic signed [7:0] moved;

    assign base = {calibrated[7 * p + 6], calibrated[7 * p +: 7]};
    assign moved = sweep ? base - step_now : base + step_now;
    assign sign_codes[7 * p +: 7] = !running ? calibrated[7 * p +: 7]
                                  : moved < -8'sd63 ? -7'sd63
                                  : moved > 8'sd63 ? 7'sd63
                                  : moved[6:0];
  end

  // A window that reaches an end of the sweep is measured again at a larger step, where it is
  // narrower; at the largest step a window that still reaches an end flags the pair.
  assign step_now = 8'(SIGN_STEP) * (8'(level) + 8'd1);
  assign touch_now = low_edge[0] == 6'd0 || low_edge[1] == 6'd0
                     || high_edge[0] == 6'(LAST_CODE) || high_edge[1] == 6'(LAST_CODE);
  assign raise = touch_now && 32'(level) < STEP_LEVELS - 1;

  // the next fine point is the code just outside the innermost edge that is still open
  assign low_next = low_open[0] && (!low_open[1] || low_edge[0] > low_edge[1]) ? low_edge[0] - 6'd1
                                                                               : low_edge[1] - 6'd1;
  assign high_next = high_open[0] && (!high_open[1] || high_edge[0] < high_edge[1]) ? high_edge[0] + 6'd1
                                                                                    : high_edge[1] + 6'd1;

  // The code moves a few steps a word clock, so that a clock edge never jumps by a large part of
  // a unit interval; a point starts once the code has arrived.
  assign distance = 7'(target) - 7'(phase);

  always_ff @(posedge clk)
    if (rst)
      phase <= sildual_pkg::PHASE_REST;
    else if ($signed(distance) > 7'sd0)
      phase <= $signed(distance) > 7'(MOVE_STEP) ? phase + 6'(MOVE_STEP) : target;
    else if ($signed(distance) < 7'sd0)
      phase <= $signed(distance) < -7'(MOVE_STEP) ? phase - 6'(MOVE_STEP) : target;

  always_ff @(posedge clk)
    if (rst) begin
      running <= 1'b0;
      stage <= COARSE;
      sweep <= 1'b0;
      target <= sildual_pkg::PHASE_REST;
      word_count <= 5'd0;
      done <= 1'b0;
      valid <= 1'b0;
      flag <= 1'b0;
      total <= 10'd0;
      touched <= 1'b0;
      level <= 2'd0;
      for (int p = 0; p < PHASES; p++) begin
        errored_words[p] <= '0;
        run_start[p] <= 6'd0;
        run_length[p] <= '0;
        best_length[p] <= '0;
        low_edge[p] <= 6'd0;
        high_edge[p] <= 6'd0;
        low_limit[p] <= 6'd0;
        high_limit[p] <= 6'd0;
      end
      low_open <= '0;
      high_open <= '0;
    end else begin
      done <= 1'b0;
      if (centre) begin
        running <= 1'b0;
        stage <= COARSE;
        target <= sildual_pkg::PHASE_REST;
        valid <= 1'b0;
        flag <= 1'b0;
        touched <= 1'b0;
      end else if (start) begin
        running <= 1'b1;
        stage <= COARSE;
        sweep <= 1'b0;
        target <= 6'd0;
        word_count <= 5'd0;
        valid <= 1'b0;
        flag <= 1'b0;
        total <= 10'd0;
        touched <= 1'b0;
        // touched still holds the last search's end, at its largest step: a retry after a window wider
        // than the sweep at every step starts there
        level <= touched ? 2'(STEP_LEVELS - 1) : 2'd0;
        for (int p = 0; p < PHASES; p++) begin
          errored_words[p] <= '0;
          run_length[p] <= '0;
          best_length[p] <= '0;
        end
      end else if (running) begin
        if (!arrived || point_end || stage == PLAN || stage == CHOOSE || stage == ADD)
          word_count <= 5'd0;
        else
          word_count <= word_count + 5'd1;

        // errored words at each point, a missing check counting as one, up to one past the bar
        if (measuring)
          for (int p = 0; p < PHASES; p++)
            if (errored[p] && errored_words[p] != BAR_BITS'(CLEAN_BAR + 1))
              errored_words[p] <= errored_words[p] + 1'b1;

        case (stage)
          COARSE:
            if (point_end) begin
              // longest run of clean coarse points of each phase
              for (int p = 0; p < PHASES; p++) begin
                errored_words[p] <= '0;
                if (!clean[p]) begin
                  run_length[p] <= '0;
                end else begin
                  if (run_length[p] == '0)
                    run_start[p] <= target;
                  run_length[p] <= run_length[p] + 1'b1;
                  if (run_length[p] + 1'b1 > best_length[p]) begin
                    best_length[p] <= run_length[p] + 1'b1;
                    low_edge[p] <= run_length[p] == '0 ? target : run_start[p];
                    high_edge[p] <= target;
                  end
                end
              end
              if (target == 6'(LAST_COARSE))
                stage <= PLAN;
              else
                target <= target + 6'(COARSE_STEP);
            end
          PLAN:
            if (best_length[0] == '0 || best_length[1] == '0) begin
              // a phase without a window ends the search at once
              running <= 1'b0;
              flag <= 1'b1;
              stage <= MOVE;
              target <= sildual_pkg::PHASE_REST;
            end else begin
              // each edge is then found to a code, between its coarse point and the errored one beyond
              stage <= CHOOSE;
              for (int p = 0; p < PHASES; p++) begin
                low_limit[p] <= low_edge[p] < 6'(COARSE_STEP - 1) ? 6'd0 : low_edge[p] - 6'(COARSE_STEP - 1);
                high_limit[p] <= high_edge[p] > 6'(LAST_CODE - COARSE_STEP + 1) ? 6'(LAST_CODE)
                                                                                 : high_edge[p] + 6'(COARSE_STEP - 1);
                low_open[p] <= low_edge[p] != 6'd0;
                high_open[p] <= high_edge[p] != 6'(LAST_CODE);
              end
            end
          CHOOSE:
            if (|low_open) begin
              stage <= LOW;
              target <= low_next;
            end else if (|high_open) begin
              stage <= HIGH;
              target <= high_next;
            end else begin
              stage <= ADD;
            end
          LOW:
            if (point_end) begin
              stage <= CHOOSE;
              for (int p = 0; p < PHASES; p++) begin
                errored_words[p] <= '0;
                if (low_open[p] && target + 6'd1 == low_edge[p]) begin
                  if (clean[p])
                    low_edge[p] <= target;
                  if (!clean[p] || target == low_limit[p])
                    low_open[p] <= 1'b0;
                end
              end
            end
          HIGH:
            if (point_end) begin
              stage <= CHOOSE;
              for (int p = 0; p < PHASES; p++) begin
                errored_words[p] <= '0;
                if (high_open[p] && target == high_edge[p] + 6'd1) begin
                  if (clean[p])
                    high_edge[p] <= target;
                  if (!clean[p] || target == high_limit[p])
                    high_open[p] <= 1'b0;
                end
              end
            end
          ADD: begin
            // both edges of both phases; the kept code is their mean
            total <= total + 10'(low_edge[0]) + 10'(low_edge[1]) + 10'(high_edge[0]) + 10'(high_edge[1]);
            touched <= touched || touch_now;
            if (raise || !sweep) begin
              // a new sweep: the threshold's other side, or both sides again a level up
              sweep <= !raise;
              stage <= COARSE;
              target <= 6'd0;
              for (int p = 0; p < PHASES; p++) begin
                run_length[p] <= '0;
                best_length[p] <= '0;
              end
              if (raise) begin
                level <= level + 2'd1;
                total <= 10'd0;
                touched <= 1'b0;
              end
            end else begin
              running <= 1'b0;
              stage <= MOVE;
              target <= 6'((total + 10'(low_edge[0]) + 10'(low_edge[1]) + 10'(high_edge[0])
                            + 10'(high_edge[1]) + 10'd4) >> 3);
            end
          end
          default: ;
        endcase
      end else if (stage == MOVE && arrived) begin
        stage <= COARSE;
        done <= 1'b1;
        valid <= !flag && !touched;
        flag <= flag || touched;
      end
    end

endmodule
