module sequencer #(
  parameter int CHECK_WORDS = 32,
  parameter int STOP_FLOOR = 16
) (
  input  logic        word_clk,
  input  logic        word_rst,
  input  logic        clk_cfg,
  input  logic        cfg_rst,
  input  logic        train_request,
  input  logic        arm_request,
  input  logic        train_written,
  input  logic [4:0]  reference_setting,
  input  logic [71:0] timeouts,
  input  logic        cal_done,
  input  logic        cal_flagged,
  input  logic        locked,
  input  logic        errors_valid,
  input  logic        errors,
  input  logic        phase_done,
  input  logic        phase_valid,
  input  logic        search_done,
  input  logic        search_valid,
  input  logic        aligned,
  output logic        cal_start,
  output logic        centre,
  output logic        phase_start,
  output logic        search_start,
  output logic        reference_stage,
  output logic        reseed,
  output logic        hold,
  output logic        arm,
  output logic [4:0]  reference,
  output logic [2:0]  state,
  output logic        started,
  output logic        mission,
  output logic        retried,
  output logic        fail,
  output logic        timed_out
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] CALIBRATE = 3'd1;
  localparam logic [2:0] LOCK = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] CHECK = 3'd4;
  localparam logic [2:0] MISSION = 3'd5;
  localparam logic [2:0] ALIGN = 3'd6;
  localparam logic [2:0] FAIL = 3'd7;

  logic [2:0] timeout_sync;
  logic timeout_event;
  logic entry_toggle;
  logic entry_seen;
  logic [1:0] entry_age;
  logic [1:0] wait_words;
  logic [5:0] clean_words;
  logic give_up;
  logic [2:0] entry_sync;
  logic [2:0] state_sync [2];
  logic [1:0] fail_sync;
  logic timeout_toggle;
  logic [12:0] elapsed;
  logic [11:0] limit;
  logic [12:0] stop_limit;
  logic waiting;
  logic expired;
  logic dead;

  // time-out crossing from clk_cfg
  always_ff @(posedge word_clk)
    if (word_rst)
      timeout_sync <= 3'b0;
    else
      timeout_sync <= {timeout_sync[1:0], timeout_toggle};

  // An expiry counted just before a state change is still crossing for up to three
  // word clocks after it, so a time-out is honoured only once the state is that old.
  always_ff @(posedge word_clk)
    if (word_rst) begin
      entry_seen <= 1'b0;
      entry_age <= 2'd0;
    end else begin
      entry_seen <= entry_toggle;
      if (entry_seen != entry_toggle)
        entry_age <= 2'd0;
      else if (entry_age != 2'd3)
        entry_age <= entry_age + 2'd1;
    end

  assign timeout_event = timeout_sync[2] ^ timeout_sync[1];

  // aligned data stay valid through a new arming only
  assign mission = state == MISSION || state == ALIGN;

  // one retry of lock, search and check, then the flag
  assign give_up = retried || state == CALIBRATE || state == ALIGN;

  // The state machine keeps an asynchronous reset: the time-outs on clk_cfg read its state and
  // entry toggle, and must see IDLE when the word clock has never run.
  always_ff @(posedge word_clk or posedge word_rst)
    if (word_rst) begin
      state <= IDLE;
      started <= 1'b0;
      entry_toggle <= 1'b0;
      retried <= 1'b0;
      cal_start <= 1'b0;
      centre <= 1'b0;
      phase_start <= 1'b0;
      search_start <= 1'b0;
      reference_stage <= 1'b0;
      reseed <= 1'b0;
      hold <= 1'b0;
      arm <= 1'b0;
      reference <= 5'd0;
      wait_words <= 2'd0;
      clean_words <= 6'd0;
    end else begin
      cal_start <= 1'b0;
      centre <= 1'b0;
      phase_start <= 1'b0;
      search_start <= 1'b0;
      reseed <= 1'b0;
      arm <= 1'b0;
      if (wait_words != 2'd0)
        wait_words <= wait_words - 2'd1;

      if (!started || train_request) begin
        started <= 1'b1;
        state <= CALIBRATE;
        entry_toggle <= !entry_toggle;
        retried <= 1'b0;
        hold <= 1'b0;
        reference_stage <= 1'b0;
        reference <= 5'd0;
        cal_start <= 1'b1;
        centre <= 1'b1;
      end else if (timeout_event && entry_age == 2'd3 && state != MISSION && state != FAIL && state != IDLE) begin
        entry_toggle <= !entry_toggle;
        hold <= 1'b0;
        reference_stage <= 1'b0;
        // a time-out in the search stops the phase search and returns the phase to its rest code
        centre <= state == SEARCH;
        if (give_up) begin
          state <= FAIL;
        end else begin
          retried <= 1'b1;
          state <= LOCK;
          reseed <= 1'b1;
          wait_words <= 2'd3;
        end
      end else begin
        case (state)
          CALIBRATE:
            if (cal_done) begin
              entry_toggle <= !entry_toggle;
              if (cal_flagged) begin
                state <= FAIL;
              end else begin
                // reference code loaded before the lock wait
                state <= LOCK;
                reference <= reference_setting;
                reseed <= 1'b1;
                wait_words <= 2'd3;
              end
            end
          LOCK:
            if (wait_words == 2'd0 && locked) begin
              entry_toggle <= !entry_toggle;
              state <= SEARCH;
              hold <= 1'b1;
              reference_stage <= 1'b0;
              phase_start <= 1'b1;
            end
          SEARCH:
            // The phase search comes first, so that the reference search starts from the found phase;
            // a phase search without a valid window skips the reference search.
            if (!reference_stage && phase_done && phase_valid) begin
              reference_stage <= 1'b1;
              search_start <= 1'b1;
            end else if (reference_stage ? search_done : phase_done) begin
              // final check at the kept codes
              entry_toggle <= !entry_toggle;
              state <= CHECK;
              hold <= 1'b0;
              reseed <= 1'b1;
              wait_words <= 2'd3;
              clean_words <= 6'd0;
            end
          CHECK:
            if (wait_words == 2'd0 && errors_valid) begin
              if (errors || (clean_words == 6'(CHECK_WORDS - 1) && !search_valid)) begin
                entry_toggle <= !entry_toggle;
                reference_stage <= 1'b0;
                if (retried) begin
                  state <= FAIL;
                end else begin
                  retried <= 1'b1;
                  state <= LOCK;
                  reseed <= 1'b1;
                  wait_words <= 2'd3;
                end
              end else if (clean_words == 6'(CHECK_WORDS - 1)) begin
                if (locked) begin
                  entry_toggle <= !entry_toggle;
                  state <= MISSION;
                end
              end else begin
                clean_words <= clean_words + 6'd1;
              end
            end
          MISSION:
            if (arm_request) begin
              entry_toggle <= !entry_toggle;
              state <= ALIGN;
              arm <= 1'b1;
              wait_words <= 2'd3;
            end
          ALIGN:
            if (wait_words == 2'd0 && aligned) begin
              entry_toggle <= !entry_toggle;
              state <= MISSION;
            end
          default: ;
        endcase
      end
    end

  // time-outs on clk_cfg
  always_ff @(posedge clk_cfg)
    if (cfg_rst) begin
      entry_sync <= 3'b0;
      state_sync[0] <= IDLE;
      state_sync[1] <= IDLE;
      fail_sync <= 2'b0;
    end else begin
      entry_sync <= {entry_sync[1:0], entry_toggle};
      state_sync[0] <= state;
      state_sync[1] <= state_sync[0];
      fail_sync <= {fail_sync[0], state == FAIL};
    end

  // A state sampled while it changes may pick the wrong limit for one cycle; the
  // counter restarts on the entry toggle, so this costs at most one count.
  assign limit = state_sync[1] == IDLE ? timeouts[11:0]
               : state_sync[1] == CALIBRATE ? timeouts[23:12]
               : state_sync[1] == LOCK ? timeouts[35:24]
               : state_sync[1] == SEARCH ? timeouts[47:36]
               : state_sync[1] == CHECK ? timeouts[59:48]
               : state_sync[1] == ALIGN ? timeouts[71:60]
               : 12'd0;

  assign waiting = state_sync[1] == IDLE;
  assign expired = limit != 12'd0 && elapsed == {1'b0, limit};

  // The sequencer's answer to an expiry takes about four clk_cfg cycles to cross back, so the
  // stopped-clock check waits the limit again but never fewer than STOP_FLOOR cycles. At twice
  // a limit of one or two cycles it fired before the answer and flagged a running pair.
  assign stop_limit = limit < 12'(STOP_FLOOR) ? 13'(limit) + 13'(STOP_FLOOR) : {limit, 1'b0};

  // No answer to an expiry means that the word clock is not running, and so does the idle
  // time-out, which has no answer to wait for. Any state change shows the word clock running
  // and clears the flag, so that a word clock that starts late leaves the pair to train.
  always_ff @(posedge clk_cfg)
    if (cfg_rst) begin
      elapsed <= 13'd0;
      timeout_toggle <= 1'b0;
      timed_out <= 1'b0;
      dead <= 1'b0;
    end else if (train_written) begin
      elapsed <= 13'd0;
      timed_out <= 1'b0;
      dead <= 1'b0;
    end else if (entry_sync[2] ^ entry_sync[1]) begin
      elapsed <= 13'd0;
      dead <= 1'b0;
    end else if (limit != 12'd0) begin
      if (elapsed == (waiting ? {1'b0, limit} : stop_limit))
        dead <= 1'b1;
      else
        elapsed <= elapsed + 13'd1;
      if (expired && !waiting) begin
        timeout_toggle <= !timeout_toggle;
        timed_out <= 1'b1;
      end
    end

  assign fail = fail_sync[1] || dead;

endmodule
