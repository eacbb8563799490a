module athel_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        strobe,
    input  logic [11:0] y,
    output logic [12:0] ctl,
    output logic        phase_clk
);

  localparam int FRAME = 20;
  localparam int CLEAR = 5;
  localparam int FIRST_BIT = 6;
  localparam int LAST_BIT = 17;
  localparam int HOLD1 = 18;
  localparam int HOLD2 = 19;

  logic [1:0] reset_sync;
  logic reset_n;

  logic [11:0] word;
  logic [11:0] frame_word;
  logic running;
  logic [4:0] cycle;
  logic start;
  logic active;
  logic [4:0] next_cycle;

  logic [11:0] split_small;
  logic [11:0] split_large;

  logic [11:0] dac1_minus, dac2_minus;
  logic [3:0] bit_index;
  logic dac1_bit, dac1_mode, dac2_bit, dac2_mode;

  logic [10:0] phi1_target;
  logic [10:0] phi1_hold;
  logic [10:0] phi1_out;
  logic [1:0] phi2_out;

  logic run;
  logic run_latched;

  assign ctl = {phi2_out, phi1_out};

  // reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // frame counter
  assign start = running ? (cycle == FRAME - 1) : strobe;
  assign active = running | strobe;
  assign next_cycle = start ? 5'd0 : (running ? cycle + 5'd1 : cycle);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      word <= '0;
      frame_word <= '0;
      running <= 1'b0;
      cycle <= '0;
    end else begin
      if (strobe) word <= y;
      if (start) frame_word <= strobe ? y : word;
      running <= active;
      cycle <= next_cycle;
    end

  // split y = x1 + x2 by reduction over six subintervals per level
  always_comb begin : split_word
    logic [11:0] value;
    logic [11:0] x;
    logic [11:0] low;
    logic [11:0] mask;
    logic [11:0] lead;
    logic [6:2] mirror;
    logic [11:0] head;
    logic [1:0] top;
    logic upper;

    value = frame_word;
    head = '0;
    mirror = '0;
    for (int k = 6; k >= 2; k--) begin
      mask = (12'd1 << (2 * k - 2)) - 12'd1;
      top = 2'(value >> (2 * k - 2));
      low = value & mask;
      // (2^(2k-1) + 1)/3 is the smallest member above half scale one level down
      upper = low >= 12'(((1 << (2 * k - 1)) + 1) / 3);
      mirror[k] = (top == 2'd1) && upper;
      head[2*k-1-:2] = (top == 2'd2 && !upper) ? 2'd1 : top;
      value = mirror[k] ? ((mask + 12'd1 - low) & mask) : low;
    end

    x = (value == 12'd2) ? 12'd1 : value;
    for (int k = 2; k <= 6; k++) begin
      lead = 12'(head[2*k-1-:2]) << (2 * k - 2);
      x = mirror[k] ? (12'd1 << (2 * k - 2)) - x : lead | x;
    end

    if (x <= frame_word - x) begin
      split_small = x;
      split_large = frame_word - x;
    end else begin
      split_small = frame_word - x;
      split_large = x;
    end
  end

  // switching vectors, greedy from the msb
  // for a member of S_6 the running error sum is always 0, r, r - 2^i, 2r or 2(r - 2^i),
  // with r the word below bit i, so a five-state machine stands in for the adder chain.
  localparam logic [2:0] ZERO = 3'd0;
  localparam logic [2:0] ABOVE = 3'd1;
  localparam logic [2:0] BELOW = 3'd2;
  localparam logic [2:0] ABOVE_TWICE = 3'd3;
  localparam logic [2:0] BELOW_TWICE = 3'd4;

  function automatic logic [3:0] mode_step(input logic [2:0] state, input logic bit_value,
                                           input logic lower);
    case ({state, bit_value, lower})
      {ZERO, 2'b01}:        return {1'b0, ABOVE};
      {ZERO, 2'b11}:        return {1'b0, BELOW};
      {ABOVE, 2'b01}:       return {1'b1, ZERO};
      {ABOVE, 2'b11}:       return {1'b0, ABOVE_TWICE};
      {BELOW, 2'b01}:       return {1'b0, BELOW_TWICE};
      {BELOW, 2'b10}:       return {1'b1, ZERO};
      {BELOW, 2'b11}:       return {1'b1, ZERO};
      {ABOVE_TWICE, 2'b01}: return {1'b1, ABOVE};
      {BELOW_TWICE, 2'b11}: return {1'b1, BELOW};
      default:              return {1'b0, ZERO};
    endcase
  endfunction

  function automatic logic [11:0] modes(input logic [11:0] x);
    logic [2:0] state;
    logic [3:0] step;
    state = ZERO;
    for (int i = 11; i >= 0; i--) begin
      step = mode_step(state, x[i], (x & ((12'd1 << i) - 12'd1)) != '0);
      modes[i] = step[3];
      state = step[2:0];
    end
  endfunction

  assign dac1_minus = modes(split_small);
  assign dac2_minus = modes(split_large);

  // bit i is loaded at the rising edge that ends cycle 4 + i
  assign bit_index = 4'(cycle - 5'(CLEAR - 1));
  assign dac1_bit = split_small[bit_index];
  assign dac1_mode = dac1_minus[bit_index];
  assign dac2_bit = split_large[bit_index];
  assign dac2_mode = dac2_minus[bit_index];

  // enables of cycle next_cycle + 1, loaded one cycle early
  function automatic logic [3:0] charge(input logic bit_value, input logic minus);
    return {minus & ~bit_value, minus & bit_value, ~minus & ~bit_value, ~minus & bit_value};
  endfunction

  always_comb begin : enable_table
    logic [4:0] target;
    target = next_cycle + 5'd1;
    phi1_target = '0;
    if (active) begin
      if (target == CLEAR) begin
        phi1_target[1] = 1'b1;
        phi1_target[3] = 1'b1;
        phi1_target[6] = 1'b1;
        phi1_target[8] = 1'b1;
      end
      if (target >= FIRST_BIT && target <= LAST_BIT) begin
        phi1_target[3:0] = charge(dac1_bit, dac1_mode);
        phi1_target[8:5] = charge(dac2_bit, dac2_mode);
      end
      if (target == HOLD1) phi1_target[4] = 1'b1;
      if (target == HOLD2) phi1_target[9] = 1'b1;
      if (target == HOLD1 || target == HOLD2) phi1_target[10] = 1'b1;
    end
  end

  // phi1 class: rising-edge hold, falling-edge launch
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) phi1_hold <= '0;
    else phi1_hold <= phi1_target;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) phi1_out <= '0;
    else phi1_out <= phi1_hold;

  // phi2 class: rising-edge launch in its own cycle
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) phi2_out <= '0;
    else begin
      phi2_out[0] <= active && next_cycle >= CLEAR && next_cycle <= LAST_BIT;
      phi2_out[1] <= active && next_cycle >= HOLD1;
    end

  // phase clock gate, decided a cycle ahead
  // run takes no asynchronous reset, so an rst_n asserted in cycle 19 still lets cycle 0's
  // high half through to end h4.
  always_ff @(posedge clk)
    run <= reset_n && active && next_cycle >= CLEAR - 1 && next_cycle <= HOLD2;

  always_latch
    if (!clk) run_latched <= run;

  assign phase_clk = clk & run_latched;

endmodule
