module prbs_generator #(
  parameter int OFFSET = 0
) (
  input  logic        clk,
  input  logic        rst,
  output logic [15:0] bits
);
  import sildual_pkg::*;

  localparam logic [6:0] START = prbs_advance(7'h7f, OFFSET);

  logic [6:0] state;
  logic [22:0] next;

  assign next = prbs_word(state);
  assign bits = next[15:0];

  always_ff @(posedge clk)
    if (rst)
      state <= START;
    else
      state <= next[22:16];

endmodule
