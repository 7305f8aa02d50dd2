`timescale 1ns / 1ps

module jinrel_seq (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       band_override,
  input  logic       level_override,
  input  logic       level_manual_hold,
  input  logic [3:0] band,
  input  logic       search_done,
  input  logic       end_low,
  input  logic       end_high,
  input  logic       check_done,
  input  logic       check_exact,
  input  logic       check_near,
  input  logic       lock_lost,
  output logic       search_init,
  output logic       apply_settings,
  output logic       start_band,
  output logic       start_level,
  output logic       check_start,
  output logic       hold,
  output logic       lock_state,
  output logic       out_of_range,
  output logic       fail,
  output logic [3:0] state_code,
  output logic [2:0] attempts,
  output logic       dll_rst_n,
  output logic       pair_en
);

  localparam logic [7:0] START_WAIT   = 8'd40;
  localparam logic [7:0] CLOSE_WAIT   = 8'd64;
  localparam logic [2:0] MAX_ATTEMPTS = 3'd4;
  localparam logic [7:0] APPLY_AFTER  = 8'd8;
  // The ruler line follows N/4 oscillator periods, which are T/4 only once the
  // loop has locked, so the wait counts from the start of CLOSE. 192 cycles are
  // CLOSE and CHECK (128) and 64 more (256 ns), 8.5 time constants of a 30 ns
  // DLL after the check has shown the loop locked.
  localparam logic [7:0] DLL_WAIT     = 8'd192;

  typedef enum logic [3:0] {
    START  = 4'd0,
    BAND   = 4'd1,
    LEVEL  = 4'd2,
    CLOSE  = 4'd3,
    CHECK  = 4'd4,
    LOCKED = 4'd5,
    FAIL   = 4'd6,
    PARK   = 4'd7
  } seq_state_t;

  seq_state_t state, state_next;

  logic [7:0] timer, timer_next;
  logic [2:0] attempts_next;
  logic       failed_check, failed_check_next;
  logic       check_retried, check_retried_next;
  logic       out_of_range_next;
  logic       close_next;
  logic       dll_release;
  logic       loop_open;
  logic [7:0] pair_timer;

  assign state_code  = state;
  assign search_init = state == START;
  assign fail        = state == FAIL;

  // locked reaches the pin through the clk_div synchroniser about five
  // reference cycles after the state leaves LOCKED
  assign apply_settings = state == START && timer < START_WAIT - APPLY_AFTER;

  always_comb begin
    state_next         = state;
    timer_next         = timer;
    attempts_next      = attempts;
    failed_check_next  = failed_check;
    check_retried_next = check_retried;
    out_of_range_next  = out_of_range;
    start_band         = 1'b0;
    start_level        = 1'b0;
    check_start        = 1'b0;
    close_next         = 1'b0;

    if (timer != 8'd0)
      timer_next = timer - 8'd1;

    case (state)
      START:
        if (timer == 8'd0) begin
          failed_check_next = 1'b0;
          if (!band_override) begin
            attempts_next = attempts + 3'd1;
            start_band    = 1'b1;
            state_next    = BAND;
          end else if (!level_override) begin
            attempts_next = attempts + 3'd1;
            start_level   = 1'b1;
            state_next    = LEVEL;
          end else if (level_manual_hold) begin
            state_next = PARK;
          end else begin
            close_next = 1'b1;
          end
        end

      BAND:
        if (search_done) begin
          if (!level_override) begin
            start_level = 1'b1;
            state_next  = LEVEL;
          end else if (level_manual_hold) begin
            state_next = PARK;
          end else begin
            close_next = 1'b1;
          end
        end

      LEVEL:
        if (search_done) begin
          if (!end_low && !end_high) begin
            close_next = 1'b1;
          end else if (!band_override && ((end_low && band == 4'd15) || (end_high && band == 4'd0))) begin
            out_of_range_next = 1'b1;
            state_next        = FAIL;
          end else if (band_override || attempts >= MAX_ATTEMPTS) begin
            state_next = FAIL;
          end else begin
            timer_next = START_WAIT - 8'd1;
            state_next = START;
          end
        end

      CLOSE:
        if (timer == 8'd0) begin
          check_retried_next = 1'b0;
          check_start        = 1'b1;
          state_next         = CHECK;
        end

      CHECK:
        if (check_done) begin
          if (check_exact) begin
            attempts_next     = 3'd0;
            failed_check_next = 1'b0;
            state_next        = LOCKED;
          end else if (check_near && !check_retried) begin
            check_retried_next = 1'b1;
            check_start        = 1'b1;
          end else if (!failed_check && !level_override) begin
            failed_check_next = 1'b1;
            start_level       = 1'b1;
            state_next        = LEVEL;
          end else if (attempts >= MAX_ATTEMPTS) begin
            state_next = FAIL;
          end else begin
            timer_next = START_WAIT - 8'd1;
            state_next = START;
          end
        end

      LOCKED:
        if (lock_lost) begin
          timer_next = START_WAIT - 8'd1;
          state_next = START;
        end

      FAIL: ;

      PARK: ;

      default: state_next = START;
    endcase

    if (close_next) begin
      timer_next = CLOSE_WAIT - 8'd1;
      state_next = CLOSE;
    end

    if (restart) begin
      attempts_next     = 3'd0;
      out_of_range_next = 1'b0;
      timer_next        = START_WAIT - 8'd1;
      state_next        = START;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      timer         <= START_WAIT - 8'd1;
      attempts      <= 3'd0;
      failed_check  <= 1'b0;
      check_retried <= 1'b0;
      out_of_range  <= 1'b0;
      hold          <= 1'b1;
      lock_state    <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      attempts      <= attempts_next;
      failed_check  <= failed_check_next;
      check_retried <= check_retried_next;
      out_of_range  <= out_of_range_next;
      hold          <= loop_open;
      lock_state    <= state_next == LOCKED;
    end
  end

  // delay line reset and the wait for its lock
  assign dll_release = state_next != START && !out_of_range_next;
  assign loop_open   = state_next != CLOSE && state_next != CHECK && state_next != LOCKED;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      dll_rst_n  <= 1'b0;
      pair_timer <= 8'd0;
      pair_en    <= 1'b0;
    end else begin
      dll_rst_n <= dll_release;
      if (!dll_release || loop_open) begin
        pair_timer <= 8'd0;
        pair_en    <= 1'b0;
      end else begin
        if (pair_timer != DLL_WAIT)
          pair_timer <= pair_timer + 8'd1;
        pair_en <= state_next == LOCKED && pair_timer == DLL_WAIT;
      end
    end
  end

endmodule
