module tx16to4 (
  input  logic        ck2,
  input  logic        rst,
  input  logic [1:0]  phase,
  input  logic [15:0] word_a,
  input  logic [15:0] word_b,
  output logic [3:0]  d_a,
  output logic [3:0]  d_b
);

  logic [11:0] rest_a;
  logic [11:0] rest_b;

  // The word changes just after the ck2 edge on which phase leaves 1, so it is taken one
  // ck2 cycle later (phase 2), when it has been stable for a whole cycle. The outputs take an
  // asynchronous reset, so they are defined before ck2's first edge.
  always_ff @(posedge ck2 or posedge rst)
    if (rst) begin
      d_a <= 4'h0;
      d_b <= 4'h0;
    end else if (phase == 2'd2) begin
      d_a <= word_a[3:0];
      d_b <= word_b[3:0];
    end else begin
      d_a <= rest_a[3:0];
      d_b <= rest_b[3:0];
    end

  // rest of the word
  always_ff @(posedge ck2)
    if (rst) begin
      rest_a <= 12'h0;
      rest_b <= 12'h0;
    end else if (phase == 2'd2) begin
      rest_a <= word_a[15:4];
      rest_b <= word_b[15:4];
    end else begin
      rest_a <= {4'h0, rest_a[11:4]};
      rest_b <= {4'h0, rest_b[11:4]};
    end

endmodule
