// Toggle stage of the edge counter

module qt_tff (
  input  logic clock,
  input  logic rst_n,
  output logic q
);

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= ~q;

endmodule
