`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime PERIOD = 1953.125;
  localparam realtime BS_DELAY = 1.0;
  localparam int RESET_CYCLES = 4;
  localparam int MAX_BITS = 1 << 16;

  logic clk = 1'b0;
  logic rst_n;
  logic bs;
  logic [5:0] count;
  logic strobe;
  logic [19:0] dout;
  logic dvalid;

  logic bits[MAX_BITS];
  int bit_count = 0;
  int rising_edges = 0;
  string path;

  cycle_counter counter (
      .clk(clk),
      .rst_n(rst_n),
      .count(count),
      .strobe(strobe)
  );

  decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .strobe(strobe),
      .dout(dout),
      .dvalid(dvalid)
  );

  // clock low first, rising at half a period, as in the loop benches
  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  always @(posedge clk) if (rst_n === 1'b1) rising_edges++;

  // the word loaded at the last rising edge, read half a period later
  always @(negedge clk)
    if (dvalid === 1'b1 && rising_edges <= bit_count)
      $display("word %0d %0d", rising_edges - 1, $signed(dout));
    else if (dvalid !== 1'b0 && rst_n === 1'b1)
      $display("dvalid unknown at %0.1f ns", $realtime);

  initial begin
    if (!$value$plusargs("bits=%s", path) || !$value$plusargs("count=%d", bit_count)) begin
      $display("usage: +bits=FILE +count=N");
      $finish;
    end
    if (bit_count < 1 || bit_count > MAX_BITS) begin
      $display("count %0d out of range", bit_count);
      $finish;
    end
    $readmemb(path, bits, 0, bit_count - 1);

    rst_n = 1'b0;
    bs = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);
    fork
      #(PERIOD / 4) rst_n = 1'b1;
    join_none

    // bit k just after the falling edge ahead of rising edge k
    for (int k = 0; k < bit_count; k++) begin
      #(BS_DELAY) bs = bits[k];
      @(negedge clk);
    end
    #(PERIOD / 4);
    $display("run complete");
    $finish;
  end

endmodule
