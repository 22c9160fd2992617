module shoclk_handshake #(
  parameter int WIDTH = 8
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [WIDTH-1:0] destination_data
);

  logic             request;
  logic             request_synced;
  logic             acknowledge;
  logic             acknowledge_synced;
  logic [WIDTH-1:0] held;

  // source: hold a word until the destination has taken it
  shoclk_sync acknowledge_sync (
    .clock  (source_clock),
    .reset_n(source_reset_n),
    .data   (acknowledge),
    .synced (acknowledge_synced)
  );

  always_ff @(posedge source_clock or negedge source_reset_n)
    if (!source_reset_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (acknowledge_synced == request) begin
      held    <= source_data;
      request <= ~request;
    end

  // destination: take the held word on each new request
  shoclk_sync request_sync (
    .clock  (destination_clock),
    .reset_n(destination_reset_n),
    .data   (request),
    .synced (request_synced)
  );

  always_ff @(posedge destination_clock or negedge destination_reset_n)
    if (!destination_reset_n) begin
      destination_data <= '0;
      acknowledge      <= 1'b0;
    end else if (request_synced != acknowledge) begin
      destination_data <= held;
      acknowledge      <= request_synced;
    end

endmodule
