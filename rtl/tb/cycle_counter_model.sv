// count and strobe follow from the number of falling edges since reset alone
module cycle_counter_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] count,
    output logic       strobe
);

  localparam int PERIOD_CYCLES = 64;

  int edges_since_reset;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) edges_since_reset = 0;
    else edges_since_reset++;

    count  = 6'(edges_since_reset % PERIOD_CYCLES);
    strobe = (edges_since_reset % PERIOD_CYCLES) == PERIOD_CYCLES - 1;
  end

endmodule
