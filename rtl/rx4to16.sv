module rx4to16 (
  input  logic        ck2,
  input  logic        word_clk,
  input  logic        rst,
  input  logic [1:0]  phase,
  input  logic [3:0]  q_a,
  input  logic [3:0]  q_b,
  input  logic        arm,
  input  logic        mission,
  output logic [15:0] word_a,
  output logic [15:0] word_b,
  output logic [15:0] data_a,
  output logic [15:0] data_b,
  output logic        found,
  output logic        aligned,
  output logic        valid,
  output logic [3:0]  shift
);
  import sildual_pkg::*;

  logic [15:0] group_a;
  logic [15:0] group_b;
  logic [15:0] held_a;
  logic [15:0] held_b;
  logic [1:0] late_phase;
  logic load;
  logic [15:0] previous_a;
  logic [15:0] previous_b;
  logic [31:0] window_a;
  logic [31:0] window_b;
  logic [15:0] match;
  logic [15:0] last_match;
  logic [15:0] agree;
  logic [3:0] agree_shift;
  logic armed;

  // Capture on ck2 falling, d0 side first in time. The groups take no reset: ck2 fills them
  // within a word, and the word registers are held in reset for the first word clocks.
  always_ff @(negedge ck2) begin
    group_a <= {q_a, group_a[15:4]};
    group_b <= {q_b, group_b[15:4]};
  end

  // The whole word is held from the ck2 fall before the word clock rises (phase 1) for four ck2
  // cycles, so the word registers may take it late by up to three of them (rx_pair.sdc). The
  // group itself changes every ck2 cycle, sooner than the word clock tree's lag behind ck2. The
  // divider's phase is taken a ck2 cycle late, so that it has a whole cycle from the die's
  // divider to this block, and the enable is set on the fall before, for a whole cycle more.
  always_ff @(posedge ck2)
    late_phase <= phase;

  always_ff @(negedge ck2)
    load <= late_phase == 2'd3;

  always_ff @(negedge ck2)
    if (load) begin
      held_a <= {q_a, group_a[15:4]};
      held_b <= {q_b, group_b[15:4]};
    end

  always_ff @(posedge word_clk)
    if (rst) begin
      word_a <= 16'h0;
      word_b <= 16'h0;
      previous_a <= 16'h0;
      previous_b <= 16'h0;
    end else begin
      word_a <= held_a;
      word_b <= held_b;
      previous_a <= word_a;
      previous_b <= word_b;
    end

  // all sixteen shifts of the last two words against the marker
  assign window_a = {word_a, previous_a};
  assign window_b = {word_b, previous_b};

  always_comb
    if (!armed || found)
      match = 16'h0;
    else
      for (int s = 0; s < SLOTS; s++)
        match[s] = window_a[s +: 16] == MARKER_A && window_b[s +: 16] == MARKER_B;

  assign agree = match & last_match;

  always_comb begin
    agree_shift = 4'd0;
    for (int s = SLOTS - 1; s >= 0; s--)
      if (agree[s])
        agree_shift = 4'(s);
  end

  always_ff @(posedge word_clk)
    if (rst) begin
      armed <= 1'b0;
      last_match <= 16'h0;
      found <= 1'b0;
      aligned <= 1'b0;
      shift <= 4'd0;
    end else if (arm || !mission) begin
      // leaving mission drops the alignment, which only a new arming finds again
      armed <= arm;
      last_match <= 16'h0;
      found <= 1'b0;
      aligned <= 1'b0;
      shift <= 4'd0;
    end else if (armed) begin
      last_match <= match;
      if (!found && agree != 16'h0) begin
        found <= 1'b1;
        shift <= agree_shift;
      end
      if (found && window_a[shift +: 16] == START_A && window_b[shift +: 16] == START_B) begin
        aligned <= 1'b1;
        armed <= 1'b0;
      end
    end

  // data outputs held at zero in reset, while the word clock is stopped
  always_ff @(posedge word_clk or posedge rst)
    if (rst) begin
      data_a <= 16'h0;
      data_b <= 16'h0;
      valid <= 1'b0;
    end else begin
      data_a <= window_a[shift +: 16];
      data_b <= window_b[shift +: 16];
      valid <= aligned && mission && !arm;
    end

endmodule
