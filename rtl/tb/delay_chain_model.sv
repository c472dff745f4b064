// q[k] carries the decision taken k + 1 falling edges ago; until that many
// edges have passed since reset, it carries the reset pattern shifted along
module delay_chain_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       d,
    output logic [3:0] q,
    output logic [3:0] qb,
    output logic       bs
);

  localparam logic [3:0] RESET_PATTERN = 4'b0101;
  localparam int DEPTH = 4;

  bit decisions[DEPTH];
  int edges_since_reset;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges_since_reset = 0;
    end else begin
      for (int age = DEPTH - 1; age > 0; age--) decisions[age] = decisions[age-1];
      decisions[0] = d;
      if (edges_since_reset < DEPTH) edges_since_reset++;
    end

    for (int tap = 0; tap < DEPTH; tap++)
      q[tap] = (tap < edges_since_reset) ? decisions[tap] : RESET_PATTERN[tap-edges_since_reset];
    qb = ~q;
    bs = q[0];
  end

endmodule
