package sildual_pkg;

  localparam int SLOTS = 16;
  localparam int SLOT_COUNT_BITS = 4;

  // The sampling-phase trim rests here, and the transmitter's copy of it in clkrep holds it, so that matched
  // dies sample at the magnitude eye's centre.
  localparam logic [5:0] PHASE_REST = 6'd32;

  // word alignment, A and B halves; every wrong shift of marker or start differs from the marker in 14 bits
  localparam logic [15:0] MARKER_A = 16'hbb44;
  localparam logic [15:0] MARKER_B = 16'he0b5;
  localparam logic [15:0] START_A = 16'h44bb;
  localparam logic [15:0] START_B = 16'he0b5;
  localparam int MARKER_WORDS = 16;

  // prbs7 (x^7 + x^6 + 1); state[0] is the newest bit, word bit 0 is sent first
  function automatic logic [22:0] prbs_word(input logic [6:0] state);
    logic [22:0] stream;
    stream[6:0] = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    stream[12:7] = stream[6:1] ^ stream[5:0];
    stream[18:13] = stream[12:7] ^ stream[11:6];
    stream[22:19] = stream[16:13] ^ stream[15:12];
    return {stream[16], stream[17], stream[18], stream[19], stream[20], stream[21], stream[22],
            stream[22:7]};
  endfunction

  function automatic logic [6:0] prbs_advance(input logic [6:0] state, input int steps);
    logic [6:0] s;
    s = state;
    for (int k = 0; k < steps; k++)
      s = {s[5:0], s[5] ^ s[6]};
    return s;
  endfunction

  function automatic logic [6:0] prbs_seed(input logic [15:0] word);
    logic [6:0] s;
    for (int k = 0; k < 7; k++)
      s[k] = word[SLOTS - 1 - k];
    return s;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] word);
    return 5'(word[0]) + 5'(word[1]) + 5'(word[2]) + 5'(word[3]) + 5'(word[4]) + 5'(word[5])
         + 5'(word[6]) + 5'(word[7]) + 5'(word[8]) + 5'(word[9]) + 5'(word[10]) + 5'(word[11])
         + 5'(word[12]) + 5'(word[13]) + 5'(word[14]) + 5'(word[15]);
  endfunction

  // trim pins t6..t0: t6 set for a positive code, t5..t0 the magnitude
  function automatic logic [6:0] sign_magnitude(input logic signed [6:0] code);
    logic [6:0] magnitude;
    magnitude = (code ^ {7{code[6]}}) + 7'(code[6]);
    return {!code[6] && code != 7'sd0, magnitude[5:0]};
  endfunction

endpackage
