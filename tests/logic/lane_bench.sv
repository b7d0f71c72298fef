module lane_bench (
  input  logic         ck2tx,
  input  logic         ck2rx,
  input  logic         clk_cfg,
  input  logic         tx_rst_n,
  input  logic         rx_rst_n,
  input  logic [9:0]   tx_address,
  input  logic [31:0]  tx_write_data,
  input  logic         tx_write,
  output logic [31:0]  tx_read_data,
  input  logic [9:0]   rx_address,
  input  logic [31:0]  rx_write_data,
  input  logic         rx_write,
  output logic [31:0]  rx_read_data,
  input  logic [127:0] tx_data_a,
  input  logic [127:0] tx_data_b,
  output logic         tx_word_clk,
  output logic         tx_enable,
  output logic [31:0]  tx_d_a,
  output logic [31:0]  tx_d_b,
  input  logic [31:0]  rx_q_a,
  input  logic [31:0]  rx_q_b,
  output logic [7:0]   rx_cal,
  output logic [15:0]  rx_mode,
  output logic [39:0]  rx_reference,
  output logic [335:0] rx_trim,
  output logic         rx_word_clk,
  output logic [127:0] rx_data_a,
  output logic [127:0] rx_data_b,
  output logic [7:0]   rx_data_valid
);

  tx_top tx (
    .ck2(ck2tx),
    .rst_n(tx_rst_n),
    .clk_cfg(clk_cfg),
    .cfg_address(tx_address),
    .cfg_write_data(tx_write_data),
    .cfg_write(tx_write),
    .cfg_read_data(tx_read_data),
    .data_a(tx_data_a),
    .data_b(tx_data_b),
    .word_clk(tx_word_clk),
    .enable(tx_enable),
    .d_a(tx_d_a),
    .d_b(tx_d_b)
  );

  rx_top rx (
    .ck2(ck2rx),
    .rst_n(rx_rst_n),
    .clk_cfg(clk_cfg),
    .cfg_address(rx_address),
    .cfg_write_data(rx_write_data),
    .cfg_write(rx_write),
    .cfg_read_data(rx_read_data),
    .q_a(rx_q_a),
    .q_b(rx_q_b),
    .cal(rx_cal),
    .mode(rx_mode),
    .reference(rx_reference),
    .trim(rx_trim),
    .word_clk(rx_word_clk),
    .data_a(rx_data_a),
    .data_b(rx_data_b),
    .data_valid(rx_data_valid)
  );

endmodule
