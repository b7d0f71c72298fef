module die_clocks (
  input  logic ck2,
  input  logic clk_cfg,
  input  logic rst_n,
  output logic word_clk,
  output logic ck2_rst,
  output logic word_rst,
  output logic cfg_rst,
  output logic [1:0] phase,
  output logic clock_present
);

  logic [1:0] ck2_reset;
  logic [1:0] word_reset;
  logic [1:0] cfg_reset;
  logic [6:0] divider;
  logic word_toggle;

  // resets, asserted at once and released on each clock
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      ck2_reset <= 2'b11;
    else
      ck2_reset <= {ck2_reset[0], 1'b0};

  // the word clock runs only once ck2_rst has fallen, so this release follows it
  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n)
      word_reset <= 2'b11;
    else
      word_reset <= {word_reset[0], 1'b0};

  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n)
      cfg_reset <= 2'b11;
    else
      cfg_reset <= {cfg_reset[0], 1'b0};

  assign ck2_rst = ck2_reset[1];
  assign word_rst = word_reset[1];
  assign cfg_rst = cfg_reset[1];

  // word clock, ck2 divided by four
  always_ff @(posedge ck2 or posedge ck2_rst)
    if (ck2_rst)
      divider <= 7'd0;
    else
      divider <= divider + 7'd1;

  // The word clock has a register of its own, in step with divider[1], so that its net
  // drives clock pins only and the tree builder does not buffer the count's logic.
  always_ff @(posedge ck2 or posedge ck2_rst)
    if (ck2_rst)
      word_toggle <= 1'b0;
    else if (divider[0])
      word_toggle <= !word_toggle;

  assign word_clk = word_toggle;
  assign phase = divider[1:0];

  clock_monitor monitor (
    .clk_cfg(clk_cfg),
    .rst(cfg_rst),
    .toggle(divider[6]),
    .present(clock_present)
  );

endmodule
