module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic        strobe,
    output logic [19:0] dout,
    output logic        dvalid
);

  // wrap-around arithmetic is exact for a cic, so every stage is as wide as the word
  localparam int WIDTH = 20;

  logic [WIDTH-1:0] sample;
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign sample = bs ? WIDTH'(1) : {WIDTH{1'b1}};

  // integrators, bs taken on the rising edge where it has been stable for half a period
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + sample;
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // combs at the word rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout   <= '0;
    end else if (strobe) begin
      delay1 <= integrator3;
      delay2 <= comb1;
      delay3 <= comb2;
      dout   <= comb3;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dvalid <= 1'b0;
    else dvalid <= strobe;
  end

endmodule
