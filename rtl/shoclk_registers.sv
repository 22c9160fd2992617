module shoclk_registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        select,
  input  logic        access,
  input  logic        write,
  input  logic [5:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] read_data,
  output logic        error,
  input  logic        reference_absent,
  input  logic        feedback_missing,
  input  logic        sequencer_lock,
  input  logic        sequencer_busy,
  input  logic [3:0]  state_code,
  input  logic        start_taken,
  input  logic        ratio_taken,
  input  logic        loss_of_lock_toggle,
  input  logic        calibration_failed,
  input  logic        ratio_unavailable,
  input  logic [20:0] band_table,
  input  logic [27:0] trim_table,
  input  logic [10:0] last_count,
  input  logic [1:0]  last_band,
  input  logic [1:0]  last_tap,
  output logic        enable,
  output logic        start_request,
  output logic        ratio_request,
  output logic [3:0]  sent_ratio,
  output logic [7:0]  sent_margin,
  output logic        ratio_pending,
  output logic [15:0] timeout,
  output logic        override_on,
  output logic [1:0]  override_band,
  output logic [3:0]  override_trim,
  output logic        override_preset_on,
  output logic [1:0]  override_preset_tap,
  output logic        override_pump_on,
  output logic        lock_allowed,
  output logic        irq
);

  localparam logic [5:0] CTRL     = 6'h00;
  localparam logic [5:0] STATUS   = 6'h04;
  localparam logic [5:0] BANDS    = 6'h08;
  localparam logic [5:0] TRIMS    = 6'h0c;
  localparam logic [5:0] COUNTS   = 6'h10;
  localparam logic [5:0] TIMING   = 6'h14;
  localparam logic [5:0] OVERRIDE = 6'h18;

  logic [3:0] ratio;
  logic [3:0] irq_enable;
  logic [7:0] margin;
  logic       loss_of_lock;
  logic       loss_of_reference;
  logic       loss_of_lock_seen;
  logic       reference_absent_before;
  logic       start_wanted;
  logic       start_pending;
  logic       start_outstanding;
  logic       ratio_outstanding;
  logic       known_address;
  logic       read_only;
  logic       bad_ratio;
  logic       write_strobe;
  logic       ratio_write;
  logic [3:0] written_ratio;
  logic       busy;
  logic       lock;

  // access decode
  assign written_ratio = write_data[7:4];
  assign bad_ratio     = address == CTRL && (written_ratio < 4'd6 || written_ratio > 4'd12);
  assign known_address = address <= OVERRIDE && address[1:0] == 2'b00;
  assign read_only     = address == BANDS || address == TRIMS || address == COUNTS;
  assign error         = select && access && (!known_address || (write && (read_only || bad_ratio)));
  assign write_strobe  = select && access && write && !error;
  assign ratio_write   = write_strobe && address == CTRL && written_ratio != ratio;

  // requests to the reference domain
  assign start_outstanding = start_request != start_taken;
  assign ratio_outstanding = ratio_request != ratio_taken;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable                  <= 1'b0;
      ratio                   <= 4'd12;
      irq_enable              <= '0;
      margin                  <= 8'd13;
      timeout                 <= 16'd256;
      override_on             <= 1'b0;
      override_band           <= '0;
      override_trim           <= '0;
      override_preset_on      <= 1'b0;
      override_preset_tap     <= '0;
      override_pump_on        <= 1'b0;
      loss_of_lock            <= 1'b0;
      loss_of_reference       <= 1'b0;
      loss_of_lock_seen       <= 1'b0;
      reference_absent_before <= 1'b0;
      start_wanted            <= 1'b0;
      start_pending           <= 1'b0;
      start_request           <= 1'b0;
      ratio_request           <= 1'b0;
      sent_ratio              <= 4'd12;
      sent_margin             <= 8'd13;
      ratio_pending           <= 1'b0;
      irq                     <= 1'b0;
    end else begin
      if (write_strobe) begin
        case (address)
          CTRL: begin
            enable     <= write_data[0];
            ratio      <= written_ratio;
            irq_enable <= write_data[11:8];
            if (write_data[1] && write_data[0]) start_wanted <= 1'b1;
          end
          TIMING: begin
            margin  <= write_data[7:0];
            timeout <= write_data[23:8];
          end
          OVERRIDE: begin
            override_on         <= write_data[0];
            override_band       <= write_data[2:1];
            override_trim       <= write_data[6:3];
            override_preset_on  <= write_data[7];
            override_preset_tap <= write_data[9:8];
            override_pump_on    <= write_data[10];
          end
          default: ;
        endcase
      end

      // new requests go only when the last ones were taken, so the bundled values stay still
      if (!start_outstanding && !ratio_outstanding && (start_wanted || sent_ratio != ratio)) begin
        sent_margin <= margin;
        if (start_wanted) begin
          start_request <= ~start_request;
          start_wanted  <= 1'b0;
        end
        if (sent_ratio != ratio) begin
          sent_ratio    <= ratio;
          ratio_request <= ~ratio_request;
        end
      end

      start_pending <= (write_strobe && address == CTRL && write_data[1] && write_data[0]) ||
                       start_wanted || start_outstanding;
      ratio_pending <= ratio_write || sent_ratio != ratio || ratio_outstanding;

      // sticky flags, set wins over a clear in the same cycle
      loss_of_lock_seen       <= loss_of_lock_toggle;
      reference_absent_before <= reference_absent;
      if (write_strobe && address == STATUS && write_data[1]) loss_of_lock <= 1'b0;
      if (loss_of_lock_toggle != loss_of_lock_seen)           loss_of_lock <= 1'b1;
      if (write_strobe && address == STATUS && write_data[2]) loss_of_reference <= 1'b0;
      if (reference_absent && !reference_absent_before)       loss_of_reference <= 1'b1;

      irq <= (irq_enable[0] && lock) || (irq_enable[1] && loss_of_lock) ||
             (irq_enable[2] && loss_of_reference) || (irq_enable[3] && calibration_failed);
    end

  // lock falls in the cycle of a ratio write and whenever the reference is missing
  assign lock_allowed = enable && !ratio_pending && !start_pending && !reference_absent && !feedback_missing;
  assign lock         = sequencer_lock && lock_allowed;
  assign busy = sequencer_busy || ratio_pending || start_pending;

  always_comb begin
    read_data = '0;
    case (address)
      CTRL: begin
        read_data[0]    = enable;
        read_data[7:4]  = ratio;
        read_data[11:8] = irq_enable;
      end
      STATUS: begin
        read_data[0]    = lock;
        read_data[1]    = loss_of_lock;
        read_data[2]    = loss_of_reference;
        read_data[3]    = busy;
        read_data[4]    = calibration_failed;
        read_data[5]    = ratio_unavailable;
        read_data[11:8] = state_code;
      end
      BANDS:  read_data[20:0] = band_table;
      TRIMS:  read_data[27:0] = trim_table;
      COUNTS: begin
        read_data[10:0]  = last_count;
        read_data[17:16] = last_band;
        read_data[19:18] = last_tap;
      end
      TIMING: begin
        read_data[7:0]  = margin;
        read_data[23:8] = timeout;
      end
      OVERRIDE: begin
        read_data[0]   = override_on;
        read_data[2:1] = override_band;
        read_data[6:3] = override_trim;
        read_data[7]   = override_preset_on;
        read_data[9:8] = override_preset_tap;
        read_data[10]  = override_pump_on;
      end
      default: ;
    endcase
  end

endmodule
