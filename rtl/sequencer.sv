// Start-up, standby and refresh sequencer

`timescale 1ns / 1ps

module sequencer #(
  parameter int M_SEARCH       = 256,
  parameter int M_PICK         = 512,
  parameter int M_TRIM         = 1536,
  parameter int START_CYCLES   = 375,
  parameter int FAST_CYCLES    = 125,
  parameter int PRESET_CYCLES  = 125,
  parameter int SETTLE_CYCLES  = 16,
  parameter int WAKE_CYCLES    = 16,
  parameter int PRIME_CYCLES   = 8,
  parameter int REFRESH_CYCLES = 62500,
  parameter int RETRIM_EVERY   = 16,
  parameter int LOCK_TIMEOUT   = 2500,
  parameter int RELOCK_TIMEOUT = 1250,
  parameter int HOLD_TIMEOUT   = 64,
  parameter int RESTART_CYCLES = 3,
  parameter int TRIAL_ROUNDS   = 4
) (
  input  logic        clk_ref,
  input  logic        rst,

  // Registers
  input  logic        enable,
  input  logic        standby,
  input  logic [28:0] freq_word,
  input  logic        freq_write,
  output logic [28:0] word_active,
  output logic        word_toggle,
  output logic [3:0]  state_code,
  output logic        counts_valid,
  output logic        lost_lock,
  output logic        cal_fail,
  output logic        trim_clamped,

  // Loop status
  input  logic        below,
  input  logic        above,
  input  logic        locked,
  input  logic        lost,
  input  logic        hold_ack,
  input  logic        early,

  // Edge counter
  output logic        count_start,
  output logic        count_cancel,
  output logic [15:0] count_window,
  input  logic        count_done,
  input  logic [12:0] count_value,

  // Band search
  output logic        search_start,
  output logic        search_cancel,
  output logic [17:0] target_search,
  output logic [17:0] target_pick,
  input  logic        search_req,
  input  logic [3:0]  search_band,
  input  logic        search_pick,
  input  logic        search_done,
  input  logic [3:0]  search_result,

  // Trim
  output logic        trim_start,
  output logic        trim_cancel,
  input  logic [17:0] target_trim,
  input  logic        trim_req,
  input  logic        trim_high,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic [3:0]  trim_code,
  input  logic        trim_code_clamped,
  input  logic [12:0] trim_count_low,
  input  logic [12:0] trim_count_high,
  input  logic [1:0]  trim_preset,

  // Shared measurement result
  output logic        meas_done,
  output logic [12:0] meas_count,

  // Analog controls and divider-domain requests, all registered
  output logic        osc_en,
  output logic        osc_fast,
  output logic        pump_en,
  output logic        pre_en,
  output logic        sel_lo,
  output logic        sel_hi,
  output logic        c2_on,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        rst_div,
  output logic        rst_pfd,
  output logic        en_out,
  output logic        hold_req,
  output logic        freeze_req,
  output logic        force_req,
  output logic [3:0]  restart_trim
);

  typedef enum logic [3:0] {
    OFF = 4'd0, START = 4'd1, SEARCH = 4'd2, TRIM = 4'd3, ACQUIRE = 4'd4,
    LOCKED = 4'd5, STOP = 4'd6, STANDBY = 4'd7, CHECK = 4'd8, STEP = 4'd9,
    RETRIM = 4'd10, PARK = 4'd11
  } state_t;

  localparam logic [1:0] LEVEL_MID  = 2'd0;
  localparam logic [1:0] LEVEL_LOW  = 2'd1;
  localparam logic [1:0] LEVEL_HIGH = 2'd2;

  // What a lock at the end of ACQUIRE leads to
  localparam logic [1:0] THEN_LOCKED = 2'd0;
  localparam logic [1:0] THEN_CHECK  = 2'd1;
  localparam logic [1:0] THEN_STOP   = 2'd2;

  state_t      state;
  logic [2:0]  phase;
  logic [16:0] timer;

  // Context of the running sequence
  logic        in_standby, refreshing, freq_pending, parked_lost;
  logic [1:0]  then_do;
  logic        acq_preset, acq_park, acq_parked, acq_refresh, acq_quick;
  logic [16:0] acq_wait;
  logic [16:0] acq_min;
  logic [1:0]  acq_level;
  logic [3:0]  refresh_number;
  logic        retrim_due;
  logic        step_down;

  // Restart trial: a successive approximation of the correction, repeated
  logic        acq_trial;
  logic [3:0]  trial_code, trial_kept, correction;
  logic [1:0]  trial_bit;
  logic [$clog2(TRIAL_ROUNDS+1)-1:0] trial_round;
  logic [7:0]  trial_sum;

  // Kept calibration and the copy a refresh restores
  logic [3:0]  band_now, trim_now, band_trial;
  logic [12:0] count_low, count_high;
  logic [3:0]  band_saved, trim_saved;
  logic [12:0] low_saved, high_saved;
  logic        valid_saved, clamped_saved;

  // Synchronized inputs
  logic [1:0]  hold_sync, below_sync, above_sync;
  logic        held, flag_low, flag_high;

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      hold_sync  <= '0;
      below_sync <= '0;
      above_sync <= '0;
    end else begin
      hold_sync  <= {hold_sync[0], hold_ack};
      below_sync <= {below_sync[0], below};
      above_sync <= {above_sync[0], above};
    end
  end

  assign held = hold_sync[1];
  assign flag_low = below_sync[1];
  assign flag_high = above_sync[1];

  // Target counts with four fraction bits
  // target_trim comes registered from the register block.
  logic [41:0] product_search, product_pick;
  assign product_search = 42'(M_SEARCH) * 42'(freq_word);
  assign product_pick   = 42'(M_PICK) * 42'(freq_word);
  assign target_search  = product_search[41:24];
  assign target_pick    = product_pick[41:24];

  // FREQ target between the kept counts of this band
  logic word_inside;
  assign word_inside = counts_valid
               && {1'b0, count_low, 4'b1000} <= target_trim
               && {1'b0, count_high, 4'b1000} >= target_trim;

  // Measurement engine
  // Each count waits for its preset to settle first: a full preset time
  // when the level changes, a short settle for a new band at the same level.
  typedef enum logic [1:0] {MEAS_IDLE, MEAS_SETTLE, MEAS_COUNT} meas_t;
  meas_t       meas_state;
  logic [1:0]  meas_level, level_wanted;
  logic [7:0]  meas_timer;
  logic        meas_active;

  assign meas_active = (state == SEARCH) || (state == TRIM)
                    || ((state == STEP || state == RETRIM) && phase == 3'd1);
  assign level_wanted = (state == SEARCH) ? LEVEL_MID : (trim_high ? LEVEL_HIGH : LEVEL_LOW);
  assign meas_count = count_value;
  assign count_window = (state != SEARCH) ? 16'(M_TRIM)
                      : (search_pick ? 16'(M_PICK) : 16'(M_SEARCH));

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      meas_state  <= MEAS_IDLE;
      meas_level  <= LEVEL_MID;
      meas_timer  <= '0;
      count_start <= 1'b0;
      meas_done   <= 1'b0;
    end else begin
      count_start <= 1'b0;
      meas_done   <= 1'b0;
      if (!meas_active) begin
        // Mark the level unknown, except for the vmid preset of START
        meas_state <= MEAS_IDLE;
        meas_level <= (state == START) ? LEVEL_MID : 2'd3;
      end else begin
        case (meas_state)
          MEAS_IDLE:
            if (search_req || trim_req) begin
              meas_level <= level_wanted;
              meas_timer <= (level_wanted != meas_level) ? 8'(PRESET_CYCLES) : 8'(SETTLE_CYCLES);
              meas_state <= MEAS_SETTLE;
            end
          MEAS_SETTLE:
            if (meas_timer == 0) begin
              count_start <= 1'b1;
              meas_state  <= MEAS_COUNT;
            end else begin
              meas_timer <= meas_timer - 1'b1;
            end
          MEAS_COUNT:
            if (count_done) begin
              meas_done  <= 1'b1;
              meas_state <= MEAS_IDLE;
            end
          default:
            meas_state <= MEAS_IDLE;
        endcase
      end
    end
  end

  assign count_cancel = !meas_active;
  assign search_cancel = (state != SEARCH);
  assign trim_cancel = !((state == TRIM) || ((state == STEP || state == RETRIM) && phase == 3'd1));

  // Trial decision and its average
  // Each approximation keeps the largest code that is not early, half a code
  // under the latency on average, so a whole code is added before the floor
  // of the average. The rounds must be a power of two.
  localparam int TRIAL_SHIFT = $clog2(TRIAL_ROUNDS);

  assign trial_kept = early ? trial_code & ~(4'd1 << trial_bit) : trial_code;

  function automatic logic [3:0] rounded(input logic [7:0] sum);
    logic [7:0] average;
    average = (sum + 8'(TRIAL_ROUNDS)) >> TRIAL_SHIFT;
    return (average > 8'd15) ? 4'd15 : average[3:0];
  endfunction

  // Enter ACQUIRE
  task automatic acquire(input logic preset, input logic park, input logic [1:0] level,
                         input logic [1:0] then_next);
    state      <= ACQUIRE;
    phase      <= 3'd0;
    timer      <= '0;
    acq_preset <= preset;
    acq_park   <= park;
    acq_parked <= 1'b0;
    acq_quick  <= 1'b0;
    acq_trial  <= 1'b0;
    acq_level  <= level;
    acq_wait   <= preset ? 17'(PRESET_CYCLES) : 17'(WAKE_CYCLES);
    acq_min    <= '0;
    then_do    <= then_next;
  endtask

  // Enter a calibration from a preset at vmid
  task automatic calibrate(input logic cold);
    state        <= START;
    phase        <= 3'd0;
    timer        <= cold ? '0 : 17'(START_CYCLES - PRESET_CYCLES);
    cal_fail     <= 1'b0;
    freq_pending <= 1'b0;
    refreshing   <= 1'b0;
    acq_level    <= LEVEL_MID;
    if (word_active != freq_word) begin
      word_active <= freq_word;
      word_toggle <= !word_toggle;
    end
  endtask

  // Put the band and trim back as the refresh found them
  task automatic restore();
    band_now     <= band_saved;
    trim_now     <= trim_saved;
    count_low    <= low_saved;
    count_high   <= high_saved;
    counts_valid <= valid_saved;
    trim_clamped <= clamped_saved;
  endtask

  // Sequence
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      state          <= OFF;
      phase          <= '0;
      timer          <= '0;
      in_standby     <= 1'b0;
      refreshing     <= 1'b0;
      freq_pending   <= 1'b0;
      parked_lost    <= 1'b0;
      then_do        <= THEN_LOCKED;
      acq_preset     <= 1'b0;
      acq_park       <= 1'b0;
      acq_parked     <= 1'b0;
      acq_quick      <= 1'b0;
      acq_trial      <= 1'b0;
      trial_code     <= 4'b1000;
      trial_bit      <= 2'd3;
      trial_round    <= '0;
      trial_sum      <= '0;
      correction     <= '0;
      acq_wait       <= '0;
      acq_min        <= '0;
      acq_level      <= LEVEL_MID;
      refresh_number <= '0;
      retrim_due     <= 1'b0;
      step_down      <= 1'b0;
      band_now       <= 4'd8;
      trim_now       <= 4'd7;
      band_trial     <= 4'd8;
      count_low      <= '0;
      count_high     <= '0;
      counts_valid   <= 1'b0;
      band_saved     <= 4'd8;
      trim_saved     <= 4'd7;
      low_saved      <= '0;
      high_saved     <= '0;
      valid_saved    <= 1'b0;
      clamped_saved  <= 1'b0;
      word_active    <= '0;
      word_toggle    <= 1'b0;
      lost_lock      <= 1'b0;
      cal_fail       <= 1'b0;
      trim_clamped   <= 1'b0;
      search_start   <= 1'b0;
      trim_start     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      timer        <= timer + 1'b1;
      if (freq_write)
        freq_pending <= 1'b1;

      if (!enable && state != OFF) begin
        state      <= OFF;
        in_standby <= 1'b0;
        refreshing <= 1'b0;
      end else begin
        case (state)
          OFF:
            if (enable) begin
              calibrate(1'b1);
              in_standby  <= 1'b0;
              lost_lock   <= 1'b0;
              parked_lost <= 1'b0;
            end

          // Start the oscillator at vmid and force P to 0 for the counts
          START:
            if (timer == 17'(START_CYCLES)) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end

          SEARCH:
            if (search_done) begin
              band_now   <= search_result;
              band_trial <= search_result;
              state      <= TRIM;
              trim_start <= 1'b1;
            end

          // Keep the trim, or fail the calibration
          TRIM:
            if (trim_done) begin
              if (trim_fail) begin
                cal_fail     <= 1'b1;
                counts_valid <= 1'b0;
                state        <= PARK;
              end else begin
                trim_now     <= trim_code;
                trim_clamped <= trim_code_clamped;
                count_low    <= trim_count_low;
                count_high   <= trim_count_high;
                counts_valid <= 1'b1;
                acquire(1'b1, 1'b1, trim_preset, in_standby ? THEN_STOP : THEN_LOCKED);
                acq_trial    <= 1'b1;
                trial_code   <= 4'b1000;
                trial_bit    <= 2'd3;
                trial_round  <= '0;
                trial_sum    <= '0;
              end
            end

          // Preset, park the modulator, restart the divider, then pump
          ACQUIRE:
            case (phase)
              3'd0: begin
                if (acq_park && held)
                  acq_parked <= 1'b1;
                if (timer >= acq_wait
                    && (!acq_park || acq_parked || timer >= 17'(HOLD_TIMEOUT + PRESET_CYCLES))) begin
                  phase <= 3'd1;
                  timer <= '0;
                end
              end
              // Restart the divider, then the detector after the correction
              3'd1:
                if (timer == 17'(RESTART_CYCLES - 1)) begin
                  phase <= acq_trial ? 3'd3 : 3'd2;
                  timer <= '0;
                end

              // Trial restart: early when dn was high on the comparison's reference edge
              3'd3:
                if (timer == 17'd3) begin
                  phase      <= 3'd0;
                  timer      <= '0;
                  acq_parked <= 1'b0;
                  acq_quick  <= 1'b1;
                  acq_wait   <= '0;
                  if (trial_bit != 2'd0) begin
                    trial_code <= trial_kept | (4'd1 << (trial_bit - 2'd1));
                    trial_bit  <= trial_bit - 2'd1;
                  end else begin
                    trial_sum   <= trial_sum + 8'(trial_kept);
                    trial_code  <= 4'b1000;
                    trial_bit   <= 2'd3;
                    trial_round <= trial_round + 1'b1;
                    if (trial_round == $bits(trial_round)'(TRIAL_ROUNDS - 1)) begin
                      acq_trial  <= 1'b0;
                      correction <= rounded(trial_sum + 8'(trial_kept));
                    end
                  end
                end

              default:
                if (locked && timer >= acq_min) begin
                  case (then_do)
                    THEN_CHECK: begin
                      state <= CHECK;
                      phase <= 3'd0;
                    end
                    THEN_STOP: begin
                      state <= STOP;
                      phase <= 3'd0;
                      timer <= '0;
                    end
                    default:
                      state <= LOCKED;
                  endcase
                end else if (timer >= (refreshing ? 17'(RELOCK_TIMEOUT) : 17'(LOCK_TIMEOUT))) begin
                  lost_lock   <= 1'b1;
                  parked_lost <= in_standby;
                  refreshing  <= 1'b0;
                  state       <= PARK;
                end
            endcase

          LOCKED:
            if (lost) begin
              lost_lock <= 1'b1;
              state     <= ACQUIRE;
              phase     <= 3'd2;
              timer     <= '0;
              acq_min   <= '0;
              then_do   <= THEN_LOCKED;
            end else if (freq_pending || freq_write) begin
              freq_pending <= 1'b0;
              if (word_inside) begin
                word_active <= freq_word;
                word_toggle <= !word_toggle;
              end else begin
                calibrate(1'b0);
              end
            end else if (standby) begin
              // Gate the fabric clock, then step the band if vwin asks
              save();
              in_standby <= 1'b1;
              state      <= STOP;
              phase      <= 3'd7;
              timer      <= '0;
            end

          // Stop the loop: pfd reset and pump off, hold, divider reset, oscillator off
          STOP:
            case (phase)
              3'd7: begin
                if (!refreshing && (flag_low || flag_high)) begin
                  step_down <= flag_low;
                  state     <= STEP;
                  phase     <= 3'd0;
                  timer     <= '0;
                end else begin
                  phase <= 3'd0;
                  timer <= '0;
                end
              end
              3'd0:
                if (held || timer >= 17'(HOLD_TIMEOUT)) begin
                  phase <= 3'd1;
                end
              3'd1:
                phase <= 3'd2;
              default: begin
                state      <= STANDBY;
                refreshing <= 1'b0;
                timer      <= '0;
              end
            endcase

          STANDBY:
            if (!standby) begin
              in_standby <= 1'b0;
              acquire(1'b0, 1'b0, LEVEL_MID, THEN_LOCKED);
            end else if (freq_pending || timer >= 17'(REFRESH_CYCLES - 1)) begin
              // Retake the trim counts on every RETRIM_EVERY-th refresh
              refreshing     <= 1'b1;
              retrim_due     <= (refresh_number == 4'(RETRIM_EVERY - 1));
              refresh_number <= (refresh_number == 4'(RETRIM_EVERY - 1)) ? 4'd0 : refresh_number + 1'b1;
              save();
              acquire(1'b0, 1'b0, LEVEL_MID, THEN_CHECK);
            end

          // A refresh after its relock: new word, band step, retrim or stop
          CHECK:
            if (freq_pending) begin
              freq_pending <= 1'b0;
              if (word_inside) begin
                word_active <= freq_word;
                word_toggle <= !word_toggle;
                state       <= ACQUIRE;
                phase       <= 3'd2;
                timer       <= '0;
                acq_min     <= 17'(2 * M_SEARCH);
                then_do     <= THEN_CHECK;
              end else begin
                calibrate(1'b0);
              end
            end else if (flag_low || flag_high) begin
              step_down <= flag_low;
              state     <= STEP;
              phase     <= 3'd0;
              timer     <= '0;
            end else if (retrim_due) begin
              state <= RETRIM;
              phase <= 3'd0;
              timer <= '0;
            end else begin
              state <= STOP;
              phase <= 3'd0;
              timer <= '0;
            end

          // Count a neighbouring band, or the same band again, with C2 open
          STEP, RETRIM:
            case (phase)
              3'd0:
                if (timer == 17'(PRIME_CYCLES + 8)) begin
                  if (state == STEP && (step_down ? band_now == 4'd0 : band_now == 4'd15)) begin
                    acquire(1'b0, 1'b1, LEVEL_MID, THEN_STOP);
                  end else begin
                    band_trial <= (state == RETRIM) ? band_now
                                : (step_down ? band_now - 1'b1 : band_now + 1'b1);
                    phase      <= 3'd1;
                    trim_start <= 1'b1;
                  end
                end
              default:
                if (trim_done) begin
                  if (trim_fail) begin
                    acquire(1'b0, 1'b1, LEVEL_MID, THEN_STOP);
                  end else begin
                    trim_now     <= trim_code;
                    trim_clamped <= trim_code_clamped;
                    count_low    <= trim_count_low;
                    count_high   <= trim_count_high;
                    if (state == STEP) begin
                      // A new band invalidates the counts for FREQ writes
                      band_now     <= band_trial;
                      counts_valid <= 1'b0;
                      acquire(1'b1, 1'b1, trim_preset, THEN_STOP);
                    end else begin
                      counts_valid <= 1'b1;
                      acquire(1'b0, 1'b1, LEVEL_MID, THEN_STOP);
                    end
                  end
                end
            endcase

          // Loop stopped after a failure
          PARK:
            if (freq_write || (parked_lost && !standby)) begin
              in_standby <= 1'b0;
              calibrate(1'b1);
            end

          default:
            state <= OFF;
        endcase

        // A wake during a refresh restores the band and trim and relocks
        if (in_standby && !standby && state != STANDBY && state != PARK && state != OFF) begin
          in_standby <= 1'b0;
          refreshing <= 1'b0;
          if (state == STEP || state == RETRIM || state == STOP
              || (state == ACQUIRE && then_do == THEN_STOP && refreshing)) begin
            restore();
            acquire(1'b0, 1'b1, LEVEL_MID, THEN_LOCKED);
          end else if (state == CHECK) begin
            state <= LOCKED;
          end else if (state == ACQUIRE) begin
            then_do <= THEN_LOCKED;
          end
        end
      end
    end
  end

  // Save the calibration a refresh may change
  task automatic save();
    band_saved    <= band_now;
    trim_saved    <= trim_now;
    low_saved     <= count_low;
    high_saved    <= count_high;
    valid_saved   <= counts_valid;
    clamped_saved <= trim_clamped;
  endtask

  // Outputs
  logic       next_osc, next_fast, next_pump, next_pre, next_c2, next_div_reset;
  logic       next_pfd_reset, next_out, next_hold, next_freeze, next_force;
  logic [1:0] next_level;
  logic [3:0] next_band;

  always_comb begin
    next_osc       = 1'b1;
    next_fast      = 1'b0;
    next_pump      = 1'b0;
    next_pre       = 1'b0;
    next_level     = LEVEL_MID;
    next_c2        = 1'b1;
    next_band      = band_now;
    next_div_reset = 1'b1;
    next_pfd_reset = 1'b1;
    next_out       = 1'b0;
    next_hold      = 1'b0;
    next_freeze    = 1'b0;
    next_force     = 1'b0;

    case (state)
      OFF, STANDBY, PARK:
        next_osc = 1'b0;

      START: begin
        next_fast      = (timer < 17'(FAST_CYCLES));
        next_pre       = 1'b1;
        next_freeze    = 1'b1;
        next_force     = (timer >= 17'd4);
        next_div_reset = !(timer >= 17'(START_CYCLES - PRIME_CYCLES - 4)
                           && timer < 17'(START_CYCLES - 4));
      end

      SEARCH: begin
        next_pre    = 1'b1;
        next_band   = search_band;
        next_freeze = 1'b1;
        next_force  = 1'b1;
      end

      TRIM: begin
        next_pre    = 1'b1;
        next_level  = meas_level;
        next_band   = band_trial;
        next_freeze = 1'b1;
        next_force  = 1'b1;
      end

      ACQUIRE:
        case (phase)
          // A trial parks again from a running divider, with no freeze
          3'd0: begin
            next_pre       = acq_preset;
            next_level     = acq_level;
            next_freeze    = (timer < 17'd4) && acq_park && !acq_quick;
            next_div_reset = !(acq_park && !acq_parked && !held && (acq_quick || timer >= 17'd8));
            next_hold      = acq_park && !acq_parked && !held && (acq_quick || timer >= 17'd16);
          end
          3'd1: begin
            next_pre       = acq_trial && acq_preset;
            next_level     = acq_level;
            next_div_reset = 1'b0;
          end
          3'd3: begin
            next_pre       = acq_preset;
            next_level     = acq_level;
            next_div_reset = 1'b0;
            next_pfd_reset = 1'b0;
          end
          default: begin
            next_div_reset = 1'b0;
            next_pfd_reset = 1'b0;
            next_pump      = 1'b1;
          end
        endcase

      LOCKED: begin
        next_div_reset = 1'b0;
        next_pfd_reset = 1'b0;
        next_pump      = 1'b1;
        next_out       = 1'b1;
      end

      CHECK: begin
        next_div_reset = 1'b0;
        next_pfd_reset = 1'b0;
        next_pump      = 1'b1;
      end

      STOP:
        case (phase)
          3'd7: begin
            next_div_reset = 1'b0;
            next_pfd_reset = 1'b0;
            next_pump      = 1'b1;
          end
          3'd0: begin
            next_div_reset = 1'b0;
            next_hold      = !held;
          end
          3'd1: ;
          default:
            next_osc = 1'b0;
        endcase

      STEP, RETRIM: begin
        next_c2     = 1'b0;
        next_freeze = 1'b1;
        if (phase == 3'd0) begin
          next_force     = (timer >= 17'd4);
          next_div_reset = !(timer >= 17'd4 && timer < 17'(PRIME_CYCLES + 4));
        end else begin
          next_force = 1'b1;
          next_pre   = 1'b1;
          next_level = meas_level;
          next_band  = band_trial;
        end
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      osc_en     <= 1'b0;
      osc_fast   <= 1'b0;
      pump_en    <= 1'b0;
      pre_en     <= 1'b0;
      sel_lo     <= 1'b0;
      sel_hi     <= 1'b0;
      c2_on      <= 1'b1;
      band       <= 4'd8;
      trim       <= 4'd7;
      rst_div    <= 1'b1;
      rst_pfd    <= 1'b1;
      en_out     <= 1'b0;
      hold_req   <= 1'b0;
      freeze_req <= 1'b0;
      force_req  <= 1'b0;
      restart_trim <= '0;
    end else begin
      osc_en     <= next_osc;
      osc_fast   <= next_fast;
      pump_en    <= next_pump;
      pre_en     <= next_pre;
      sel_lo     <= next_pre && next_level == LEVEL_LOW;
      sel_hi     <= next_pre && next_level == LEVEL_HIGH;
      c2_on      <= next_c2;
      band       <= next_band;
      trim       <= trim_now;
      rst_div    <= next_div_reset;
      rst_pfd    <= next_pfd_reset;
      en_out     <= next_out;
      hold_req   <= next_hold;
      freeze_req <= next_freeze;
      force_req  <= next_force;
      restart_trim <= acq_trial ? trial_code : correction;
    end
  end

  assign state_code = state;

endmodule
