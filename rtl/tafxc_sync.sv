// Reset synchroniser, first stage

module tafxc_sync (
  input  logic clk,
  input  logic rst_n,
  output logic held
);

  logic released;

  // clear at once, set on a rising clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  end

  // the latch takes the inverted output (Q through an inverter)
  assign held = ~released;

endmodule
