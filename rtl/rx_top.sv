module rx_top #(
  parameter int PAIRS = 8
) (
  input  logic                  ck2,
  input  logic                  rst_n,
  input  logic                  clk_cfg,
  input  logic [9:0]            cfg_address,
  input  logic [31:0]           cfg_write_data,
  input  logic                  cfg_write,
  output logic [31:0]           cfg_read_data,
  input  logic [4*PAIRS-1:0]    q_a,
  input  logic [4*PAIRS-1:0]    q_b,
  output logic [PAIRS-1:0]      cal,
  output logic [2*PAIRS-1:0]    mode,
  output logic [5*PAIRS-1:0]    reference,
  output logic [42*PAIRS-1:0]   trim,
  output logic [6*PAIRS-1:0]    phase,
  output logic                  word_clk,
  output logic [16*PAIRS-1:0]   data_a,
  output logic [16*PAIRS-1:0]   data_b,
  output logic [PAIRS-1:0]      data_valid
);
  import sildual_pkg::*;

  localparam int COUNT_BITS = 4;

  logic word_rst;
  logic cfg_rst;
  logic [1:0] ck2_phase;
  logic clock_present;
  logic train_toggle;
  logic arm_toggle;
  logic clear_toggle;
  logic [2:0] train_sync;
  logic [2:0] arm_sync;
  logic [2:0] clear_sync;
  logic [4:0] reference_sync [2];
  logic train_request;
  logic arm_request;
  logic clear;
  logic last_train;
  logic train_written;
  logic [4:0] cfg_reference;
  logic [71:0] timeouts;
  logic [32*PAIRS-1:0] pair_status;
  logic [32*COUNT_BITS*PAIRS-1:0] counts;

  die_clocks clocks (
    .ck2(ck2),
    .clk_cfg(clk_cfg),
    .rst_n(rst_n),
    .word_clk(word_clk),
    .ck2_rst(),
    .word_rst(word_rst),
    .cfg_rst(cfg_rst),
    .phase(ck2_phase),
    .clock_present(clock_present)
  );

  // crossings from clk_cfg, shared by the pairs
  always_ff @(posedge word_clk)
    if (word_rst) begin
      train_sync <= 3'b0;
      arm_sync <= 3'b0;
      clear_sync <= 3'b0;
      reference_sync[0] <= 5'd0;
      reference_sync[1] <= 5'd0;
    end else begin
      train_sync <= {train_sync[1:0], train_toggle};
      arm_sync <= {arm_sync[1:0], arm_toggle};
      clear_sync <= {clear_sync[1:0], clear_toggle};
      reference_sync[0] <= cfg_reference;
      reference_sync[1] <= reference_sync[0];
    end

  assign train_request = train_sync[2] ^ train_sync[1];
  assign arm_request = arm_sync[2] ^ arm_sync[1];
  assign clear = clear_sync[2] ^ clear_sync[1];

  // a train write restarts every pair's time-out
  always_ff @(posedge clk_cfg)
    if (cfg_rst)
      last_train <= 1'b0;
    else
      last_train <= train_toggle;

  assign train_written = train_toggle != last_train;

  regs #(.PAIRS(PAIRS), .COUNT_BITS(COUNT_BITS)) registers (
    .clk_cfg(clk_cfg),
    .rst(cfg_rst),
    .address(cfg_address),
    .write_data(cfg_write_data),
    .write(cfg_write),
    .read_data(cfg_read_data),
    .clock_present(clock_present),
    .pair_status(pair_status),
    .trims(trim),
    .counts(counts),
    .train_toggle(train_toggle),
    .arm_toggle(arm_toggle),
    .clear_toggle(clear_toggle),
    .reference(cfg_reference),
    .timeouts(timeouts)
  );

  for (genvar p = 0; p < PAIRS; p++) begin : pair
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
    logic [16*COUNT_BITS-1:0] counts_a;
    logic [16*COUNT_BITS-1:0] counts_b;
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
    logic retried;
    logic fail;
    logic timed_out;
    logic [41:0] codes;

    rx4to16 deserialiser (
      .ck2(ck2),
      .word_clk(word_clk),
      .rst(word_rst),
      .phase(ck2_phase),
      .q_a(q_a[4 * p +: 4]),
      .q_b(q_b[4 * p +: 4]),
      .arm(arm),
      .word_a(word_a),
      .word_b(word_b),
      .data_a(data_a[16 * p +: 16]),
      .data_b(data_b[16 * p +: 16]),
      .found(found),
      .aligned(aligned),
      .valid(data_valid[p]),
      .shift(shift)
    );

    prbs_checker #(.COUNT_BITS(COUNT_BITS)) checker_a (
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

    prbs_checker #(.FOLLOW(1'b1), .COUNT_BITS(COUNT_BITS)) checker_b (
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
      .reference_setting(reference_sync[1]),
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
        cal[p] <= 1'b0;
        mode[2 * p +: 2] <= 2'b00;
        reference[5 * p +: 5] <= 5'd0;
        trim[42 * p +: 42] <= 42'h0;
        phase[6 * p +: 6] <= 6'd32;
      end else begin
        cal[p] <= pair_cal;
        mode[2 * p +: 2] <= pair_mode;
        reference[5 * p +: 5] <= pair_reference;
        phase[6 * p +: 6] <= pair_phase;
        for (int c = 0; c < 6; c++)
          trim[42 * p + 7 * c +: 7] <= sign_magnitude(codes[7 * c +: 7]);
      end

    assign pair_status[32 * p +: 32] = {phase_flag, pair_phase, pair_reference, shift, aligned, found, flagged,
                                         fail, search_valid, retried, timed_out, locked_a && locked_b, state};
    assign counts[32 * COUNT_BITS * p +: 32 * COUNT_BITS] = {counts_b, counts_a};
  end

endmodule
