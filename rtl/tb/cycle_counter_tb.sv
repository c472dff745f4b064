`timescale 1ns / 1ps

module cycle_counter_tb;

  localparam realtime PERIOD = 1953.125;
  localparam realtime SETTLE = 10.0;
  localparam int RESET_CYCLES = 4;

  int cycles = 131072;
  int mid_reset_cycle = 70037;

  logic clk = 1'b0;
  logic rst_n;
  logic [5:0] count, count_expected;
  logic strobe, strobe_expected;

  int checked_cycles = 0;
  int failures = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;

  cycle_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .count(count),
      .strobe(strobe)
  );

  cycle_counter_model model (
      .clk(clk),
      .rst_n(rst_n),
      .count(count_expected),
      .strobe(strobe_expected)
  );

  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
  // so an xor reduction finds the unknown bits
  function automatic bit outputs_unknown();
    return (^{count, strobe}) === 1'bx;
  endfunction

  task automatic compare(input string where);
    if (reset_seen && outputs_unknown()) reset_unknowns++;
    if ({count, strobe} !== {count_expected, strobe_expected}) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0.1f ns: count=%0d strobe=%b, expected count=%0d strobe=%b", where,
                 $realtime, count, strobe, count_expected, strobe_expected);
    end
  endtask

  // every cycle, just ahead of the rising edge that the decimator samples the strobe on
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
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("mid_reset=%d", mid_reset_cycle));

    // rst_n is undriven for the first nanosecond of power-up
    #1 assert_reset();

    // mid-run reset with the count away from zero, asserted in the high phase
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
