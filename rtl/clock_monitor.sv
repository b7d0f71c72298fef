module clock_monitor (
  input  logic clk_cfg,
  input  logic rst,
  input  logic toggle,
  output logic present
);

  logic [2:0] sample;
  logic [4:0] quiet;

  // toggle changes every 64 ck2 cycles (32 ns), so clk_cfg must run above 62.5 MHz
  always_ff @(posedge clk_cfg or posedge rst)
    if (rst) begin
      sample <= 3'b0;
      quiet <= 5'd31;
    end else begin
      sample <= {sample[1:0], toggle};
      if (sample[2] != sample[1])
        quiet <= 5'd0;
      else if (quiet != 5'd31)
        quiet <= quiet + 5'd1;
    end

  assign present = quiet < 5'd16;

endmodule
