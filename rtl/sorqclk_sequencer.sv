// Start-up, band search, duty-trim and lock sequencer.
module sorqclk_sequencer #(
  parameter int BIAS_CYCLES        = 153,  // 1.2 times the slowest enable-to-valid time
  parameter int SETTLE_CYCLES      = 4,    // band register and counter clear
  parameter int WINDOW_CYCLES      = 128,  // 256 fb periods at 7.68 GHz
  parameter int READ_CYCLES        = 4,
  parameter int TRIM_SETTLE_CYCLES = 6,
  parameter int LOCK_WAIT_CYCLES   = 120,  // from hold release, the trim included
  parameter int RETRY_WAIT_CYCLES  = 60,   // after a wide pulse in detection
  parameter int DETECT_CYCLES      = 34,   // 64 reference cycles and the synchroniser
  parameter int DETECT_CYCLES_RATE2 = 35,  // the same at 234.375 MHz
  parameter int CLAMP_CYCLES       = 40,   // before a relock from stored codes
  parameter int RETRIES            = 8,
  parameter int TARGET             = 512,  // rising and falling fb edges in a window
  parameter int TARGET_RATE2       = 500,
  parameter int RAIL_TOLERANCE     = 2,    // one fb period
  parameter int STORE_TOLERANCE    = 2     // lock count against the target before codes are stored
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       soft_reset,
  input  logic       start,
  input  logic       manual,
  input  logic [2:0] band,
  input  logic [4:0] trim_i,
  input  logic [4:0] trim_q,

  // RATE AND STORED CODES
  input  logic        rate,
  input  logic        rate_hold,
  input  logic        rate_change,
  input  logic [13:0] codes,
  output logic        codes_write,
  output logic [13:0] codes_value,

  // FB COUNTER
  output logic       count_clear,
  output logic       count_enable,
  input  logic [9:0] count,
  input  logic       fb_dead,

  // SYNCHRONISED ANALOG FLAGS
  input  logic       wide,
  input  logic       vctrl_high,
  input  logic       vctrl_low,
  input  logic       duty_i,
  input  logic       duty_q,

  // ANALOG CONTROLS
  output logic       en,
  output logic       hold,
  output logic       clear,
  output logic       monitor_enable,
  output logic       det_clk,
  output logic       det_swap,

  // REGISTER WRITES
  output logic       band_write,
  output logic [2:0] band_value,
  output logic       trim_write,
  output logic [4:0] trim_i_value,
  output logic [4:0] trim_q_value,

  // STATUS
  output logic [2:0] state,
  output logic       locked,
  output logic       search_failed,
  output logic       lock_failed,
  output logic       trim_failed,
  output logic       fb_lost,
  output logic [9:0] last_count
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] BIAS      = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] LOCK_WAIT = 3'd3;
  localparam logic [2:0] DETECT    = 3'd4;
  localparam logic [2:0] TRIM      = 3'd5;
  localparam logic [2:0] LOCKED    = 3'd6;
  localparam logic [2:0] FAILED    = 3'd7;

  localparam int WINDOW_END = SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES;
  localparam int DECISION_END = TRIM_SETTLE_CYCLES + 3;
  localparam int TRIM_CYCLES = 10 * (DECISION_END + 1);

  logic [9:0] timer;
  logic [3:0] retries;
  logic       manual_last;
  logic [9:0] wait_end;
  logic       stepped_up, stepped_down;  // band steps since lock was last declared

  // rate change and relock
  logic       parked;        // stopped by RATE.hold
  logic       restore;       // BIAS is the short clamp of a relock
  logic       restored;      // this lock attempt runs on stored codes
  logic       fresh;         // search after the bias wait even with valid codes
  logic       store_pending; // lock window still to count
  logic [9:0] target, bias_end, detect_end;
  logic       running, relock;
  logic       codes_valid;
  logic [2:0] codes_band;
  logic [4:0] codes_trim_i, codes_trim_q;

  assign target       = rate ? 10'(TARGET_RATE2) : 10'(TARGET);
  assign detect_end   = rate ? 10'(DETECT_CYCLES_RATE2 - 1) : 10'(DETECT_CYCLES - 1);
  assign bias_end     = restore ? 10'(CLAMP_CYCLES - 1) : 10'(BIAS_CYCLES - 1);
  assign codes_valid  = codes[0];
  assign codes_band   = codes[3:1];
  assign codes_trim_i = codes[8:4];
  assign codes_trim_q = codes[13:9];

  // A RATE write acts on a running loop. In the bias wait and with start low it only
  // moves the target and the rate capacitor, because the bias wait must cover the
  // clamp's settling after power-up.
  assign running = state != IDLE && !(state == BIAS && !restore);
  assign relock  = parked ? !rate_hold : running && !rate_hold && rate_change;

  // search
  logic [1:0] step;
  logic [2:0] trial, kept;
  logic [9:0] low_count, high_count;
  logic       low_valid, high_valid;

  // trim
  logic       run;
  logic [2:0] bit_index;
  logic [4:0] code_i, code_q, straight_i, straight_q;

  // BAND CHOICE
  // A bracketing pair keeps the band nearer the target count, the lower one on
  // a tie. A rail band alone is kept only when it already counts the target,
  // within one fb period.
  logic       count_kept;
  logic [2:0] kept_next, trial_next;
  logic [9:0] low_next, high_next;
  logic       low_valid_next, high_valid_next;
  logic       choice_ok;
  logic [2:0] choice;

  assign count_kept      = count <= target;
  assign kept_next       = count_kept ? trial : kept;
  assign low_next        = count_kept ? count : low_count;
  assign low_valid_next  = low_valid || count_kept;
  assign high_next       = count_kept ? high_count : count;
  assign high_valid_next = high_valid || !count_kept;
  assign trial_next      = kept_next | (3'b100 >> (step + 2'd1));

  always_comb begin
    logic [9:0] low, high;
    logic [2:0] low_band;
    logic       high_ok;

    if (step == 2'd3) begin
      low      = count;
      low_band = 3'd0;
      high     = high_count;
      high_ok  = high_valid;
    end else begin
      low      = low_next;
      low_band = kept_next;
      high     = high_next;
      high_ok  = high_valid_next;
    end

    choice_ok = 1'b0;
    choice    = low_band;
    if (low <= target && high_ok && high >= target) begin
      choice_ok = 1'b1;
      if (target - low > high - target)
        choice = low_band + 3'd1;
    end else if (low + 10'(RAIL_TOLERANCE) >= target && low <= target + 10'(RAIL_TOLERANCE)) begin
      choice_ok = 1'b1;
    end
  end

  // TRIM DECISIONS
  // duty_i and duty_q are high when the output duty is above the detector's
  // threshold; the swap inverts the comparator, so the decision is flipped
  // back here. A higher trim code lowers the duty.
  logic       high_i, high_q;
  logic [4:0] trial_i, trial_q, result_i, result_q;
  logic [5:0] sum_i, sum_q;

  assign high_i   = duty_i ^ run;
  assign high_q   = duty_q ^ run;
  assign trial_i  = code_i | (5'd1 << bit_index);
  assign trial_q  = code_q | (5'd1 << bit_index);
  assign result_i = high_i ? trial_i : code_i;
  assign result_q = high_q ? trial_q : code_q;
  assign sum_i    = straight_i + result_i + 6'd1;
  assign sum_q    = straight_q + result_q + 6'd1;

  function automatic logic at_rail(input logic [4:0] code);
    return code == 5'd0 || code == 5'd31;
  endfunction

  // BAND STEP
  // vctrl outside the window steps the band toward it, but never back to the
  // band just left. With overlapping bands a flag against the last step is the
  // loop still settling from the far side, and a step back would ping-pong.
  logic step_up, step_down;

  assign step_up   = !manual && !wide && vctrl_high && band != 3'd7 && !stepped_down;
  assign step_down = !manual && !wide && vctrl_low && band != 3'd0 && !stepped_up;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      retries       <= '0;
      manual_last   <= 1'b0;
      wait_end      <= '0;
      stepped_up    <= 1'b0;
      stepped_down  <= 1'b0;
      parked        <= 1'b0;
      restore       <= 1'b0;
      restored      <= 1'b0;
      fresh         <= 1'b0;
      store_pending <= 1'b0;
      codes_write   <= 1'b0;
      codes_value   <= '0;
      step          <= '0;
      trial         <= '0;
      kept          <= '0;
      low_count     <= '0;
      high_count    <= '0;
      low_valid     <= 1'b0;
      high_valid    <= 1'b0;
      run           <= 1'b0;
      bit_index     <= '0;
      code_i        <= '0;
      code_q        <= '0;
      straight_i    <= '0;
      straight_q    <= '0;
      det_swap      <= 1'b0;
      band_write    <= 1'b0;
      band_value    <= '0;
      trim_write    <= 1'b0;
      trim_i_value  <= '0;
      trim_q_value  <= '0;
      search_failed <= 1'b0;
      lock_failed   <= 1'b0;
      trim_failed   <= 1'b0;
      fb_lost       <= 1'b0;
      last_count    <= '0;
    end else begin
      band_write   <= 1'b0;
      trim_write   <= 1'b0;
      codes_write  <= 1'b0;
      timer        <= timer + 1'b1;
      manual_last  <= manual;

      if (!start) begin
        state <= IDLE;
      end else if (soft_reset || state == IDLE) begin
        state         <= BIAS;
        timer         <= '0;
        retries       <= '0;
        wait_end      <= 10'(LOCK_WAIT_CYCLES - 1);
        stepped_up    <= 1'b0;
        stepped_down  <= 1'b0;
        parked        <= 1'b0;
        restore       <= 1'b0;
        restored      <= 1'b0;
        fresh         <= 1'b0;
        store_pending <= 1'b0;
        run           <= 1'b0;
        det_swap      <= 1'b0;
        search_failed <= 1'b0;
        lock_failed   <= 1'b0;
        trim_failed   <= 1'b0;
        fb_lost       <= 1'b0;
      end else if (manual != manual_last && state != BIAS) begin
        // MODE CHANGE
        // Manual mode locks on the register band at once. Automatic mode searches
        // again after the bias wait, so that the clamp has brought vctrl back to
        // mid-rail before the first count.
        state         <= manual ? LOCK_WAIT : BIAS;
        timer         <= '0;
        retries       <= '0;
        wait_end      <= 10'(LOCK_WAIT_CYCLES - 1);
        stepped_up    <= 1'b0;
        stepped_down  <= 1'b0;
        restore       <= 1'b0;
        restored      <= 1'b0;
        fresh         <= !manual;
        store_pending <= 1'b0;
        run           <= 1'b0;
        det_swap      <= 1'b0;
        search_failed <= 1'b0;
        lock_failed   <= 1'b0;
        trim_failed   <= 1'b0;
        fb_lost       <= 1'b0;
      end else if (fb_dead && state != BIAS && state != FAILED) begin
        state   <= FAILED;
        fb_lost <= 1'b1;
      end else if (running && rate_hold && !parked) begin
        // RATE HOLD
        // The loop is held at mid-rail while the chip switches its reference.
        state         <= BIAS;
        timer         <= '0;
        parked        <= 1'b1;
        restore       <= 1'b0;
        restored      <= 1'b0;
        store_pending <= 1'b0;
        run           <= 1'b0;
        det_swap      <= 1'b0;
      end else if (relock) begin
        // RELOCK AFTER A RATE CHANGE
        // Stored codes take a short clamp and the lock wait. Without them the full bias
        // wait clamps vctrl for the search's first count, however briefly the loop was held.
        state         <= BIAS;
        timer         <= '0;
        retries       <= '0;
        stepped_up    <= 1'b0;
        stepped_down  <= 1'b0;
        parked        <= 1'b0;
        fresh         <= 1'b0;
        store_pending <= 1'b0;
        run           <= 1'b0;
        det_swap      <= 1'b0;
        search_failed <= 1'b0;
        lock_failed   <= 1'b0;
        fb_lost       <= 1'b0;
        restore       <= manual || codes_valid;
        restored      <= !manual && codes_valid;
        if (!manual && codes_valid) begin
          band_write   <= 1'b1;
          band_value   <= codes_band;
          trim_write   <= 1'b1;
          trim_i_value <= codes_trim_i;
          trim_q_value <= codes_trim_q;
        end
      end else begin
        case (state)

          // BIAS WAIT, RELOCK CLAMP AND RATE HOLD
          BIAS: begin
            if (!parked && timer == bias_end) begin
              timer <= '0;
              if (fb_dead) begin
                state   <= FAILED;
                fb_lost <= 1'b1;
              end else if (restore) begin
                state    <= LOCK_WAIT;
                restore  <= 1'b0;
                wait_end <= 10'(LOCK_WAIT_CYCLES - 1);
              end else if (rate_hold) begin
                parked <= 1'b1;
              end else if (manual) begin
                state    <= LOCK_WAIT;
                wait_end <= 10'(LOCK_WAIT_CYCLES - 1);
              end else if (codes_valid && !fresh) begin
                restore      <= 1'b1;
                restored     <= 1'b1;
                band_write   <= 1'b1;
                band_value   <= codes_band;
                trim_write   <= 1'b1;
                trim_i_value <= codes_trim_i;
                trim_q_value <= codes_trim_q;
              end else begin
                state      <= SEARCH;
                fresh      <= 1'b0;
                restored   <= 1'b0;
                step       <= '0;
                trial      <= 3'd4;
                kept       <= '0;
                low_valid  <= 1'b0;
                high_valid <= 1'b0;
                band_write <= 1'b1;
                band_value <= 3'd4;
              end
            end
          end

          // BAND SEARCH, vctrl held at mid-rail
          SEARCH: begin
            if (timer == 10'(WINDOW_END - 1)) begin
              timer      <= '0;
              last_count <= count;
              if (step != 2'd3) begin
                kept       <= kept_next;
                low_count  <= low_next;
                low_valid  <= low_valid_next;
                high_count <= high_next;
                high_valid <= high_valid_next;
              end
              if (step == 2'd2 && !low_valid_next) begin
                // band 0 is never a trial, so count it now
                step       <= 2'd3;
                trial      <= 3'd0;
                band_write <= 1'b1;
                band_value <= 3'd0;
              end else if (step < 2'd2) begin
                step       <= step + 2'd1;
                trial      <= trial_next;
                band_write <= 1'b1;
                band_value <= trial_next;
              end else if (choice_ok) begin
                state      <= TRIM;
                band_write <= 1'b1;
                band_value <= choice;
                run        <= 1'b0;
                bit_index  <= 3'd4;
                code_i     <= '0;
                code_q     <= '0;
              end else begin
                state         <= FAILED;
                search_failed <= 1'b1;
              end
            end
          end

          // DUTY TRIM
          // The trim runs with hold released and the lock detector cleared, as
          // the first part of the first lock wait. The monitor is not judged
          // until DETECT.
          TRIM: begin
            if (timer == 10'd0) begin
              trim_write   <= 1'b1;
              trim_i_value <= trial_i;
              trim_q_value <= trial_q;
            end
            if (timer == 10'(DECISION_END)) begin
              timer     <= '0;
              bit_index <= bit_index - 3'd1;
              code_i    <= result_i;
              code_q    <= result_q;
              if (bit_index == 3'd0) begin
                bit_index <= 3'd4;
                code_i    <= '0;
                code_q    <= '0;
                if (!run) begin
                  run        <= 1'b1;
                  det_swap   <= 1'b1;
                  straight_i <= result_i;
                  straight_q <= result_q;
                end else begin
                  state        <= LOCK_WAIT;
                  wait_end     <= 10'(LOCK_WAIT_CYCLES - TRIM_CYCLES - 1);
                  run          <= 1'b0;
                  det_swap     <= 1'b0;
                  trim_write   <= 1'b1;
                  trim_i_value <= sum_i[5:1];
                  trim_q_value <= sum_q[5:1];
                  trim_failed  <= at_rail(straight_i) || at_rail(straight_q)
                                  || at_rail(result_i) || at_rail(result_q);
                end
              end
            end
          end

          LOCK_WAIT: begin
            if (timer == wait_end) begin
              state <= DETECT;
              timer <= '0;
            end
          end

          // LOCK DETECTION AND MONITORING
          // Every relock goes through LOCK_WAIT, never TRIM, so the codes found
          // are kept until the next search.
          DETECT, LOCKED: begin
            if (wide || vctrl_high || vctrl_low) begin
              timer <= '0;
              if (state == DETECT && retries == 4'(RETRIES - 1) && restored) begin
                // Stored codes that fail are dropped, and the search runs once.
                state        <= BIAS;
                retries      <= '0;
                stepped_up   <= 1'b0;
                stepped_down <= 1'b0;
                restored     <= 1'b0;
                fresh        <= 1'b1;
                codes_write  <= 1'b1;
                codes_value  <= {codes[13:1], 1'b0};
              end else if (state == DETECT && retries == 4'(RETRIES - 1)) begin
                state       <= FAILED;
                lock_failed <= 1'b1;
              end else begin
                state      <= LOCK_WAIT;
                retries    <= state == DETECT ? retries + 1'b1 : 4'd0;
                wait_end   <= state == DETECT && !vctrl_high && !vctrl_low ?
                              10'(RETRY_WAIT_CYCLES - 1) : 10'(LOCK_WAIT_CYCLES - 1);
                if (step_up) begin
                  band_write <= 1'b1;
                  band_value <= band + 3'd1;
                  stepped_up <= 1'b1;
                end else if (step_down) begin
                  band_write   <= 1'b1;
                  band_value   <= band - 3'd1;
                  stepped_down <= 1'b1;
                end
              end
            end else if (state == DETECT && timer == detect_end) begin
              state         <= LOCKED;
              timer         <= '0;
              retries       <= '0;
              stepped_up    <= 1'b0;
              stepped_down  <= 1'b0;
              restored      <= 1'b0;
              store_pending <= !manual;
            end else if (state == LOCKED && store_pending && timer == 10'(WINDOW_END - 1)) begin
              // One more window at lock. A count off the target means that the reference
              // moved without the hold step, and those codes belong to no rate.
              store_pending <= 1'b0;
              last_count    <= count;
              if (count + 10'(STORE_TOLERANCE) >= target && count <= target + 10'(STORE_TOLERANCE)) begin
                codes_write <= 1'b1;
                codes_value <= {trim_q, trim_i, band, 1'b1};
              end
            end
          end

          default: ;  // FAILED waits for start, soft reset, a mode change or a RATE write
        endcase
      end
    end
  end

  // ANALOG CONTROLS
  // Each is assigned once a cycle. The counter's clear is an asynchronous
  // input and det_clk clocks the comparators, so neither may glitch.
  logic counting;

  assign counting = state == SEARCH || (state == LOCKED && store_pending);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_clear    <= 1'b1;
      count_enable   <= 1'b0;
      det_clk        <= 1'b0;
      en             <= 1'b0;
      hold           <= 1'b1;
      clear          <= 1'b1;
      monitor_enable <= 1'b0;
      locked         <= 1'b0;
    end else begin
      count_clear    <= !(counting && timer + 1'b1 >= 10'(SETTLE_CYCLES));
      count_enable   <= counting && timer + 1'b1 >= 10'(SETTLE_CYCLES)
                        && timer + 1'b1 < 10'(SETTLE_CYCLES + WINDOW_CYCLES);
      det_clk        <= state == TRIM && timer + 1'b1 == 10'(TRIM_SETTLE_CYCLES);
      en             <= state != IDLE;
      hold           <= state == IDLE || state == BIAS || state == SEARCH || state == FAILED;
      clear          <= state == IDLE || state == BIAS || state == SEARCH || state == TRIM || state == LOCK_WAIT;
      monitor_enable <= state == TRIM || state == LOCK_WAIT || state == DETECT || state == LOCKED;
      locked         <= state == LOCKED;
    end
  end

endmodule
