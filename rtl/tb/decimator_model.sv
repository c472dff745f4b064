// a word is the weighted sum of 190 bits with the sinc3 weights, the weight of lag k being
// the sum over j of (-1)^j C(3, j) C(k - 64 j + 2, 2); bits before reset count as zero
module decimator_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic        strobe,
    output logic [19:0] dout,
    output logic        dvalid
);

  localparam int RATIO = 64;
  localparam int TAPS = 3 * (RATIO - 1) + 1;

  // one edge for each integrator, so a word taken at a strobe edge ends with
  // the bit taken three edges before it
  localparam int LATENCY = 3;

  int weight[TAPS];
  int past[TAPS + LATENCY];
  int newest;
  int sum;

  function automatic int pairs(input int n);
    return (n < 0) ? 0 : (n + 1) * (n + 2) / 2;
  endfunction

  initial begin
    for (int k = 0; k < TAPS; k++)
      weight[k] = pairs(k) - 3 * pairs(k - RATIO) + 3 * pairs(k - 2 * RATIO) - pairs(k - 3 * RATIO);
  end

  // past is a ring, with the bit taken n edges ago at newest - n
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      foreach (past[n]) past[n] = 0;
      newest = 0;
      dout   = '0;
      dvalid = 1'b0;
    end else begin
      newest = (newest + 1) % $size(past);
      past[newest] = bs ? 1 : -1;

      if (strobe) begin
        sum = 0;
        for (int k = 0; k < TAPS; k++) sum += weight[k] * past[(newest - k - LATENCY + $size(past)) % $size(past)];
        dout = 20'(sum);
      end
      dvalid = strobe;
    end
  end

endmodule
