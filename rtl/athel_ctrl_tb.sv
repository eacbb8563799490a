`timescale 1ns / 1ps

module athel_ctrl_tb;

  localparam int MAX_VECTORS = 200000;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic strobe = 1'b0;
  logic [11:0] y = 'x;
  logic [15:0] ctl;

  athel_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .strobe(strobe),
      .y(y),
      .ctl(ctl)
  );

  // vector word: {bit0 edge, check, rst_n, strobe, y[11:0], ctl high half, ctl low half}
  logic [47:0] vectors[MAX_VECTORS];
  string vector_file;
  int count;

  int checks = 0;
  int failures = 0;
  int bit0_failures = 0;
  int reported = 0;
  bit reset_seen = 1'b0;
  bit released = 1'b0;

  logic [15:0] unknown_ctl = '0;
  logic [61:0] unknown_state = '0;
  logic [61:0] state;

  assign state = {
    dut.reset_sync, dut.word, dut.frame_word, dut.running, dut.cycle,
    dut.phi1_hold, dut.phi1_out, dut.phi2_out
  };

  function automatic int mismatches(input logic [15:0] seen, input logic [15:0] expected);
    int n = 0;
    for (int b = 0; b < 16; b++) if (seen[b] !== expected[b]) n++;
    return n;
  endfunction

  task automatic compare(input logic [15:0] expected, input int index, input string where);
    int n;
    checks++;
    n = mismatches(ctl, expected);
    if (n != 0) begin
      failures += n;
      if (reported < REPORT_LIMIT) begin
        $display("mismatch: vector %0d %s ctl %h expected %h", index, where, ctl, expected);
        reported++;
      end
    end
  endtask

  // unknown bits after the first reset release
  task automatic sample_unknown;
    if (released && $isunknown(ctl))
      for (int b = 0; b < 16; b++) if ($isunknown(ctl[b])) unknown_ctl[b] = 1'b1;
    if (released && $isunknown(state))
      for (int b = 0; b < 62; b++) if ($isunknown(state[b])) unknown_state[b] = 1'b1;
  endtask

  initial begin
    logic [47:0] v;
    logic [15:0] high_half, low_half;
    bit check, bit0_edge;
    int n;

    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("count=%d", count)) begin
      $display("error: +vectors=FILE and +count=N are required");
      $finish;
    end
    if (count < 1 || count > MAX_VECTORS) begin
      $display("error: vector count %0d outside 1 to %0d", count, MAX_VECTORS);
      $finish;
    end
    $readmemh(vector_file, vectors, 0, count - 1);

    for (int c = 0; c < count; c++) begin
      v = vectors[c];
      if ($isunknown(v[47:44]) || $isunknown(v[31:0])) begin
        $display("error: vector %0d is unreadable", c);
        $finish;
      end
      bit0_edge = v[47];
      check = v[46];
      high_half = v[31:16];
      low_half = v[15:0];

      // inputs settle 40 ns before the rising edge
      rst_n = v[45];
      strobe = v[44];
      y = v[43:32];
      if (!rst_n) reset_seen = 1'b1;
      else if (reset_seen) released = 1'b1;

      // asynchronous reset must clear ctl before the edge
      #30;
      if (check && !rst_n) compare(16'h0000, c, "reset");
      sample_unknown();

      #10 clk = 1'b1;
      #20;
      if (check) compare(high_half, c, "after rise");
      if (check && bit0_edge) begin
        n = mismatches({2'b00, dut.phi1_hold}, {2'b00, low_half[13:0]});
        failures += n;
        bit0_failures += n;
        if (n != 0 && reported < REPORT_LIMIT) begin
          $display("mismatch: vector %0d bit 0 enables %h expected %h", c, dut.phi1_hold,
                   low_half[13:0]);
          reported++;
        end
      end
      sample_unknown();
      #180;
      if (check) compare(high_half, c, "phi1");

      #50 clk = 1'b0;
      #20;
      if (check) compare(low_half, c, "after fall");
      sample_unknown();
      #180;
      if (check) compare(low_half, c, "phi2");
      sample_unknown();
      #10;
    end

    $display("summary: vectors %0d checks %0d failures %0d bit0_failures %0d unknown_outputs %0d",
             count, checks, failures, bit0_failures, $countones(unknown_ctl) + $countones(unknown_state));
    $finish;
  end

endmodule
