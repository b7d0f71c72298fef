module rx_pair
  import sildual_pkg::*;
(
  input  logic                    ck2,
  input  logic                    word_clk,
  input  logic                    word_rst,
  input  logic                    clk_cfg,
  input  logic                    cfg_rst,
  input  logic [1:0]              ck2_phase,
  input  logic [3:0]              q_a,
  input  logic [3:0]              q_b,
  input  logic                    train_request,
  input  logic                    arm_request,
  input  logic                    clear,
  input  logic                    train_written,
  input  logic [4:0]              reference_setting,
  input  logic [71:0]             timeouts,
  input  logic [4:0]              count_select,
  output logic                    cal,
  output logic [1:0]              mode,
  output logic [4:0]              reference,
  output logic [41:0]             trim,
  output logic [5:0]              phase,
  output logic [15:0]             data_a,
  output logic [15:0]             data_b,
  output logic                    data_valid,
  output logic [31:0]             status,
  output logic [SLOT_COUNT_BITS-1:0] count
);
  logic [15:0] word_a;
  logic [15:0] word_b;
  logic found;
  logic aligned;
  logic [3:0] shift;
  logic arm;
  logic hold;
  logic reseed;
  logic [6:0] state_a;
  logic locked_a;
  logic locked_b;
  logic [15:0] errors_a;
  logic [15:0] errors_b;
  logic valid_a;
  logic valid_b;
  logic [15:0] checked_a;
  logic [15:0] checked_b;
  logic [16*SLOT_COUNT_BITS-1:0] counts_a;
  logic [16*SLOT_COUNT_BITS-1:0] counts_b;
  logic [32*SLOT_COUNT_BITS-1:0] counts;
  logic cal_start;
  logic cal_done;
  logic pair_cal;
  logic [1:0] pair_mode;
  logic [41:0] cal_codes;
  logic [5:0] flagged;
  logic centre;
  logic phase_start;
  logic phase_done;
  logic phase_valid;
  logic phase_flag;
  logic [13:0] sign_codes;
  logic [5:0] pair_phase;
  logic reference_stage;
  logic search_start;
  logic search_done;
  logic search_valid;
  logic reference_valid;
  logic [27:0] search_codes;
  logic [4:0] pair_reference;
  logic [2:0] state;
  logic started;
  logic mission;
  logic retried;
  logic fail;
  logic timed_out;
  logic [41:0] codes;

  rx4to16 deserialiser (
    .ck2(ck2),
    .word_clk(word_clk),
    .rst(word_rst),
    .phase(ck2_phase),
    .q_a(q_a),
    .q_b(q_b),
    .arm(arm),
    .mission(mission),
    .word_a(word_a),
    .word_b(word_b),
    .data_a(data_a),
    .data_b(data_b),
    .found(found),
    .aligned(aligned),
    .valid(data_valid),
    .shift(shift)
  );

  prbs_checker #(.COUNT_BITS(SLOT_COUNT_BITS)) checker_a (
    .clk(word_clk),
    .rst(word_rst),
    .word(word_a),
    .leader_state(7'h0),
    .leader_locked(1'b0),
    .hold(hold),
    .reseed(reseed),
    .clear(clear),
    .state(state_a),
    .locked(locked_a),
    .checking(),
    .errors(errors_a),
    .errors_valid(valid_a),
    .checked_word(checked_a),
    .counts(counts_a)
  );

  prbs_checker #(.FOLLOW(1'b1), .COUNT_BITS(SLOT_COUNT_BITS)) checker_b (
    .clk(word_clk),
    .rst(word_rst),
    .word(word_b),
    .leader_state(state_a),
    .leader_locked(locked_a),
    .hold(hold),
    .reseed(reseed),
    .clear(clear),
    .state(),
    .locked(locked_b),
    .checking(),
    .errors(errors_b),
    .errors_valid(valid_b),
    .checked_word(checked_b),
    .counts(counts_b)
  );

  offset_cal calibration (
    .clk(word_clk),
    .rst(word_rst),
    .start(cal_start),
    .word_a(word_a),
    .word_b(word_b),
    .cal(pair_cal),
    .mode(pair_mode),
    .done(cal_done),
    .codes(cal_codes),
    .flagged(flagged)
  );

  phase_search sampling (
    .clk(word_clk),
    .rst(word_rst),
    .centre(centre),
    .start(phase_start),
    .calibrated(cal_codes[13:0]),
    .a_errors(errors_a),
    .errors_valid(valid_a),
    .sign_codes(sign_codes),
    .phase(pair_phase),
    .running(),
    .done(phase_done),
    .valid(phase_valid),
    .flag(phase_flag)
  );

  ref_search search (
    .clk(word_clk),
    .rst(word_rst),
    .start(search_start),
    .calibrated(cal_codes[41:14]),
    .sign_word(checked_a),
    .a_errors(errors_a),
    .b_errors(errors_b),
    .errors_valid(valid_a && valid_b),
    .codes(search_codes),
    .done(search_done),
    .valid(reference_valid)
  );

  assign search_valid = phase_valid && reference_valid;

  sequencer control (
    .word_clk(word_clk),
    .word_rst(word_rst),
    .clk_cfg(clk_cfg),
    .cfg_rst(cfg_rst),
    .train_request(train_request),
    .arm_request(arm_request),
    .train_written(train_written),
    .reference_setting(reference_setting),
    .timeouts(timeouts),
    .cal_done(cal_done),
    .cal_flagged(|flagged),
    .locked(locked_a && locked_b),
    .errors_valid(valid_a && valid_b),
    .errors(|{errors_a, errors_b}),
    .phase_done(phase_done),
    .phase_valid(phase_valid),
    .search_done(search_done),
    .search_valid(search_valid),
    .aligned(aligned),
    .cal_start(cal_start),
    .centre(centre),
    .phase_start(phase_start),
    .search_start(search_start),
    .reference_stage(reference_stage),
    .reseed(reseed),
    .hold(hold),
    .arm(arm),
    .reference(pair_reference),
    .state(state),
    .started(started),
    .mission(mission),
    .retried(retried),
    .fail(fail),
    .timed_out(timed_out)
  );

  // the sign comparators take the phase search's stepped codes while it runs, and the magnitude
  // comparators the reference search's codes from its start
  assign codes[13:0] = sign_codes;
  assign codes[41:14] = reference_stage ? search_codes : cal_codes[41:14];

  // Outputs to the comparators and the deserialiser keep an asynchronous reset, so that they are
  // defined in reset, while the divider holds the word clock.
  always_ff @(posedge word_clk or posedge word_rst)
    if (word_rst) begin
      cal <= 1'b0;
      mode <= 2'b00;
      reference <= 5'd0;
      trim <= 42'h0;
      phase <= PHASE_REST;
    end else begin
      cal <= pair_cal;
      mode <= pair_mode;
      reference <= pair_reference;
      phase <= pair_phase;
      for (int c = 0; c < 6; c++)
        trim[7 * c +: 7] <= sign_magnitude(codes[7 * c +: 7]);
    end

  // Until the word clock's first edge its registers hold no reset value, so the register port
  // reads only the fields that reset without it, and counts of zero.
  assign status = started ? {phase_flag, pair_phase, pair_reference, shift, aligned, found, flagged, fail,
                             search_valid, retried, timed_out, locked_a && locked_b, state}
                          : {24'h0, fail, 2'b0, timed_out, 1'b0, state};

  // the count that the register port reads, bit and slot chosen by its address
  assign counts = {counts_b, counts_a};
  assign count = started ? counts[SLOT_COUNT_BITS * count_select +: SLOT_COUNT_BITS] : '0;
endmodule
