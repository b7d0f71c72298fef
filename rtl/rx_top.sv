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

  localparam int COUNT_BITS = SLOT_COUNT_BITS;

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
  logic [COUNT_BITS*PAIRS-1:0] counts;
  logic [4:0] count_select;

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
    .count_select(count_select),
    .train_toggle(train_toggle),
    .arm_toggle(arm_toggle),
    .clear_toggle(clear_toggle),
    .reference(cfg_reference),
    .timeouts(timeouts)
  );

  // no parameters, because the flow places each pair from a liberty view
  for (genvar p = 0; p < PAIRS; p++) begin : pair
    rx_pair pair_logic (
      .ck2(ck2),
      .word_clk(word_clk),
      .word_rst(word_rst),
      .clk_cfg(clk_cfg),
      .cfg_rst(cfg_rst),
      .ck2_phase(ck2_phase),
      .q_a(q_a[4 * p +: 4]),
      .q_b(q_b[4 * p +: 4]),
      .train_request(train_request),
      .arm_request(arm_request),
      .clear(clear),
      .train_written(train_written),
      .reference_setting(reference_sync[1]),
      .timeouts(timeouts),
      .count_select(count_select),
      .cal(cal[p]),
      .mode(mode[2 * p +: 2]),
      .reference(reference[5 * p +: 5]),
      .trim(trim[42 * p +: 42]),
      .phase(phase[6 * p +: 6]),
      .data_a(data_a[16 * p +: 16]),
      .data_b(data_b[16 * p +: 16]),
      .data_valid(data_valid[p]),
      .status(pair_status[32 * p +: 32]),
      .count(counts[COUNT_BITS * p +: COUNT_BITS])
    );
  end

endmodule
