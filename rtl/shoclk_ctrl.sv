module shoclk_ctrl (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        \ref ,
  input  logic        fb,
  input  logic        win,
  output logic [1:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  ratio,
  output logic        load,
  output logic        cp_en,
  output logic        pre_en,
  output logic [1:0]  pre_sel,
  output logic        rst,
  output logic        clk_en,
  output logic        pd,
  output logic        lock,
  output logic        irq
);

  localparam int STATUS_WIDTH = 75;

  logic        reference_reset_n;
  logic        feedback_reset_n;

  logic        enable;
  logic        start_request;
  logic        ratio_request;
  logic [3:0]  sent_ratio;
  logic [7:0]  sent_margin;
  logic        ratio_pending;
  logic [15:0] timeout;
  logic        override_on;
  logic [1:0]  override_band;
  logic [3:0]  override_trim;
  logic        override_preset_on;
  logic [1:0]  override_preset_tap;
  logic        override_pump_on;
  logic        reference_absent;
  logic        missing_in_registers;
  logic        lock_allowed;

  logic        enable_synced;
  logic        start_synced;
  logic        ratio_synced;
  logic        absent_synced;
  logic        missing_synced;
  logic        window_synced;
  logic [10:0] feedback_gray_synced;

  logic [1:0]  sequencer_band;
  logic [3:0]  sequencer_trim;
  logic        sequencer_pump_on;
  logic        sequencer_preset_on;
  logic [1:0]  sequencer_preset_tap;
  logic        sequencer_hold;
  logic        sequencer_clock_on;
  logic        reference_divided;
  logic [2:0]  reference_gray;

  logic [10:0] feedback_gray;
  logic        feedback_missing;

  logic [STATUS_WIDTH-1:0] status_source;
  logic [STATUS_WIDTH-1:0] status;
  logic        sequencer_lock;
  logic        sequencer_busy;
  logic [3:0]  state_code;
  logic        start_taken;
  logic        ratio_taken;
  logic        loss_of_lock_toggle;
  logic        calibration_failed;
  logic        ratio_unavailable;
  logic [20:0] band_table;
  logic [27:0] trim_table;
  logic [10:0] last_count;
  logic [1:0]  last_band;
  logic [1:0]  last_tap;

  // reset releases, one for each clock domain; pclk takes presetn as APB does
  shoclk_reset_sync reference_reset (
    .clock   (\ref ),
    .reset_n (presetn),
    .synced_n(reference_reset_n)
  );

  shoclk_reset_sync feedback_reset (
    .clock   (fb),
    .reset_n (presetn),
    .synced_n(feedback_reset_n)
  );

  // pclk domain
  shoclk_registers registers (
    .clock              (pclk),
    .reset_n            (presetn),
    .select             (psel),
    .access             (penable),
    .write              (pwrite),
    .address            (paddr),
    .write_data         (pwdata),
    .read_data          (prdata),
    .error              (pslverr),
    .reference_absent   (reference_absent),
    .feedback_missing   (missing_in_registers),
    .sequencer_lock     (status[0]),
    .sequencer_busy     (status[1]),
    .state_code         (status[5:2]),
    .start_taken        (status[6]),
    .ratio_taken        (status[7]),
    .loss_of_lock_toggle(status[8]),
    .calibration_failed (status[9]),
    .ratio_unavailable  (status[10]),
    .band_table         (status[31:11]),
    .trim_table         (status[59:32]),
    .last_count         (status[70:60]),
    .last_band          (status[72:71]),
    .last_tap           (status[74:73]),
    .enable             (enable),
    .start_request      (start_request),
    .ratio_request      (ratio_request),
    .sent_ratio         (sent_ratio),
    .sent_margin        (sent_margin),
    .ratio_pending      (ratio_pending),
    .timeout            (timeout),
    .override_on        (override_on),
    .override_band      (override_band),
    .override_trim      (override_trim),
    .override_preset_on (override_preset_on),
    .override_preset_tap(override_preset_tap),
    .override_pump_on   (override_pump_on),
    .lock_allowed       (lock_allowed),
    .irq                (irq)
  );

  assign pready = 1'b1;

  shoclk_watchdog watchdog (
    .clock            (pclk),
    .reset_n          (presetn),
    .reference_divided(reference_divided),
    .timeout          (timeout),
    .absent           (reference_absent)
  );

  shoclk_sync missing_to_registers (
    .clock  (pclk),
    .reset_n(presetn),
    .data   (feedback_missing),
    .synced (missing_in_registers)
  );

  // sequencer status to pclk, bundled words in a four-phase handshake
  assign status_source = {last_tap, last_band, last_count, trim_table, band_table, ratio_unavailable,
                          calibration_failed, loss_of_lock_toggle, ratio_taken, start_taken,
                          state_code, sequencer_busy, sequencer_lock};

  shoclk_handshake #(.WIDTH(STATUS_WIDTH)) status_bridge (
    .source_clock       (\ref ),
    .source_reset_n     (reference_reset_n),
    .source_data        (status_source),
    .destination_clock  (pclk),
    .destination_reset_n(presetn),
    .destination_data   (status)
  );

  // ref domain; sent_ratio and sent_margin are still while their request toggles
  shoclk_sync enable_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(enable), .synced(enable_synced)
  );

  shoclk_sync start_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(start_request), .synced(start_synced)
  );

  shoclk_sync ratio_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(ratio_request), .synced(ratio_synced)
  );

  shoclk_sync absent_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(reference_absent), .synced(absent_synced)
  );

  shoclk_sync missing_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(feedback_missing), .synced(missing_synced)
  );

  shoclk_sync window_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(win), .synced(window_synced)
  );

  shoclk_sync #(.WIDTH(11)) count_to_reference (
    .clock(\ref ), .reset_n(reference_reset_n), .data(feedback_gray), .synced(feedback_gray_synced)
  );

  shoclk_sequencer sequencer (
    .clock             (\ref ),
    .reset_n           (reference_reset_n),
    .enable            (enable_synced),
    .start_request     (start_synced),
    .ratio_request     (ratio_synced),
    .requested_ratio   (sent_ratio),
    .requested_margin  (sent_margin),
    .reference_absent  (absent_synced),
    .feedback_missing  (missing_synced),
    .window            (window_synced),
    .feedback_gray     (feedback_gray_synced),
    .band              (sequencer_band),
    .trim              (sequencer_trim),
    .ratio             (ratio),
    .load              (load),
    .pump_on           (sequencer_pump_on),
    .preset_on         (sequencer_preset_on),
    .preset_tap        (sequencer_preset_tap),
    .hold              (sequencer_hold),
    .clock_on          (sequencer_clock_on),
    .lock              (sequencer_lock),
    .busy              (sequencer_busy),
    .state_code        (state_code),
    .start_taken       (start_taken),
    .ratio_taken       (ratio_taken),
    .loss_of_lock      (loss_of_lock_toggle),
    .calibration_failed(calibration_failed),
    .ratio_unavailable (ratio_unavailable),
    .band_table        (band_table),
    .trim_table        (trim_table),
    .last_count        (last_count),
    .last_band         (last_band),
    .last_tap          (last_tap),
    .reference_divided (reference_divided),
    .reference_gray    (reference_gray)
  );

  // fb domain
  shoclk_feedback feedback_counter (
    .feedback      (fb),
    .reset_n       (feedback_reset_n),
    .pump_on       (sequencer_pump_on),
    .reference_gray(reference_gray),
    .count_gray    (feedback_gray),
    .missing       (feedback_missing)
  );

  // analog controls; the missing-reference path acts without waiting for a clock
  assign band    = override_on ? override_band : sequencer_band;
  assign trim    = override_on ? override_trim : sequencer_trim;
  assign pre_en  = override_on ? override_preset_on : sequencer_preset_on;
  assign pre_sel = override_on ? override_preset_tap : sequencer_preset_tap;
  assign cp_en   = override_on ? override_pump_on : sequencer_pump_on && !feedback_missing && enable;
  assign rst     = sequencer_hold || feedback_missing || !enable;
  assign clk_en  = sequencer_clock_on && !ratio_pending && enable;
  assign pd      = !enable;

  // the pin rises with clk_en on the reference edge; STATUS shows it after the status crossing
  assign lock    = sequencer_lock && lock_allowed;

endmodule
