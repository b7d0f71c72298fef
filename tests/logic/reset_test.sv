`timescale 1ps / 1ps

module reset_test;

  localparam int OUTPUTS = 32 + 1 + 1 + 32 + 32 + 32 + 8 + 16 + 40 + 336 + 48 + 1 + 128 + 128 + 8;
  localparam int CK2_PS = 500;
  localparam int CFG_PS = 2000;

  logic ck2 = 1'b0;
  logic clk_cfg = 1'b0;
  logic rst_n;
  logic [9:0] address = 10'h0;
  logic [31:0] q_a = 32'h0;
  logic [31:0] q_b = 32'h0;
  logic [31:0] tx_read_data;
  logic [31:0] rx_read_data;
  logic tx_word_clk;
  logic tx_enable;
  logic [31:0] d_a;
  logic [31:0] d_b;
  logic [7:0] cal;
  logic [15:0] mode;
  logic [39:0] reference;
  logic [335:0] trim;
  logic [47:0] phase;
  logic rx_word_clk;
  logic [127:0] data_a;
  logic [127:0] data_b;
  logic [7:0] data_valid;
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  int unknown_reads = 0;
  int count;

  tx_top tx (
    .ck2(ck2), .rst_n(rst_n), .clk_cfg(clk_cfg), .cfg_address(address), .cfg_write_data(32'h0),
    .cfg_write(1'b0), .cfg_read_data(tx_read_data), .data_a(128'h0), .data_b(128'h0),
    .word_clk(tx_word_clk), .enable(tx_enable), .d_a(d_a), .d_b(d_b)
  );

  rx_top rx (
    .ck2(ck2), .rst_n(rst_n), .clk_cfg(clk_cfg), .cfg_address(address), .cfg_write_data(32'h0),
    .cfg_write(1'b0), .cfg_read_data(rx_read_data), .q_a(q_a), .q_b(q_b), .cal(cal), .mode(mode),
    .reference(reference), .trim(trim), .phase(phase), .word_clk(rx_word_clk), .data_a(data_a), .data_b(data_b),
    .data_valid(data_valid)
  );

  assign outputs = {tx_read_data, tx_word_clk, tx_enable, d_a, d_b, rx_read_data, cal, mode, reference, trim,
                    phase, rx_word_clk, data_a, data_b, data_valid};

  always #(CK2_PS / 2) ck2 = !ck2;
  always #(CFG_PS / 2) clk_cfg = !clk_cfg;

  // the receiver sees the transmitter's own bits, so training runs on a defined line
  always @(posedge ck2) begin
    q_a <= d_a;
    q_b <= d_b;
  end

  task automatic sample;
    for (int k = 0; k < OUTPUTS; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz)
        unknown[k] = 1'b1;
  endtask

  initial begin
    // in reset, from one clk_cfg cycle after it is asserted
    rst_n = 1'b0;
    #(CFG_PS);
    repeat (8) begin
      #(CK2_PS);
      sample();
    end

    // after release, through calibration, the lock wait and the phase search
    rst_n = 1'b1;
    repeat (4000) begin
      #(CK2_PS);
      sample();
    end

    // every register address of both dies
    for (int a = 0; a < 1024; a++) begin
      @(negedge clk_cfg);
      address = 10'(a);
      @(negedge clk_cfg);
      if ($isunknown(tx_read_data) || $isunknown(rx_read_data))
        unknown_reads++;
      sample();
    end

    count = 0;
    for (int k = 0; k < OUTPUTS; k++)
      count += unknown[k];
    $display("unknown_output_bits = %0d", count);
    $display("unknown_register_reads = %0d", unknown_reads);
    $display("unknown_outputs = %0d", count + unknown_reads);
    $finish;
  end

endmodule
