module offset_cal #(
  parameter int SETTLE_WORDS = 4,
  parameter int VOTE_WORDS = 16
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [15:0] word_a,
  input  logic [15:0] word_b,
  output logic        cal,
  output logic [1:0]  mode,
  output logic        done,
  output logic [41:0] codes,
  output logic [5:0]  flagged
);

  // engines 0 and 1 take phases 0 and 1 of A (s0, s1), engines 2 and 3 those of B,
  // which carries D1 (u0, u1) in the first pass and D2 (l0, l1) in the second
  localparam int ENGINES = 4;
  localparam int WORDS = SETTLE_WORDS + VOTE_WORDS;
  localparam int VOTE_BITS = $clog2(8 * VOTE_WORDS);

  logic running;
  logic pass;
  logic [2:0] step;
  logic [4:0] word_count;
  logic first_vote;
  logic last_vote;
  logic [ENGINES-1:0] first;
  logic [5:0] magnitude [ENGINES];
  logic [VOTE_BITS-1:0] votes [ENGINES];
  logic [VOTE_BITS-1:0] votes_next [ENGINES];
  logic [ENGINES-1:0] majority;
  logic [6:0] trial [ENGINES];
  logic [5:0] settled [ENGINES];
  logic [6:0] kept [6];
  logic [5:0] trial_bit;
  logic [15:0] source [ENGINES];
  logic [7:0] samples [ENGINES];

  assign first_vote = word_count == 5'(SETTLE_WORDS);
  assign last_vote = word_count == 5'(WORDS - 1);
  assign trial_bit = 6'd1 << (3'd6 - step);

  function automatic logic [6:0] signed_code(input logic positive, input logic [5:0] magnitude);
    return positive ? {1'b0, magnitude} : -{1'b0, magnitude};
  endfunction

  // the words are gated while idle so that the vote logic does not toggle
  assign source[0] = running ? word_a : 16'h0;
  assign source[1] = running ? word_a : 16'h0;
  assign source[2] = running ? word_b : 16'h0;
  assign source[3] = running ? word_b : 16'h0;

  for (genvar e = 0; e < ENGINES; e++) begin : engine
    // majority of an odd number of votes: eight samples of the phase a word, seven in the last
    assign samples[e] = {source[e][14 + e % 2] && !last_vote, source[e][12 + e % 2], source[e][10 + e % 2],
                         source[e][8 + e % 2], source[e][6 + e % 2], source[e][4 + e % 2], source[e][2 + e % 2],
                         source[e][e % 2]};
    assign votes_next[e] = (first_vote ? '0 : votes[e]) + VOTE_BITS'(samples[e][0]) + VOTE_BITS'(samples[e][1])
                           + VOTE_BITS'(samples[e][2]) + VOTE_BITS'(samples[e][3]) + VOTE_BITS'(samples[e][4])
                           + VOTE_BITS'(samples[e][5]) + VOTE_BITS'(samples[e][6]) + VOTE_BITS'(samples[e][7]);
    assign majority[e] = votes_next[e] >= VOTE_BITS'(4 * VOTE_WORDS);

    // trial code: zero for the first decision, then the next bit of the magnitude with the sign found
    assign trial[e] = step == 3'd0 ? 7'd0 : signed_code(first[e], magnitude[e] | trial_bit);
    assign settled[e] = majority[e] == first[e] ? magnitude[e] | trial_bit : magnitude[e];
  end

  always_ff @(posedge clk)
    if (rst) begin
      running <= 1'b0;
      pass <= 1'b0;
      step <= 3'd0;
      word_count <= 5'd0;
      done <= 1'b0;
      first <= '0;
      for (int e = 0; e < ENGINES; e++) begin
        magnitude[e] <= 6'd0;
        votes[e] <= '0;
      end
      for (int c = 0; c < 6; c++)
        kept[c] <= 7'd0;
      flagged <= 6'd0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running <= 1'b1;
        pass <= 1'b0;
        step <= 3'd0;
        word_count <= 5'd0;
        flagged <= 6'd0;
        for (int e = 0; e < ENGINES; e++)
          magnitude[e] <= 6'd0;
      end else if (running) begin
        for (int e = 0; e < ENGINES; e++)
          votes[e] <= votes_next[e];
        word_count <= last_vote ? 5'd0 : word_count + 5'd1;
        if (last_vote) begin
          // decisions
          for (int e = 0; e < ENGINES; e++)
            if (step == 3'd0)
              first[e] <= majority[e];
            else if (majority[e] == first[e])
              magnitude[e] <= magnitude[e] | trial_bit;
          step <= step + 3'd1;
        end
        if (last_vote && step == 3'd6) begin
          // end of a pass: keep the codes, flag a comparator left at full scale
          step <= 3'd0;
          for (int e = 0; e < ENGINES; e++)
            magnitude[e] <= 6'd0;
          if (!pass) begin
            for (int e = 0; e < ENGINES; e++) begin
              kept[e] <= signed_code(first[e], settled[e]);
              flagged[e] <= majority[e] == first[e] && magnitude[e] == 6'd62;
            end
            pass <= 1'b1;
          end else begin
            for (int e = 2; e < ENGINES; e++) begin
              kept[e + 2] <= signed_code(first[e], settled[e]);
              flagged[e + 2] <= majority[e] == first[e] && magnitude[e] == 6'd62;
            end
            running <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

  assign cal = running;
  assign mode = !running ? 2'b00 : pass ? 2'b10 : 2'b01;

  // live trial codes while a pass runs, kept codes otherwise
  always_comb begin
    for (int c = 0; c < 6; c++)
      codes[7 * c +: 7] = kept[c];
    if (running && !pass)
      for (int e = 0; e < ENGINES; e++)
        codes[7 * e +: 7] = trial[e];
    if (running && pass)
      for (int e = 2; e < ENGINES; e++)
        codes[7 * (e + 2) +: 7] = trial[e];
  end

endmodule
