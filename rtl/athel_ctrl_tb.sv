`timescale 1ns / 1ps

module athel_ctrl_tb;

  localparam int MAX_VECTORS = 200000;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic strobe = 1'b0;
  logic [11:0] y = 'x;
  logic [12:0] ctl;
  logic phase_clk;
  logic [13:0] pins;

  athel_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .strobe(strobe),
      .y(y),
      .ctl(ctl),
      .phase_clk(phase_clk)
  );

  assign pins = {phase_clk, ctl};

  // vector word: {bit0 edge, check, rst_n, strobe, y[11:0], pins high half, pins low half}
  logic [47:0] vectors[MAX_VECTORS];
  string vector_file;
  int count;

  int checks = 0;
  int failures = 0;
  int bit0_failures = 0;
  int reported = 0;
  bit reset_seen = 1'b0;
  bit released = 1'b0;
  bit reset_clocked = 1'b0;
  realtime clk_edge_time = 0.0;

  logic [13:0] unknown_pins = '0;
  logic [57:0] unknown_state = '0;
  logic [57:0] state;

  assign state = {
    dut.reset_sync, dut.word, dut.frame_word, dut.running, dut.cycle,
    dut.phi1_hold, dut.phi1_out, dut.phi2_out, dut.run, dut.run_latched
  };

  function automatic int mismatches(input logic [13:0] seen, input logic [13:0] expected,
                                    input logic [13:0] checked);
    int n = 0;
    for (int b = 0; b < 14; b++) if (checked[b] && seen[b] !== expected[b]) n++;
    return n;
  endfunction

  task automatic compare(input logic [13:0] expected, input logic [13:0] checked, input int index,
                         input string where);
    int n;
    checks++;
    n = mismatches(pins, expected, checked);
    if (n != 0) begin
      failures += n;
      if (reported < REPORT_LIMIT) begin
        $display("mismatch: vector %0d %s pins %h expected %h", index, where, pins, expected);
        reported++;
      end
    end
  endtask

  // unknown bits after the first reset release, and in phase_clk from the first clocked reset
  task automatic sample_unknown;
    if (reset_clocked && $isunknown(phase_clk)) unknown_pins[13] = 1'b1;
    if (released && $isunknown(pins))
      for (int b = 0; b < 14; b++) if ($isunknown(pins[b])) unknown_pins[b] = 1'b1;
    if (released && $isunknown(state))
      for (int b = 0; b < 58; b++) if ($isunknown(state[b])) unknown_state[b] = 1'b1;
  endtask

  // phase_clk switches only with clk, and is known from the first falling edge in reset on
  always @(phase_clk)
    if (reset_clocked) begin
      if ($isunknown(phase_clk)) unknown_pins[13] = 1'b1;
      else if ($realtime != clk_edge_time || phase_clk !== clk) begin
        failures++;
        if (reported < REPORT_LIMIT) begin
          $display("mismatch: phase_clk switched to %b at %0t, not with a matching clk edge",
                   phase_clk, $time);
          reported++;
        end
      end
    end

  initial begin
    logic [47:0] v;
    logic [13:0] high_half, low_half;
    logic [13:0] high_checked;
    bit check, bit0_edge;
    bit previous_check = 1'b0;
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
      if ($isunknown(v[47:44]) || $isunknown(v[31:0]) || v[31:30] != 2'b00 || v[15:14] != 2'b00) begin
        $display("error: vector %0d is unreadable", c);
        $finish;
      end
      bit0_edge = v[47];
      check = v[46];
      high_half = v[29:16];
      low_half = v[13:0];

      // phase_clk in a high half comes from the cycle before, which must itself be checked
      high_checked = previous_check ? '1 : 14'h1fff;
      previous_check = check;

      // inputs settle 40 ns before the rising edge
      rst_n = v[45];
      strobe = v[44];
      y = v[43:32];
      if (!rst_n) reset_seen = 1'b1;
      else if (reset_seen) released = 1'b1;

      // asynchronous reset must clear the pins before the edge
      #30;
      if (check && !rst_n) compare(14'h0000, '1, c, "reset");
      sample_unknown();

      #10;
      clk_edge_time = $realtime;
      clk = 1'b1;
      #20;
      if (check) compare(high_half, high_checked, c, "after rise");
      if (check && bit0_edge) begin
        n = mismatches({3'b000, dut.phi1_hold}, {3'b000, low_half[10:0]}, '1);
        failures += n;
        bit0_failures += n;
        if (n != 0 && reported < REPORT_LIMIT) begin
          $display("mismatch: vector %0d bit 0 enables %h expected %h", c, dut.phi1_hold,
                   low_half[10:0]);
          reported++;
        end
      end
      sample_unknown();
      #180;
      if (check) compare(high_half, high_checked, c, "phi1");

      #50;
      clk_edge_time = $realtime;
      clk = 1'b0;
      #20;
      if (!rst_n) reset_clocked = 1'b1;
      if (check) compare(low_half, '1, c, "after fall");
      sample_unknown();
      #180;
      if (check) compare(low_half, '1, c, "phi2");
      sample_unknown();
      #10;
    end

    $display("summary: vectors %0d checks %0d failures %0d bit0_failures %0d unknown_outputs %0d",
             count, checks, failures, bit0_failures, $countones(unknown_pins) + $countones(unknown_state));
    $finish;
  end

endmodule
