module registers (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       write,
  input  logic [7:0] write_data,
  output logic [7:0] margin,
  output logic [7:0] sent_margin
);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      margin      <= 8'd13;
      sent_margin <= 8'd13;
    end else begin
      if (write && write_data == 8'd0)
        margin <= 8'd13;
      else if (write)
        margin <= write_data[7:0];
      sent_margin <= margin;
    end

endmodule
