module prbs_checker #(
  parameter bit FOLLOW = 1'b0,
  parameter int COUNT_BITS = 4
) (
  input  logic         clk,
  input  logic         rst,
  input  logic [15:0]  word,
  input  logic [6:0]   leader_state,
  input  logic         leader_locked,
  input  logic         hold,
  input  logic         reseed,
  input  logic         clear,
  output logic [6:0]   state,
  output logic         locked,
  output logic         checking,
  output logic [15:0]  errors,
  output logic         errors_valid,
  output logic [15:0]  checked_word,
  output logic [16*COUNT_BITS-1:0] counts
);
  import sildual_pkg::*;

  logic [22:0] expected;
  logic [15:0] mismatch;
  logic active;
  logic [4:0] word_ones;
  logic [2:0] active_words;
  logic [2:0] errored_words;
  logic [COUNT_BITS-1:0] count [SLOTS];

  assign expected = prbs_word(state);
  assign mismatch = expected[15:0] ^ word;
  assign word_ones = ones(word);
  assign active = word_ones >= 5'd4 && word_ones <= 5'd12;

  // sequence, lock and loss of lock
  always_ff @(posedge clk)
    if (rst) begin
      state <= 7'h0;
      checking <= 1'b0;
      locked <= 1'b0;
      errors <= 16'h0;
      errors_valid <= 1'b0;
      checked_word <= 16'h0;
      active_words <= 3'd0;
      errored_words <= 3'd0;
    end else if (reseed || (FOLLOW && !leader_locked && !hold)) begin
      checking <= 1'b0;
      locked <= 1'b0;
      errors_valid <= 1'b0;
      active_words <= 3'd0;
      errored_words <= 3'd0;
    end else if (!checking) begin
      if (!FOLLOW) begin
        state <= prbs_seed(word);
        checking <= 1'b1;
      end else if (leader_locked) begin
        // B runs 64 symbols behind A: its state for the next word is A's present one advanced 16 + 63
        state <= prbs_advance(leader_state, SLOTS + 63);
        checking <= 1'b1;
      end
    end else begin
      state <= expected[22:16];
      errors <= mismatch;
      errors_valid <= 1'b1;
      checked_word <= word;
      if (FOLLOW) begin
        // A gives the sequence, so B needs activity only; eight quiet words in a row lose it
        if (!locked) begin
          if (active) begin
            active_words <= active_words + 3'd1;
            if (active_words == 3'd7)
              locked <= 1'b1;
          end
        end else if (active) begin
          errored_words <= 3'd0;
        end else if (errored_words != 3'd7) begin
          errored_words <= errored_words + 3'd1;
        end else if (!hold) begin
          locked <= 1'b0;
          checking <= 1'b0;
          active_words <= 3'd0;
          errored_words <= 3'd0;
        end
      end else if (!locked) begin
        if (mismatch != 16'h0) begin
          state <= prbs_seed(word);
          active_words <= 3'd0;
        end else if (active) begin
          active_words <= active_words + 3'd1;
          if (active_words == 3'd7)
            locked <= 1'b1;
        end
      end else if (mismatch == 16'h0) begin
        errored_words <= 3'd0;
      end else if (errored_words != 3'd7) begin
        errored_words <= errored_words + 3'd1;
      end else if (!hold) begin
        locked <= 1'b0;
        state <= prbs_seed(word);
        active_words <= 3'd0;
        errored_words <= 3'd0;
      end
    end

  // error count per slot, saturating
  always_ff @(posedge clk)
    if (rst || clear || reseed) begin
      for (int k = 0; k < SLOTS; k++)
        count[k] <= '0;
    end else if (checking && locked && mismatch != 16'h0) begin
      for (int k = 0; k < SLOTS; k++)
        if (mismatch[k] && count[k] != '1)
          count[k] <= count[k] + 1'b1;
    end

  always_comb
    for (int k = 0; k < SLOTS; k++)
      counts[COUNT_BITS*k +: COUNT_BITS] = count[k];

endmodule
