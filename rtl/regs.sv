module regs #(
  parameter int PAIRS = 8,
  parameter int COUNT_BITS = 4
) (
  input  logic                  clk_cfg,
  input  logic                  rst,
  input  logic [9:0]            address,
  input  logic [31:0]           write_data,
  input  logic                  write,
  output logic [31:0]           read_data,
  input  logic                  clock_present,
  input  logic [32*PAIRS-1:0]   pair_status,
  input  logic [42*PAIRS-1:0]   trims,
  input  logic [COUNT_BITS*PAIRS-1:0] counts,
  output logic [4:0]            count_select,
  output logic                  train_toggle,
  output logic                  arm_toggle,
  output logic                  clear_toggle,
  output logic [4:0]            reference,
  output logic [71:0]           timeouts
);

  localparam logic [9:0] CONTROL = 10'h000;
  localparam logic [9:0] STATUS = 10'h001;
  localparam logic [9:0] REFERENCE = 10'h002;
  localparam logic [9:0] TIMEOUT = 10'h003;
  localparam logic [9:0] PAIR = 10'h010;
  localparam logic [9:0] TRIM_SU = 10'h020;
  localparam logic [9:0] TRIM_L = 10'h030;
  localparam logic [9:0] COUNT = 10'h100;

  // time-outs in clk_cfg cycles, for a 125 MHz clk_cfg: idle 32, calibration 320, lock 128, search 3328
  // (the phase and the reference search together), check 64 and alignment 512 word clocks
  localparam logic [71:0] TIMEOUT_RESET = {12'd128, 12'd16, 12'd832, 12'd32, 12'd80, 12'd8};

  logic [PAIRS-1:0] failed;
  logic [PAIRS-1:0] mission;
  logic [PAIRS-1:0] aligned;
  logic [2:0] pair;
  logic [3:0] slot;
  logic [1:0] bank;
  logic pair_valid;
  logic count_valid;
  logic low_page;
  logic [31:0] status_word;
  logic [27:0] trim_su;
  logic [13:0] trim_l;
  logic [COUNT_BITS-1:0] count;
  logic [31:0] selected;

  always_comb
    for (int p = 0; p < PAIRS; p++) begin
      failed[p] = pair_status[32 * p + 7];
      mission[p] = pair_status[32 * p +: 3] == 3'd5;
      aligned[p] = pair_status[32 * p + 15];
    end

  always_ff @(posedge clk_cfg)
    if (rst) begin
      train_toggle <= 1'b0;
      arm_toggle <= 1'b0;
      clear_toggle <= 1'b0;
      reference <= 5'd16;
      timeouts <= TIMEOUT_RESET;
    end else if (write) begin
      if (address == CONTROL) begin
        train_toggle <= train_toggle ^ write_data[0];
        arm_toggle <= arm_toggle ^ write_data[1];
        clear_toggle <= clear_toggle ^ write_data[2];
      end
      if (address == REFERENCE)
        reference <= write_data[4:0];
      for (int t = 0; t < 6; t++)
        if (address == TIMEOUT + 10'(t))
          timeouts[12 * t +: 12] <= write_data[11:0];
    end

  // per-pair words, selected by the pair first
  assign pair = address[2:0];
  assign slot = address[3:0];
  assign bank = address[5:4];
  assign pair_valid = !address[3] && 32'(pair) < PAIRS;
  assign count_valid = address[9:8] == COUNT[9:8] && 32'(address[7:5]) < PAIRS;
  assign low_page = address[9:6] == 4'h0;
  assign status_word = pair_status[32 * pair +: 32];
  assign trim_su = trims[42 * pair +: 28];
  assign trim_l = trims[42 * pair + 28 +: 14];
  // each pair gives the count of the bit and slot in address[4:0]
  assign count_select = address[4:0];
  assign count = counts[COUNT_BITS * address[7:5] +: COUNT_BITS];

  always_comb begin
    selected = 32'h0;
    if (count_valid)
      selected = 32'(count);
    else if (low_page)
      case (bank)
        PAIR[5:4]: if (pair_valid) selected = status_word;
        TRIM_SU[5:4]: if (pair_valid) selected = {4'h0, trim_su};
        TRIM_L[5:4]: if (pair_valid) selected = {18'h0, trim_l};
        default:
          if (slot == STATUS[3:0])
            selected = {aligned, mission, failed, 7'h0, clock_present};
          else if (slot == REFERENCE[3:0])
            selected = {27'h0, reference};
          else
            for (int t = 0; t < 6; t++)
              if (slot == TIMEOUT[3:0] + 4'(t))
                selected = {20'h0, timeouts[12 * t +: 12]};
      endcase
  end

  // Trims and counts come from the word clock domain without a handshake. They are
  // static once a pair is in mission; a count read while it moves may be off by a carry.
  always_ff @(posedge clk_cfg)
    if (rst)
      read_data <= 32'h0;
    else
      read_data <= selected;

endmodule
