`timescale 1ns / 1ps

module delay_chain_tb;

  localparam realtime PERIOD = 1953.125;
  localparam realtime DECISION_DELAY = 5.0;
  localparam realtime SETTLE = 10.0;
  localparam int RESET_CYCLES = 4;

  int cycles = 2000;
  int mid_reset_cycle = 1000;
  int seed = 1;

  logic clk = 1'b0;
  logic rst_n;
  logic d = 1'b0;
  logic [3:0] q, qb;
  logic bs;
  logic [3:0] q_expected, qb_expected;
  logic bs_expected;

  int checked_cycles = 0;
  int failures = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;

  delay_chain dut (
      .clk(clk),
      .rst_n(rst_n),
      .d(d),
      .q(q),
      .qb(qb),
      .bs(bs)
  );

  delay_chain_model model (
      .clk(clk),
      .rst_n(rst_n),
      .d(d),
      .q(q_expected),
      .qb(qb_expected),
      .bs(bs_expected)
  );

  // clock low first, rising at half a period
  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // comparator decision a short time after the rising edge
  always @(posedge clk) d <= #(DECISION_DELAY) 1'($random(seed));

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
  // so an xor reduction finds the unknown bits
  function automatic bit outputs_unknown();
    return (^{q, qb, bs}) === 1'bx;
  endfunction

  task automatic compare(input string where);
    if (reset_seen && outputs_unknown()) reset_unknowns++;
    if ({q, qb, bs} !== {q_expected, qb_expected, bs_expected}) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0.1f ns: q=%b qb=%b bs=%b, expected q=%b qb=%b bs=%b", where,
                 $realtime, q, qb, bs, q_expected, qb_expected, bs_expected);
    end
  endtask

  // every cycle, just ahead of the rising edge
  always @(negedge clk) begin
    #(PERIOD / 2 - SETTLE);
    compare("cycle");
    checked_cycles++;
  end

  task automatic assert_reset();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #(SETTLE);
    compare("reset");
    repeat (RESET_CYCLES) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("mid_reset=%d", mid_reset_cycle));

    // rst_n is undriven for the first nanosecond of power-up
    #1 assert_reset();

    // mid-run reset, asserted in the high phase away from any edge
    wait (checked_cycles == mid_reset_cycle);
    @(posedge clk);
    #(PERIOD / 4) assert_reset();

    wait (checked_cycles == cycles);
    $display("checked_cycles = %0d", checked_cycles);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("run complete");
    $finish;
  end

endmodule
