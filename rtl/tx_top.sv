module tx_top #(
  parameter int PAIRS = 8
) (
  input  logic                  ck2,
  input  logic                  rst_n,
  input  logic                  clk_cfg,
  input  logic [9:0]            cfg_address,
  input  logic [31:0]           cfg_write_data,
  input  logic                  cfg_write,
  output logic [31:0]           cfg_read_data,
  input  logic [16*PAIRS-1:0]   data_a,
  input  logic [16*PAIRS-1:0]   data_b,
  output logic                  word_clk,
  output logic                  enable,
  output logic [4*PAIRS-1:0]    d_a,
  output logic [4*PAIRS-1:0]    d_b
);
  import sildual_pkg::*;

  localparam logic [9:0] CONTROL = 10'h000;
  localparam logic [9:0] STATUS = 10'h001;

  logic ck2_rst;
  logic word_rst;
  logic cfg_rst;
  logic [1:0] phase;
  logic clock_present;
  logic mission;
  logic [1:0] mission_sync;
  logic [4:0] marker_words;

  die_clocks clocks (
    .ck2(ck2),
    .clk_cfg(clk_cfg),
    .rst_n(rst_n),
    .word_clk(word_clk),
    .ck2_rst(ck2_rst),
    .word_rst(word_rst),
    .cfg_rst(cfg_rst),
    .phase(phase),
    .clock_present(clock_present)
  );

  // registers: control (mission data) and status (ck2 present)
  always_ff @(posedge clk_cfg)
    if (cfg_rst) begin
      mission <= 1'b0;
      cfg_read_data <= 32'h0;
    end else begin
      if (cfg_write && cfg_address == CONTROL)
        mission <= cfg_write_data[0];
      cfg_read_data <= 32'h0;
      if (cfg_address == CONTROL)
        cfg_read_data <= {31'h0, mission};
      if (cfg_address == STATUS)
        cfg_read_data <= {31'h0, clock_present};
    end

  // the driver stays off in reset, while the divider holds the word clock
  always_ff @(posedge word_clk or posedge word_rst)
    if (word_rst)
      enable <= 1'b0;
    else
      enable <= 1'b1;

  // PRBS until mission is selected, then markers, the start word and data
  always_ff @(posedge word_clk)
    if (word_rst) begin
      mission_sync <= 2'b0;
      marker_words <= 5'd0;
    end else begin
      mission_sync <= {mission_sync[0], mission};
      if (!mission_sync[1])
        marker_words <= 5'd0;
      else if (marker_words != 5'(MARKER_WORDS + 1))
        marker_words <= marker_words + 5'd1;
    end

  for (genvar p = 0; p < PAIRS; p++) begin : pair
    logic [15:0] prbs_a;
    logic [15:0] prbs_b;
    logic [15:0] word_a;
    logic [15:0] word_b;

    // B runs 64 symbols behind A
    prbs_generator #(.OFFSET(17 * p)) generator_a (
      .clk(word_clk),
      .rst(word_rst),
      .bits(prbs_a)
    );

    prbs_generator #(.OFFSET(17 * p + 63)) generator_b (
      .clk(word_clk),
      .rst(word_rst),
      .bits(prbs_b)
    );

    always_ff @(posedge word_clk)
      if (word_rst) begin
        word_a <= 16'h0;
        word_b <= 16'h0;
      end else if (!mission_sync[1]) begin
        word_a <= prbs_a;
        word_b <= prbs_b;
      end else if (marker_words < 5'(MARKER_WORDS)) begin
        word_a <= MARKER_A;
        word_b <= MARKER_B;
      end else if (marker_words == 5'(MARKER_WORDS)) begin
        word_a <= START_A;
        word_b <= START_B;
      end else begin
        word_a <= data_a[16 * p +: 16];
        word_b <= data_b[16 * p +: 16];
      end

    tx16to4 serialiser (
      .ck2(ck2),
      .rst(ck2_rst),
      .phase(phase),
      .word_a(word_a),
      .word_b(word_b),
      .d_a(d_a[4 * p +: 4]),
      .d_b(d_b[4 * p +: 4])
    );
  end

endmodule
