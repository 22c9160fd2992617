module shoclk_watchdog (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        reference_divided,
  input  logic [15:0] timeout,
  output logic        absent
);

  logic        divided_synced;
  logic        divided_previous;
  logic [15:0] elapsed;

  shoclk_sync divided_sync (
    .clock  (clock),
    .reset_n(reset_n),
    .data   (reference_divided),
    .synced (divided_synced)
  );

  // cycles since the last edge of ref/32
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      divided_previous <= 1'b0;
      elapsed          <= '0;
      absent           <= 1'b0;
    end else begin
      divided_previous <= divided_synced;
      if (divided_synced != divided_previous) begin
        elapsed <= '0;
        absent  <= 1'b0;
      end else if (elapsed >= timeout) begin
        absent <= 1'b1;
      end else begin
        elapsed <= elapsed + 16'd1;
      end
    end

endmodule
