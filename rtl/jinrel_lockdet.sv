`timescale 1ns / 1ps

module jinrel_lockdet (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_ref_n,
  input  logic        rst_seq_n,
  input  logic        rst_div_n,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        check_start,
  input  logic        lock_state,
  input  logic        loop_closed,
  output logic [11:0] div_count,
  output logic        check_done,
  output logic        check_exact,
  output logic        check_near,
  output logic        lock_lost,
  output logic [7:0]  check_count,
  output logic        locked,
  output logic        ref_absent,
  output logic        locked_status,
  output logic        absent_status
);

  localparam logic [5:0]  WINDOW_LAST = 6'd63;
  localparam logic [11:0] TARGET      = 12'd64;
  localparam logic [5:0]  REF_TIMEOUT = 6'd32;

  // divided clock counter
  logic [11:0] div_binary;
  logic [11:0] div_binary_next;
  logic [11:0] div_gray;

  assign div_binary_next = div_binary + 12'd1;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      div_binary <= 12'd0;
      div_gray   <= 12'd0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  // count into the reference domain
  logic [11:0] gray_sampled;
  logic [11:0] count_binary;

  jinrel_sync #(.WIDTH(12)) gray_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     (div_gray),
    .q     (gray_sampled)
  );

  always_comb
    for (int i = 0; i < 12; i++)
      count_binary[i] = ^(gray_sampled >> i);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      div_count <= 12'd0;
    else
      div_count <= count_binary;
  end

  // window comparator flags
  logic vc_hi_sync;
  logic vc_lo_sync;

  jinrel_sync #(.WIDTH(2)) window_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({vc_hi, vc_lo}),
    .q     ({vc_hi_sync, vc_lo_sync})
  );

  // phase monitor
  // the samplers take a toggle of clk_div and not the clock net, because the
  // flow's repair leaves clock nets alone and cannot bound their delay
  logic div_toggle;
  logic rise_sample;
  logic fall_sample;
  logic rise_held;
  logic fall_held;
  logic phase_inside;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      div_toggle <= 1'b0;
    else
      div_toggle <= !div_toggle;
  end

  // samplers, without reset
  // the inverted toggle is the kit flop's QN, which keeps an inverter off the
  // bounded path
  always_ff @(posedge clk_ref)
    rise_sample <= !div_toggle;

  always_ff @(negedge clk_ref)
    fall_sample <= !div_toggle;

  // second synchroniser stage, both samples of one reference period
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      rise_held <= 1'b0;
      fall_held <= 1'b0;
    end else begin
      rise_held <= rise_sample;
      fall_held <= fall_sample;
    end
  end

  assign phase_inside = rise_held != fall_held;

  // pair checks
  // each check flop stays high while the phase is inside 0 to 180 deg, and
  // the two change on opposite reference edges, so their AND can clear
  // asynchronously without a glitch. A sampler that resolves late has half a
  // reference cycle to settle before a check flop takes it
  logic rise_agrees;
  logic fall_differs;
  logic pair_clear_n;
  logic pair_kept;

  always_ff @(negedge clk_ref)
    rise_agrees <= rise_sample == fall_sample;

  always_ff @(posedge clk_ref)
    fall_differs <= rise_sample != fall_sample;

  // a failed check clears pair_kept at once, and pair_kept is armed again
  // only on a clk_ref edge outside LOCKED, where lock_state already holds
  // the locked flop clear
  assign pair_clear_n = rst_ref_n && rise_agrees && fall_differs;

  always_ff @(posedge clk_ref or negedge pair_clear_n) begin
    if (!pair_clear_n)
      pair_kept <= 1'b0;
    else
      pair_kept <= pair_kept || !lock_state;
  end

  // check and lock windows of 64 reference cycles
  logic        running;
  logic [5:0]  window_timer;
  logic [11:0] window_start;
  logic        quiet;
  logic        steady;
  logic        hi_whole;
  logic        lo_whole;
  logic [11:0] window_count;
  logic        window_end;
  logic        window_begin;
  logic        count_exact;
  logic        count_near;
  logic        count_lost;

  assign window_count = div_count - window_start;
  assign window_end   = running && window_timer == 6'd0;
  assign window_begin = check_start || (lock_state && (!running || window_end));
  assign count_exact  = window_count == TARGET;
  assign count_near   = window_count == TARGET - 12'd1 || window_count == TARGET + 12'd1;

  // a phase slip ends lock at once, without waiting for the window
  assign lock_lost = count_lost || (lock_state && (!phase_inside || !pair_kept));

  always_ff @(posedge clk_ref or negedge rst_seq_n) begin
    if (!rst_seq_n) begin
      running      <= 1'b0;
      window_timer <= 6'd0;
      window_start <= 12'd0;
      quiet        <= 1'b1;
      steady       <= 1'b1;
      hi_whole     <= 1'b1;
      lo_whole     <= 1'b1;
      check_done   <= 1'b0;
      check_exact  <= 1'b0;
      check_near   <= 1'b0;
      count_lost   <= 1'b0;
      check_count  <= 8'd0;
    end else begin
      check_done <= 1'b0;
      count_lost <= 1'b0;

      if (window_end) begin
        running     <= 1'b0;
        check_count <= window_count[7:0];
        if (lock_state) begin
          count_lost <= !(count_exact || count_near) || hi_whole || lo_whole;
        end else begin
          check_done  <= 1'b1;
          check_exact <= count_exact && quiet && steady;
          check_near  <= count_near && quiet && steady;
        end
      end else if (running) begin
        window_timer <= window_timer - 6'd1;
        quiet        <= quiet && !vc_hi_sync && !vc_lo_sync;
        steady       <= steady && phase_inside;
        hi_whole     <= hi_whole && vc_hi_sync;
        lo_whole     <= lo_whole && vc_lo_sync;
      end

      // a window left behind by a restart or a loss of lock is dropped
      if (!loop_closed)
        running <= 1'b0;

      if (window_begin) begin
        running      <= 1'b1;
        window_timer <= WINDOW_LAST;
        window_start <= div_count;
        quiet        <= !vc_hi_sync && !vc_lo_sync;
        steady       <= phase_inside;
        hi_whole     <= vc_hi_sync;
        lo_whole     <= vc_lo_sync;
      end
    end
  end

  // reference divided by 8
  // reset by en alone, because a reset by ref_absent would stop the toggle
  // that clears ref_absent
  logic [2:0] ref_divider;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_divider <= 3'd0;
    else
      ref_divider <= ref_divider + 3'd1;
  end

  // reference watch on clk_div
  logic       ref_toggle_sync;
  logic       ref_toggle_last;
  logic [5:0] watch_timer;
  logic [5:0] watch_timer_next;
  logic       absent_next;
  logic       lock_sync;

  jinrel_sync #(.WIDTH(2)) div_sync (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .d     ({ref_divider[2], lock_state}),
    .q     ({ref_toggle_sync, lock_sync})
  );

  always_comb begin
    if (ref_toggle_sync != ref_toggle_last)
      watch_timer_next = 6'd0;
    else if (watch_timer == REF_TIMEOUT)
      watch_timer_next = REF_TIMEOUT;
    else
      watch_timer_next = watch_timer + 6'd1;
    absent_next = watch_timer_next == REF_TIMEOUT;
  end

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      ref_toggle_last <= 1'b0;
      watch_timer     <= 6'd0;
      ref_absent      <= 1'b0;
    end else begin
      ref_toggle_last <= ref_toggle_sync;
      watch_timer     <= watch_timer_next;
      ref_absent      <= absent_next;
    end
  end

  // locked pin
  // a failed pair check clears it asynchronously through pair_kept, and
  // lock_state clears it on the reference edge that ends lock. Both clears
  // are released only as lock_state rises, while lock_sync is still low, so
  // D equals Q
  logic locked_clear_n;

  assign locked_clear_n = rst_div_n && lock_state && pair_kept;

  always_ff @(posedge clk_div or negedge locked_clear_n) begin
    if (!locked_clear_n)
      locked <= 1'b0;
    else
      locked <= lock_sync && !absent_next;
  end

  // pins seen from the register port
  jinrel_sync #(.WIDTH(2)) status_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({locked, ref_absent}),
    .q     ({locked_status, absent_status})
  );

endmodule
