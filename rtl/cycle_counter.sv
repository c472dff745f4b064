module cycle_counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] count,
    output logic       strobe
);

  // same edge as the delay chain, half a period from the comparator's decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      strobe <= 1'b0;
    end else begin
      count  <= count + 6'd1;
      strobe <= (count == 6'd62);
    end
  end

endmodule
