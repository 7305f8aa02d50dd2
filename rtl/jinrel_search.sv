`timescale 1ns / 1ps

module jinrel_search (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        init,
  input  logic        start_band,
  input  logic        start_level,
  input  logic [11:0] div_count,
  output logic [3:0]  band,
  output logic [3:0]  level,
  output logic        done,
  output logic        end_low,
  output logic        end_high,
  output logic [7:0]  last_count
);

  // the synchroniser and count register lag the band and level outputs by
  // about three cycles, which the settling waits below already include
  localparam logic [7:0] BAND_SETTLE   = 8'd4;
  localparam logic [7:0] LEVEL_SETTLE  = 8'd42;
  localparam logic [7:0] BAND_WINDOW   = 8'd64;
  localparam logic [7:0] LEVEL_WINDOW  = 8'd128;
  localparam logic [11:0] BAND_TARGET  = 12'd64;
  localparam logic [11:0] LEVEL_TARGET = 12'd128;

  typedef enum logic [2:0] {
    IDLE,
    BAND_WAIT,
    BAND_COUNT,
    LEVEL_WAIT,
    LEVEL_COUNT,
    INTERPOLATE,
    NEAREST_TAP,
    FINAL_WAIT
  } search_state_t;

  search_state_t state, state_next;

  logic [7:0]  timer, timer_next;
  logic [11:0] window_start, window_start_next;
  logic [11:0] measured;
  logic [3:0]  band_next, level_next;
  logic [3:0]  mask, mask_next;
  logic [3:0]  result, result_next;
  logic        kept, kept_next;
  logic        rejected, rejected_next;
  logic        nearest_step, nearest_step_next;
  logic [11:0] count_fast, count_fast_next;
  logic [11:0] count_slow, count_slow_next;
  logic        high_tap, high_tap_next;
  logic [11:0] count_tap0, count_tap0_next;
  logic [11:0] count_tap15, count_tap15_next;
  logic [3:0]  tap, tap_next;
  logic        end_low_next, end_high_next;
  logic [7:0]  last_count_next;
  logic        done_next;

  assign measured = div_count - window_start;

  // band choice between c (count >= target) and c + 1 (count < target)
  function automatic logic [3:0] nearest_band(input logic [3:0] fast_band,
                                              input logic [11:0] fast_count,
                                              input logic [11:0] slow_count);
    logic [11:0] fast_error, slow_error;
    fast_error = fast_count - BAND_TARGET;
    slow_error = BAND_TARGET - slow_count;
    if (slow_error < fast_error)
      return fast_band + 4'd1;
    return fast_band;
  endfunction

  // 15 times the interpolated count at tap k, less 15 times the target
  function automatic logic signed [19:0] tap_error(input logic [3:0] k,
                                                   input logic [11:0] low_count,
                                                   input logic [11:0] high_count);
    logic signed [19:0] low, slope;
    low   = signed'({8'd0, low_count});
    slope = signed'({8'd0, high_count}) - low;
    return 20'sd15 * low + signed'({16'd0, k}) * slope - 20'sd15 * signed'({8'd0, LEVEL_TARGET});
  endfunction

  logic signed [19:0] trial_error, tap_error_now, tap_error_up;

  assign trial_error   = tap_error(tap | mask, count_tap0, count_tap15);
  assign tap_error_now = tap_error(tap, count_tap0, count_tap15);
  assign tap_error_up  = tap_error(tap + 4'd1, count_tap0, count_tap15);

  always_comb begin
    state_next        = state;
    timer_next        = timer;
    window_start_next = window_start;
    band_next         = band;
    level_next        = level;
    mask_next         = mask;
    result_next       = result;
    kept_next         = kept;
    rejected_next     = rejected;
    nearest_step_next = nearest_step;
    count_fast_next   = count_fast;
    count_slow_next   = count_slow;
    high_tap_next     = high_tap;
    count_tap0_next   = count_tap0;
    count_tap15_next  = count_tap15;
    tap_next          = tap;
    end_low_next      = end_low;
    end_high_next     = end_high;
    last_count_next   = last_count;
    done_next         = 1'b0;

    if (timer != 8'd0)
      timer_next = timer - 8'd1;

    case (state)
      IDLE: ;

      BAND_WAIT:
        if (timer == 8'd0) begin
          window_start_next = div_count;
          timer_next        = BAND_WINDOW - 8'd1;
          state_next        = BAND_COUNT;
        end

      BAND_COUNT:
        if (timer == 8'd0) begin
          last_count_next = measured[7:0];
          if (nearest_step) begin
            // only band 0 is counted here, against band 1 which failed
            if (measured >= BAND_TARGET)
              band_next = nearest_band(4'd0, measured, count_slow);
            else
              band_next = 4'd0;
            state_next = IDLE;
            done_next = 1'b1;
          end else begin
            if (measured >= BAND_TARGET) begin
              result_next     = band;
              count_fast_next = measured;
              kept_next       = 1'b1;
            end else begin
              count_slow_next = measured;
              rejected_next   = 1'b1;
            end
            mask_next = mask >> 1;

            if (mask_next != 4'd0) begin
              band_next  = result_next | mask_next;
              timer_next = BAND_SETTLE - 8'd1;
              state_next = BAND_WAIT;
            end else if (!kept_next) begin
              band_next         = 4'd0;
              nearest_step_next = 1'b1;
              timer_next        = BAND_SETTLE - 8'd1;
              state_next        = BAND_WAIT;
            end else begin
              if (rejected_next)
                band_next = nearest_band(result_next, count_fast_next, count_slow_next);
              else
                band_next = result_next;
              state_next = IDLE;
              done_next  = 1'b1;
            end
          end
        end

      LEVEL_WAIT:
        if (timer == 8'd0) begin
          window_start_next = div_count;
          timer_next        = LEVEL_WINDOW - 8'd1;
          state_next        = LEVEL_COUNT;
        end

      LEVEL_COUNT:
        if (timer == 8'd0) begin
          last_count_next = measured[7:0];
          if (!high_tap) begin
            count_tap0_next = measured;
            level_next      = 4'd15;
            high_tap_next   = 1'b1;
            timer_next      = LEVEL_SETTLE - 8'd1;
            state_next      = LEVEL_WAIT;
          end else begin
            count_tap15_next = measured;
            tap_next         = 4'd0;
            mask_next        = 4'd8;
            state_next       = INTERPOLATE;
          end
        end

      // largest tap whose interpolated count is at most the target
      INTERPOLATE: begin
        if (trial_error <= 20'sd0)
          tap_next = tap | mask;
        mask_next = mask >> 1;
        if (mask_next == 4'd0)
          state_next = NEAREST_TAP;
      end

      NEAREST_TAP: begin
        if (tap != 4'd15 && tap_error_now <= 20'sd0 && tap_error_up < -tap_error_now)
          tap_next = tap + 4'd1;
        level_next    = tap_next;
        end_low_next  = tap_next == 4'd0 && count_tap0 > LEVEL_TARGET + 12'd1;
        end_high_next = tap_next == 4'd15 && count_tap15 < LEVEL_TARGET - 12'd1;
        timer_next    = LEVEL_SETTLE - 8'd1;
        state_next    = FINAL_WAIT;
      end

      FINAL_WAIT:
        if (timer == 8'd0) begin
          state_next = IDLE;
          done_next  = 1'b1;
        end

      default: state_next = IDLE;
    endcase

    // a start wins over init, which is held for the whole start-up wait
    if (start_band) begin
      mask_next         = 4'd8;
      result_next       = 4'd0;
      kept_next         = 1'b0;
      rejected_next     = 1'b0;
      nearest_step_next = 1'b0;
      band_next         = 4'd8;
      level_next        = 4'd8;
      end_low_next      = 1'b0;
      end_high_next     = 1'b0;
      timer_next        = BAND_SETTLE - 8'd1;
      state_next        = BAND_WAIT;
    end else if (start_level) begin
      level_next    = 4'd0;
      high_tap_next = 1'b0;
      end_low_next  = 1'b0;
      end_high_next = 1'b0;
      timer_next    = LEVEL_SETTLE - 8'd1;
      state_next    = LEVEL_WAIT;
    end else if (init) begin
      state_next    = IDLE;
      band_next     = 4'd8;
      level_next    = 4'd8;
      end_low_next  = 1'b0;
      end_high_next = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= 8'd0;
      window_start <= 12'd0;
      band         <= 4'd8;
      level        <= 4'd8;
      mask         <= 4'd8;
      result       <= 4'd0;
      kept         <= 1'b0;
      rejected     <= 1'b0;
      nearest_step <= 1'b0;
      count_fast   <= 12'd0;
      count_slow   <= 12'd0;
      high_tap     <= 1'b0;
      count_tap0   <= 12'd0;
      count_tap15  <= 12'd0;
      tap          <= 4'd0;
      end_low      <= 1'b0;
      end_high     <= 1'b0;
      last_count   <= 8'd0;
      done         <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      window_start <= window_start_next;
      band         <= band_next;
      level        <= level_next;
      mask         <= mask_next;
      result       <= result_next;
      kept         <= kept_next;
      rejected     <= rejected_next;
      nearest_step <= nearest_step_next;
      count_fast   <= count_fast_next;
      count_slow   <= count_slow_next;
      high_tap     <= high_tap_next;
      count_tap0   <= count_tap0_next;
      count_tap15  <= count_tap15_next;
      tap          <= tap_next;
      end_low      <= end_low_next;
      end_high     <= end_high_next;
      last_count   <= last_count_next;
      done         <= done_next;
    end
  end

endmodule
