// Reset synchroniser, first stage without its reset (test input)

module tafxc_sync (
  input  logic clk,
  input  logic rst_n,
  output logic held
);

  logic released;

  // set on a rising clock edge, never cleared
  always_ff @(posedge clk) begin
    released <= 1'b1;
  end

  assign held = ~released;

endmodule
