module delay_chain (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       d,
    output logic [3:0] q,
    output logic [3:0] qb,
    output logic       bs
);

  // reset pattern gives equal push and pull on the main taps, so the dac output is zero
  localparam logic [3:0] RESET_STATE = 4'b0101;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q <= RESET_STATE;
    else q <= {q[2:0], d};
  end

  assign qb = ~q;
  assign bs = q[0];

endmodule
