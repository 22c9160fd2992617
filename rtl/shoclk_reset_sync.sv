module shoclk_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic synced_n
);

  logic first;

  // asserts at once, releases on the second clock edge
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first    <= 1'b0;
      synced_n <= 1'b0;
    end else begin
      first    <= 1'b1;
      synced_n <= first;
    end

endmodule
