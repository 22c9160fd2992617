module shoclk_feedback (
  input  logic        feedback,
  input  logic        reset_n,
  input  logic        pump_on,
  input  logic [2:0]  reference_gray,
  output logic [10:0] count_gray,
  output logic        missing
);

  logic [10:0] count;
  logic [10:0] count_next;
  logic [2:0]  reference_synced;
  logic [2:0]  reference_previous;
  logic        reference_seen;
  logic        armed_n;
  logic        edges;

  // edge counter, Gray coded for the reference domain
  assign count_next = count + 11'd1;

  always_ff @(posedge feedback or negedge reset_n)
    if (!reset_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // reference edges seen from here
  shoclk_sync #(.WIDTH(3)) reference_sync (
    .clock  (feedback),
    .reset_n(reset_n),
    .data   (reference_gray),
    .synced (reference_synced)
  );

  always_ff @(posedge feedback or negedge reset_n)
    if (!reset_n) reference_previous <= '0;
    else          reference_previous <= reference_synced;

  assign reference_seen = reference_synced != reference_previous;

  // the detector is cleared at once whenever the pump is off
  shoclk_reset_sync arm_sync (
    .clock   (feedback),
    .reset_n (reset_n & pump_on),
    .synced_n(armed_n)
  );

  // Missing reference: the synchroniser takes the first two of the four fb edges, so two more
  // without a change suffice. Counting four here let C1 move about 100 mV, because dn slows the
  // ring and stretches every fb period.
  always_ff @(posedge feedback or negedge armed_n)
    if (!armed_n) begin
      edges   <= 1'b0;
      missing <= 1'b0;
    end else if (reference_seen) begin
      edges <= 1'b0;
    end else if (!missing) begin
      edges   <= 1'b1;
      missing <= edges;
    end

endmodule
