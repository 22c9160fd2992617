module shoclk_sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        start_request,
  input  logic        ratio_request,
  input  logic [3:0]  requested_ratio,
  input  logic [7:0]  requested_margin,
  input  logic        reference_absent,
  input  logic        feedback_missing,
  input  logic        window,
  input  logic [10:0] feedback_gray,
  output logic [1:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  ratio,
  output logic        load,
  output logic        pump_on,
  output logic        preset_on,
  output logic [1:0]  preset_tap,
  output logic        hold,
  output logic        clock_on,
  output logic        lock,
  output logic        busy,
  output logic [3:0]  state_code,
  output logic        start_taken,
  output logic        ratio_taken,
  output logic        loss_of_lock,
  output logic        calibration_failed,
  output logic        ratio_unavailable,
  output logic [20:0] band_table,
  output logic [27:0] trim_table,
  output logic [10:0] last_count,
  output logic [1:0]  last_band,
  output logic [1:0]  last_tap,
  output logic        reference_divided,
  output logic [2:0]  reference_gray
);

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    POWER    = 4'd1,
    IDLE     = 4'd2,
    SETTLE   = 4'd3,
    COUNT    = 4'd4,
    CHOOSE   = 4'd5,
    PRESET   = 4'd6,
    SWITCH   = 4'd7,
    LOAD     = 4'd8,
    ACQUIRE  = 4'd9,
    LOCKED   = 4'd10,
    HOLD     = 4'd11,
    REF_WAIT = 4'd12
  } state_t;

  // waits in reference cycles, each given as its last count
  localparam logic [9:0] BIAS_CYCLES       = 10'd255;
  localparam logic [9:0] SETTLE_CYCLES     = 10'd49;
  localparam logic [9:0] WINDOW_CYCLES     = 10'd255;
  localparam logic [9:0] PRESET_CYCLES     = 10'd24;
  localparam logic [9:0] SWITCH_CYCLES     = 10'd3;
  localparam logic [9:0] LOAD_TIMEOUT      = 10'd127;
  localparam logic [9:0] LOCK_TIMEOUT      = 10'd1023;
  localparam logic [9:0] RETURN_TIMEOUT    = 10'd1023;
  localparam logic [6:0] LOCK_CYCLES       = 7'd64;
  localparam logic [6:0] UNLOCK_CYCLES     = 7'd16;
  localparam logic [6:0] RETURN_CYCLES     = 7'd64;
  localparam logic [10:0] LOAD_EDGES       = 11'd5;
  localparam logic [10:0] WINDOW_EDGES     = 11'd256;

  state_t      state;
  logic [9:0]  timer;
  logic [6:0]  run;
  logic [3:0]  target;
  logic [7:0]  margin;
  logic        start_seen;
  logic        ratio_seen;
  logic        table_valid;
  logic        band_first;
  logic        research;
  logic [1:0]  target_band;
  logic [10:0] feedback_count;
  logic [10:0] mark;
  logic [10:0] elapsed_edges;
  logic [4:0]  reference_cycles;

  logic        table_start;
  logic        table_done;
  logic [6:0]  available;
  logic [13:0] chosen_bands;
  logic [27:0] chosen_trims;
  logic [6:0]  above_middle;
  logic [2:0]  target_index;
  logic        count_write;

  // fb edge count from its Gray code
  always_comb begin
    logic parity;

    parity = 1'b0;
    for (int i = 10; i >= 0; i--) begin
      parity            = parity ^ feedback_gray[i];
      feedback_count[i] = parity;
    end
  end

  assign elapsed_edges = feedback_count - mark;

  // Reference cycle counters seen by the other domains. The fb domain samples a three-bit Gray
  // count, so fb near ref/2 or ref/4 cannot alias with it as it would with a toggle.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      reference_cycles <= '0;
      reference_gray   <= '0;
    end else begin
      reference_cycles <= reference_cycles + 5'd1;
      case (reference_gray)
        3'b000:  reference_gray <= 3'b001;
        3'b001:  reference_gray <= 3'b011;
        3'b011:  reference_gray <= 3'b010;
        3'b010:  reference_gray <= 3'b110;
        3'b110:  reference_gray <= 3'b111;
        3'b111:  reference_gray <= 3'b101;
        3'b101:  reference_gray <= 3'b100;
        default: reference_gray <= 3'b000;
      endcase
    end

  assign reference_divided = reference_cycles[4];

  // band and trim of every ratio from the search counts
  shoclk_band_table table_block (
    .clock       (clock),
    .reset_n     (reset_n),
    .write       (count_write),
    .write_band  (band),
    .write_tap   (preset_tap),
    .write_count (elapsed_edges),
    .start       (table_start),
    .margin      (margin),
    .done        (table_done),
    .available   (available),
    .bands       (chosen_bands),
    .trims       (chosen_trims),
    .above_middle(above_middle)
  );

  assign count_write  = state == COUNT && timer == WINDOW_CYCLES;
  assign table_start  = state == CHOOSE && timer == 10'd0;
  assign target_index = 3'(target - 4'd6);
  assign target_band  = chosen_bands[2*target_index +: 2];
  assign start_seen   = start_request != start_taken;
  assign ratio_seen   = ratio_request != ratio_taken;

  // status words for the register block
  always_comb begin
    for (int i = 0; i < 7; i++) begin
      band_table[3*i +: 2] = chosen_bands[2*i +: 2];
      band_table[3*i + 2]  = available[i];
    end
    trim_table         = chosen_trims;
    calibration_failed = table_valid && available != 7'h7f;
    ratio_unavailable  = table_valid && !available[target_index];
    state_code         = state;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= OFF;
      timer        <= '0;
      run          <= '0;
      target       <= 4'd12;
      margin       <= 8'd13;
      table_valid  <= 1'b0;
      band_first   <= 1'b0;
      research     <= 1'b0;
      mark         <= '0;
      band         <= '0;
      trim         <= '0;
      ratio        <= 4'd12;
      load         <= 1'b0;
      pump_on      <= 1'b0;
      preset_on    <= 1'b0;
      preset_tap   <= '0;
      hold         <= 1'b1;
      clock_on     <= 1'b0;
      lock         <= 1'b0;
      busy         <= 1'b0;
      start_taken  <= 1'b0;
      ratio_taken  <= 1'b0;
      loss_of_lock <= 1'b0;
      last_count   <= '0;
      last_band    <= '0;
      last_tap     <= '0;
    end else begin
      timer <= timer + 10'd1;

      if (!enable) begin
        // everything off; requests are still answered so that none stays pending
        state     <= OFF;
        timer     <= '0;
        pump_on   <= 1'b0;
        hold      <= 1'b1;
        preset_on <= 1'b0;
        clock_on  <= 1'b0;
        lock      <= 1'b0;
        busy      <= 1'b0;
        if (start_seen) start_taken <= start_request;
        if (ratio_seen) begin
          ratio_taken <= ratio_request;
          target      <= requested_ratio;
          ratio       <= requested_ratio;
          margin      <= requested_margin;
        end
      end else if ((reference_absent || feedback_missing) &&
                   (state == SETTLE || state == COUNT || state == CHOOSE || state == PRESET ||
                    state == SWITCH || state == LOAD || state == ACQUIRE || state == LOCKED)) begin
        // hold the detector and divider first, the pump goes off on the next cycle
        state     <= REF_WAIT;
        timer     <= '0;
        run       <= '0;
        research  <= research || state == SETTLE || state == COUNT || state == CHOOSE;
        hold      <= 1'b1;
        preset_on <= 1'b0;
        clock_on  <= 1'b0;
        lock      <= 1'b0;
        busy      <= 1'b1;
      end else begin
        case (state)
          OFF: begin
            state <= POWER;
            timer <= '0;
          end

          // bias start-up
          POWER: begin
            if (ratio_seen) take_ratio();
            if (timer == BIAS_CYCLES) state <= IDLE;
          end

          IDLE: begin
            if (start_seen) begin
              start_taken <= start_request;
              margin      <= requested_margin;
              begin_search();
            end else if (ratio_seen) begin
              take_ratio();
            end
          end

          // preset on a tap, loop open, divider at 6 and counting
          SETTLE: begin
            if (timer == 10'd1) hold <= 1'b0;
            if (timer == SETTLE_CYCLES) begin
              state <= COUNT;
              timer <= '0;
              mark  <= feedback_count;
            end
          end

          COUNT: begin
            if (timer == WINDOW_CYCLES) begin
              last_count <= elapsed_edges;
              last_band  <= band;
              last_tap   <= preset_tap;
              timer      <= '0;
              state      <= SETTLE;
              if (preset_tap != 2'd2) begin
                preset_tap <= preset_tap + 2'd1;
              end else if (band != 2'd3) begin
                band       <= band + 2'd1;
                preset_tap <= '0;
              end else begin
                state <= CHOOSE;
                hold  <= 1'b1;
              end
            end
          end

          CHOOSE: begin
            if (table_done && timer > 10'd1) begin
              table_valid <= 1'b1;
              research    <= 1'b0;
              if (ratio_seen) begin
                ratio_taken <= ratio_request;
                target      <= requested_ratio;
                margin      <= requested_margin;
                dispatch(requested_ratio, 1'b0);
              end else begin
                dispatch(target, 1'b0);
              end
            end
          end

          // preset to the tap at or below the target, pump off, detector and divider held
          PRESET: begin
            if (timer == PRESET_CYCLES) begin
              timer <= '0;
              if (band_first) release_loop();
              else            state <= SWITCH;
            end
          end

          SWITCH: begin
            if (timer == 10'd0) band <= target_band;
            if (band_first) begin
              state     <= PRESET;
              timer     <= '0;
              preset_on <= 1'b1;
            end else if (timer == SWITCH_CYCLES) begin
              release_loop();
            end
          end

          // change within the band: ratio and trim, then the load toggle
          LOAD: begin
            if (timer == 10'd0) load <= ~load;
            if (timer == 10'd4) mark <= feedback_count;
            if ((timer > 10'd4 && elapsed_edges >= LOAD_EDGES) || timer == LOAD_TIMEOUT) begin
              state <= ACQUIRE;
              timer <= '0;
              run   <= '0;
            end
          end

          ACQUIRE: begin
            run <= window ? run + 7'd1 : 7'd0;
            if (start_seen) begin
              start_taken <= start_request;
              margin      <= requested_margin;
              begin_search();
            end else if (ratio_seen) begin
              ratio_taken <= ratio_request;
              target      <= requested_ratio;
              margin      <= requested_margin;
              dispatch(requested_ratio, 1'b1);
            end else if (window && run == LOCK_CYCLES - 7'd1) begin
              state    <= LOCKED;
              timer    <= '0;
              run      <= '0;
              mark     <= feedback_count;
              lock     <= 1'b1;
              clock_on <= 1'b1;
              busy     <= 1'b0;
            end else if (timer == LOCK_TIMEOUT) begin
              begin_search();
            end
          end

          // loss of lock by counts over 256 cycles or by the window
          LOCKED: begin
            run <= window ? 7'd0 : run + 7'd1;
            if (timer == WINDOW_CYCLES) begin
              timer <= '0;
              mark  <= feedback_count;
            end
            if (start_seen) begin
              start_taken <= start_request;
              margin      <= requested_margin;
              begin_search();
            end else if (ratio_seen) begin
              ratio_taken <= ratio_request;
              target      <= requested_ratio;
              margin      <= requested_margin;
              dispatch(requested_ratio, 1'b1);
            end else if ((!window && run == UNLOCK_CYCLES - 7'd1) ||
                         (timer == WINDOW_CYCLES &&
                          (elapsed_edges > WINDOW_EDGES + 11'd1 || elapsed_edges < WINDOW_EDGES - 11'd1))) begin
              loss_of_lock <= ~loss_of_lock;
              begin_search();
            end
          end

          // ratio unavailable, loop held open
          HOLD: begin
            if (start_seen) begin
              start_taken <= start_request;
              margin      <= requested_margin;
              begin_search();
            end else if (ratio_seen) begin
              ratio_taken <= ratio_request;
              target      <= requested_ratio;
              margin      <= requested_margin;
              dispatch(requested_ratio, 1'b0);
            end
          end

          // wait for the watchdog to see the reference again
          REF_WAIT: begin
            if (timer == 10'd0) pump_on <= 1'b0;
            run <= reference_absent || feedback_missing ? 7'd0 : run + 7'd1;
            if (run == RETURN_CYCLES || timer == RETURN_TIMEOUT) begin
              if (research || !table_valid) begin
                begin_search();
              end else if (ratio_seen) begin
                ratio_taken <= ratio_request;
                target      <= requested_ratio;
                margin      <= requested_margin;
                dispatch(requested_ratio, 1'b0);
              end else begin
                dispatch(target, 1'b0);
              end
            end
          end

          default: state <= OFF;
        endcase
      end
    end

  task automatic take_ratio();
    ratio_taken <= ratio_request;
    target      <= requested_ratio;
    ratio       <= requested_ratio;
    margin      <= requested_margin;
  endtask

  // every band and tap from band 0 at the low tap
  task automatic begin_search();
    state       <= SETTLE;
    timer       <= '0;
    run         <= '0;
    table_valid <= 1'b0;
    band        <= '0;
    ratio       <= 4'd6;
    pump_on     <= 1'b0;
    preset_on   <= 1'b1;
    preset_tap  <= '0;
    hold        <= 1'b1;
    clock_on    <= 1'b0;
    lock        <= 1'b0;
    busy        <= 1'b1;
  endtask

  // within the band the loop slews; across bands it is preset so that it approaches from below
  task automatic dispatch(input logic [3:0] next_ratio, input logic running);
    logic [2:0] index;
    logic [1:0] next_band;

    index     = 3'(next_ratio - 4'd6);
    next_band = chosen_bands[2*index +: 2];
    timer     <= '0;
    run       <= '0;
    lock      <= 1'b0;
    clock_on  <= 1'b0;
    busy      <= 1'b1;
    ratio     <= next_ratio;
    trim      <= chosen_trims[4*index +: 4];
    if (!available[index]) begin
      state     <= HOLD;
      pump_on   <= 1'b0;
      hold      <= 1'b1;
      preset_on <= 1'b0;
      busy      <= 1'b0;
    end else if (running && next_band == band) begin
      state <= LOAD;
    end else begin
      pump_on    <= 1'b0;
      hold       <= 1'b1;
      preset_tap <= {1'b0, above_middle[index]};
      band_first <= next_band < band;
      if (next_band < band) begin
        state     <= SWITCH;
        preset_on <= 1'b0;
      end else begin
        state     <= PRESET;
        preset_on <= 1'b1;
      end
    end
  endtask

  // detector, divider and pump released together on this reference edge
  task automatic release_loop();
    state     <= ACQUIRE;
    timer     <= '0;
    run       <= '0;
    hold      <= 1'b0;
    pump_on   <= 1'b1;
    preset_on <= 1'b0;
  endtask

endmodule
