// Reset synchroniser, first stage

module tafxc_sync (
  input  logic clk,
  input  logic rst_n,
  output logic release_n
);

  // clear at once, release on a rising clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_n <= 1'b0;
    else        release_n <= 1'b1;
  end

endmodule
