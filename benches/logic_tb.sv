`timescale 1ns / 1fs

module logic_tb;

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_BAND_OVR  = 4'd1;
  localparam logic [3:0] ADDR_LEVEL_OVR = 4'd2;
  localparam logic [3:0] ADDR_STATUS    = 4'd3;
  localparam logic [3:0] ADDR_RESULT    = 4'd4;

  localparam logic [3:0] STATE_START = 4'd0;
  localparam logic [3:0] STATE_BAND  = 4'd1;
  localparam logic [3:0] STATE_LEVEL = 4'd2;
  localparam logic [3:0] STATE_CHECK = 4'd4;
  localparam logic [3:0] STATE_LOCKED = 4'd5;
  localparam logic [3:0] STATE_FAIL  = 4'd6;
  localparam logic [3:0] STATE_PARK  = 4'd7;

  localparam real LOCK_LIMIT_NS   = 4000.0;
  localparam real WATCHDOG_NS     = 80000.0;
  localparam int  ABSENT_EDGES    = 44;
  localparam int  RETURN_CYCLES   = 24;
  localparam int  FRESH_CYCLES    = 128;
  localparam real FREQUENCY_LIMIT = 1e-3;
  localparam real SETTLE_NS       = 1000.0;
  localparam real UNLOCK_CYCLES   = 8.0;
  localparam real RELOCK_NS       = 12000.0;
  localparam real RANGE_MARGIN    = 0.03;
  localparam real DRIFT_NS        = 5000.0;
  localparam int  DRIFT_STEPS     = 500;
  localparam int  PHASE_PERIODS   = 64;
  localparam real LINE_ERROR_PS   = 10.0;

  logic       clk_ref = 1'b0;
  logic       en = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'd0;
  logic       clk_out;
  logic       clk_div;
  logic [7:0] reg_rdata;
  logic       locked;
  logic       ref_absent;
  logic       out_of_range;
  real        vc;
  real        vcap;
  real        f_osc;

  jinrel_model dut (.*);

  string label;
  string case_name;
  int    passed;
  int    failed;
  bit    count_model_assertions = 1'b1;
  bit    reach_case = 1'b0;

  function automatic real now_ns();
    real t;

    // $realtime is copied first because verilator 5.046 truncates it to whole
    // units inside a larger expression
    t = $realtime;
    return t;
  endfunction

  task automatic check(string name, bit ok, string detail);
    if (ok)
      passed++;
    else
      failed++;
    $display("check %s %s %s %s", label, name, ok ? "pass" : "fail", detail);
  endtask

  // a comparison of a figure typed from a transistor bench with that bench's
  // own row, listed by the driver and kept out of failures
  task automatic check_analog(string name, bit ok, string detail);
    $display("analog %s %s %s %s", label, name, ok ? "pass" : "fail", detail);
  endtask

  task automatic finish_case();
    int assertions;
    check("dll_reset", dll_free_in_start + dll_free_out_of_range + dll_free_absent == 0,
          $sformatf("dll_rst_n high at %0d samples in START, %0d with out_of_range and %0d with ref_absent",
                    dll_free_in_start, dll_free_out_of_range, dll_free_absent));
    check("pair_order", pair_open_loop + pair_unlocked + pair_early == 0,
          $sformatf("pair_en high at %0d samples with hold high and %0d outside LOCKED, %0d of %0d rises fewer than %0d cycles after hold fell",
                    pair_open_loop, pair_unlocked, pair_early, pair_rises, dut.DLL_WAIT));
    assertions = dut.assert_failures + dut.core.assert_failures;
    // a reach case starts at the window's edge, so the step's first periods
    // put the lock point outside the window
    if (reach_case) begin
      $display("figure %s cycle_slip_assertions %0d", label, dut.cycle_slips);
      $display("figure %s other_assertions %0d", label, assertions - dut.cycle_slips - dut.outside_window);
      $display("note %s lock point outside the window %0d times, not counted", label, dut.outside_window);
    end else if (count_model_assertions)
      check("model_assertions", assertions == 0, $sformatf("%0d failed", assertions));
    else
      $display("note %s model assertions %0d, not counted because the case does not lock to a 250 MHz reference",
               label, assertions);
    $display("note %s lock point outside the middle half %0d times", label, dut.outside_middle);
    $display("case %s passed %0d failed %0d", label, passed, failed);
    $display("logic_case_complete");
    $finish;
  endtask

  // plusargs
  function automatic int int_arg(string name, int default_value);
    int value;
    if ($value$plusargs({name, "=%d"}, value))
      return value;
    return default_value;
  endfunction

  function automatic real real_arg(string name, real default_value);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return default_value;
  endfunction

  function automatic string string_arg(string name, string default_value);
    string value;
    if ($value$plusargs({name, "=%s"}, value))
      return value;
    return default_value;
  endfunction

  // reference, with ref_skip rising edges left out in place and ref_shift (ns)
  // added once to the next low half
  real ref_period = 4.0;
  real ref_duty = 0.5;
  real ref_shift = 0.0;
  bit  ref_running = 1'b0;
  bit  jump_rise;
  int  ref_skip;

  always begin
    wait (ref_running);
    #(ref_period * (1.0 - ref_duty) + ref_shift);
    jump_rise = ref_shift != 0.0;
    ref_shift = 0.0;
    if (ref_skip > 0)
      ref_skip--;
    else
      clk_ref = 1'b1;
    #(ref_period * ref_duty) clk_ref = 1'b0;
  end

  // monitors
  real last_ref_rise = 0.0;
  int  div_rises;
  int  div_rises_in_period;
  int  slips;
  bit  slip_watch;
  int  lock_rises;
  int  lock_falls;
  real lock_rise_time;
  real lock_fall_time;
  int  absent_rises;
  int  absent_falls;
  real absent_rise_time;
  real absent_fall_time;
  int  band_entries;
  int  level_entries;
  int  check_entries;
  int  check_windows;
  logic [3:0] state_seen = STATE_START;

  // after a step: slips, slips under a raised lock flag, the first clk_div
  // level other than low at a rising and high at a falling reference edge,
  // the first lock drop, window comparator flags and the phase range while locked
  bit  step_watch;
  int  step_slips;
  int  locked_slips;
  int  slips_before_unlock;
  bit  first_slip_locked;
  bit  locked_at_mark;
  real first_slip_time = -1.0;
  real phase_exit_time = -1.0;
  real step_fall_time = -1.0;
  bit  window_flagged;
  real phase_low = 360.0;
  real phase_high = 0.0;

  // Slips are counted in periods that start 270 deg after each reference rise, as the
  // model's cycle_slip assertion counts them, so that a slip of either sign counts 90 deg
  // past its fold. The period that ends 270 deg after a rise moved by a phase jump is
  // shorter or longer than the others by the jump, so it is not counted: at a jump of
  // -170 deg it can hold no clk_div edge although no edge has yet moved.
  task automatic slip_mark(input real delay_ns, input bit jump_period);
    #(delay_ns);
    if (jump_period) begin
      locked_at_mark = locked;
      div_rises_in_period = 0;
      return;
    end
    if (slip_watch && div_rises_in_period != 1)
      slips++;
    if (step_watch && div_rises_in_period != 1) begin
      if (step_slips == 0) begin
        first_slip_time = now_ns();
        first_slip_locked = locked && locked_at_mark;
      end
      step_slips++;
      if (locked && locked_at_mark)
        locked_slips++;
      if (step_fall_time < 0.0)
        slips_before_unlock++;
    end
    locked_at_mark = locked;
    div_rises_in_period = 0;
  endtask

  always @(posedge clk_ref) begin
    last_ref_rise = now_ns();
    fork
      slip_mark(0.75 * ref_period, jump_rise);
    join_none
    if (step_watch && clk_div && phase_exit_time < 0.0)
      phase_exit_time = last_ref_rise;
  end

  always @(negedge clk_ref)
    if (step_watch && !clk_div && phase_exit_time < 0.0)
      phase_exit_time = now_ns();

  always @(posedge clk_div) begin
    div_rises++;
    div_rises_in_period++;
  end

  always @(posedge clk_div) if (step_watch && locked) begin
    real phase;
    phase = (now_ns() - last_ref_rise) / ref_period * 360.0;
    if (phase < phase_low)
      phase_low = phase;
    if (phase > phase_high)
      phase_high = phase;
  end

  always @(posedge dut.vc_hi or posedge dut.vc_lo)
    if (step_watch)
      window_flagged = 1'b1;

  always @(posedge locked) begin
    lock_rises++;
    lock_rise_time = now_ns();
  end

  always @(negedge locked) begin
    lock_falls++;
    lock_fall_time = now_ns();
    if (step_watch && step_fall_time < 0.0)
      step_fall_time = lock_fall_time;
  end

  always @(posedge ref_absent) begin
    absent_rises++;
    absent_rise_time = now_ns();
  end

  always @(negedge ref_absent) begin
    absent_falls++;
    absent_fall_time = now_ns();
  end

  // sequencer state from STATUS, which reg_addr selects between accesses
  always @(negedge clk_ref) if (en && reg_addr == ADDR_STATUS && !reg_we) begin
    if (reg_rdata[7:4] != state_seen) begin
      band_entries  += int'(reg_rdata[7:4] == STATE_BAND);
      level_entries += int'(reg_rdata[7:4] == STATE_LEVEL);
      check_entries += int'(reg_rdata[7:4] == STATE_CHECK);
    end
    state_seen = reg_rdata[7:4];
  end

  always @(posedge dut.ctrl.check_done)
    check_windows++;

  // delay line reset and pair engagement, sampled half a cycle from the flop updates
  int  closes;
  int  closed_cycles;
  int  dll_free_in_start;
  int  dll_free_out_of_range;
  int  dll_free_absent;
  int  pair_open_loop;
  int  pair_unlocked;
  int  pair_early;
  int  pair_rises;
  real pair_rise_time = -1.0;
  bit  pair_before;

  always @(negedge dut.hold) if (en)
    closes++;

  always @(negedge clk_ref) if (en) begin
    dll_free_in_start     += int'(dut.ctrl.state_code == STATE_START && dut.dll_rst_n);
    dll_free_out_of_range += int'(out_of_range && dut.dll_rst_n);
    pair_open_loop        += int'(dut.pair_en && dut.hold);
    pair_unlocked         += int'(dut.pair_en && dut.ctrl.state_code != STATE_LOCKED);
    if (dut.pair_en && !pair_before) begin
      pair_rises++;
      pair_rise_time = now_ns();
      pair_early += int'(closed_cycles < dut.DLL_WAIT);
    end
    closed_cycles = dut.hold ? 0 : dut.pair_en ? closed_cycles : closed_cycles + 1;
    pair_before = dut.pair_en;
  end

  // sampled on clk_div while ref_absent is high, because the reference is stopped
  always @(negedge clk_div) if (en && ref_absent)
    dll_free_absent += int'(dut.dll_rst_n || dut.pair_en);

  // delay line and pair at the end of a case
  task automatic check_line_reset(string name);
    check(name, dut.core.dll_enable && !dut.dll_rst_n && !dut.pair_en,
          $sformatf("delay line in the model %b, dll_rst_n %b, pair_en %b while the reference is absent",
                    dut.core.dll_enable, dut.dll_rst_n, dut.pair_en));
  endtask

  task automatic check_pair(string name);
    real delay;
    check(name, dut.core.dll_enable && dut.dll_rst_n && dut.pair_en && closes > 0,
          $sformatf("delay line in the model %b, dll_rst_n %b, pair_en %b after %0d closes",
                    dut.core.dll_enable, dut.dll_rst_n, dut.pair_en, closes));
    if (!dut.core.dll_enable)
      return;
    dut.core.line_delay_now(delay);
    $display("figure %s %s_line_delay_ps %.2f", label, name, delay * 1e12);
    check_analog({name, "_line_quarter"},
                 delay * 1e12 > 250.0 * ref_period - LINE_ERROR_PS && delay * 1e12 < 250.0 * ref_period + LINE_ERROR_PS,
                 $sformatf("line delay %.1f ps against a quarter period of %.1f ps +- %.0f ps",
                           delay * 1e12, 250.0 * ref_period, LINE_ERROR_PS));
  endtask

  // pair engaged within limit_ns of t_from, in reference cycles as a figure
  task automatic check_pair_time(string name, real t_from, real limit_ns);
    bit ok;
    ok = dut.pair_en && pair_rise_time >= t_from && pair_rise_time - t_from <= limit_ns;
    if (dut.pair_en && pair_rise_time >= t_from)
      $display("figure %s %s_cycles %.1f", label, name, (pair_rise_time - t_from) / ref_period);
    check(name, ok, dut.pair_en && pair_rise_time >= t_from ?
          $sformatf("%.1f ns (%.0f reference cycles), limit %.0f ns", pair_rise_time - t_from,
                    (pair_rise_time - t_from) / ref_period, limit_ns) :
          $sformatf("pair_en %b, not engaged since %.1f ns", dut.pair_en, t_from));
  endtask

  // register port
  task automatic write_reg(logic [3:0] address, logic [7:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we   = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic read_reg(logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  function automatic logic [1:0] nsel_of(int n);
    return n == 6 ? 2'd0 : n == 10 ? 2'd2 : 2'd1;
  endfunction

  function automatic logic [15:1] thermometer(logic [3:0] band);
    logic [15:1] code;
    for (int k = 1; k <= 15; k++)
      code[k] = band >= 4'(k);
    return code;
  endfunction

  // waits, each bounded
  task automatic wait_for_lock(real limit_ns, output real t_lock);
    real deadline;
    deadline = now_ns() + limit_ns;
    while (!locked && now_ns() < deadline)
      #0.5;
    t_lock = locked ? lock_rise_time : -1.0;
  endtask

  task automatic wait_for_absent(bit level, real limit_ns);
    real deadline;
    deadline = now_ns() + limit_ns;
    while (ref_absent != level && now_ns() < deadline)
      #0.1;
  endtask

  task automatic power_up(int n);
    #(2.0 * ref_period);
    en = 1'b1;
    if (n != 8 && ref_running) begin
      repeat (3) @(posedge clk_ref);
      write_reg(ADDR_CTRL, {5'd0, nsel_of(n), 1'b0});
    end
  endtask

  // clk_div frequency over 256 rising edges against the reference
  task automatic check_frequency(string name);
    real t_first;
    real ratio;
    repeat (16) @(posedge clk_div);
    t_first = now_ns();
    repeat (256) @(posedge clk_div);
    ratio = (now_ns() - t_first) / 256.0 / ref_period;
    check(name, ratio > 1.0 - FREQUENCY_LIMIT && ratio < 1.0 + FREQUENCY_LIMIT,
          $sformatf("clk_div period %.6f of the reference period", ratio));
  endtask

  task automatic check_locked_run(string name, real span_ns);
    int falls_before;
    falls_before = lock_falls;
    slips = 0;
    slip_watch = 1'b1;
    #(span_ns);
    slip_watch = 1'b0;
    check(name, slips == 0 && lock_falls == falls_before && locked,
          $sformatf("%0d slips, %0d lock drops in %.0f ns", slips, lock_falls - falls_before, span_ns));
  endtask

  task automatic check_lock_within(string name, real t_from, real limit_ns, output bit ok);
    real t_lock;
    wait_for_lock(limit_ns * 2.0 - (now_ns() - t_from), t_lock);
    ok = t_lock >= 0.0 && t_lock - t_from <= limit_ns;
    if (t_lock < 0.0)
      check(name, 1'b0, $sformatf("no lock within %.0f ns", limit_ns * 2.0));
    else
      check(name, ok, $sformatf("%.1f ns (%.0f reference cycles), limit %.0f ns",
                                t_lock - t_from, (t_lock - t_from) / ref_period, limit_ns));
  endtask

  // close the loop with clk_div lagging the reference by lag_deg
  bit close_placed;

  task automatic close_at_phase(real lag_deg);
    real t_next;
    @(negedge dut.hold);
    t_next = last_ref_rise + ref_period;
    while (t_next <= now_ns())
      t_next += ref_period;
    dut.core.place_divided_rise((t_next + lag_deg / 360.0 * ref_period) * 1e-9);
    close_placed = 1'b1;
  endtask

  // cases
  // reference edges left out 16 cycles into the first check
  task automatic disturb_first_check(int gap);
    real deadline;
    deadline = now_ns() + 10000.0;
    while (check_entries < 1 && now_ns() < deadline)
      @(negedge clk_ref);
    repeat (16) @(posedge clk_ref);
    ref_skip = gap;
  endtask

  task automatic coldstart();
    int    n;
    real   ref_mhz;
    real   close_phase;
    int    check_gap;
    string outcome;
    real   t_en;
    real   limit_ns;
    bit    ok;
    logic [7:0] status;

    n = int_arg("n", 8);
    ref_mhz = real_arg("ref_mhz", 250.0);
    close_phase = real_arg("close_phase_deg", -1.0);
    check_gap = int_arg("check_gap", 0);
    outcome = string_arg("expect", "lock");
    ref_period = 1000.0 / ref_mhz;
    limit_ns = LOCK_LIMIT_NS * 250.0 / ref_mhz;
    if (outcome != "lock")
      count_model_assertions = 1'b0;
    if (ref_mhz != 250.0)
      count_model_assertions = 1'b0;

    ref_running = 1'b1;
    if (close_phase >= 0.0)
      fork
        close_at_phase(close_phase);
      join_none
    power_up(n);
    t_en = now_ns();
    if (check_gap > 0)
      fork
        disturb_first_check(check_gap);
      join_none

    if (outcome == "lock") begin
      check_lock_within("lock_time", t_en, limit_ns, ok);
      if (close_phase >= 0.0)
        check("closed_at_phase", close_placed, $sformatf("clk_div placed %.0f deg behind the reference", close_phase));
      if (check_gap > 0)
        check("check_repeated", check_windows >= 2 && band_entries == 1 && level_entries == 1,
              $sformatf("%0d check windows, %0d band searches, %0d level searches",
                        check_windows, band_entries, level_entries));
      if (ok) begin
        check_frequency("frequency");
        check_locked_run("no_slip", 2000.0);
      end
      check_pair_time("pair_time", t_en, limit_ns);
      check("no_out_of_range", !out_of_range && absent_rises == 0, "out_of_range and ref_absent stayed low");
    end else begin
      #(3000.0 * ref_period);
      read_reg(ADDR_STATUS, status);
      check("out_of_range", out_of_range, $sformatf("STATUS %02h", status));
      check("fail_state", status[3] && status[7:4] == STATE_FAIL, $sformatf("STATUS %02h", status));
      check("never_locked", lock_rises == 0, $sformatf("%0d lock rises", lock_rises));
    end
  endtask

  task automatic ref_absent_start();
    real t_en;
    real t_return;
    real absent_ns;
    int  rises_before;
    bit  ok;

    absent_ns = real_arg("absent_ns", -1.0);
    ref_running = 1'b0;
    power_up(8);
    t_en = now_ns();
    rises_before = div_rises;
    wait_for_absent(1'b1, 2000.0);
    check("absent_raised", ref_absent && div_rises - rises_before <= ABSENT_EDGES,
          $sformatf("after %0d clk_div edges, limit %0d", div_rises - rises_before, ABSENT_EDGES));
    if (absent_ns > 0.0)
      #(t_en + absent_ns - now_ns());
    else
      #1000.0;
    check("locked_low_while_absent", lock_rises == 0 && ref_absent, $sformatf("%0d lock rises", lock_rises));
    check_line_reset("dll_reset_while_absent");

    ref_running = 1'b1;
    t_return = now_ns();
    wait_for_absent(1'b0, 1000.0);
    check("absent_cleared", !ref_absent && absent_fall_time - t_return <= RETURN_CYCLES * ref_period,
          $sformatf("%.1f ns after the reference started", absent_fall_time - t_return));
    check_lock_within("lock_after_return", t_return, LOCK_LIMIT_NS, ok);
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
    check("absent_rises", absent_rises == 1, $sformatf("%0d", absent_rises));
    check_pair_time("pair_time", t_return, LOCK_LIMIT_NS);
    check_pair("pair_engaged");
  endtask

  task automatic ref_lost();
    real t_stop;
    real t_return;
    int  rises_before;
    int  lock_rises_before;
    bit  ok;

    ref_running = 1'b1;
    power_up(8);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);
    #1000.0;
    check_pair("pair_before_loss");

    ref_running = 1'b0;
    @(negedge clk_ref);
    t_stop = last_ref_rise;
    rises_before = div_rises;
    wait_for_absent(1'b1, 2000.0);
    check("absent_raised", ref_absent && div_rises - rises_before <= ABSENT_EDGES,
          $sformatf("%0d clk_div edges after the last reference edge, limit %0d",
                    div_rises - rises_before, ABSENT_EDGES));
    check("locked_dropped", !locked && lock_fall_time <= absent_rise_time && lock_fall_time > t_stop,
          $sformatf("locked fell %.2f ns after the last reference edge", lock_fall_time - t_stop));
    #1.0;
    check("start_setting", dut.hold && dut.therm == thermometer(4'd8) && dut.level == 4'd8,
          "hold high at band 8 and level 8 while the reference is absent");

    lock_rises_before = lock_rises;
    #2000.0;
    check("locked_low_while_absent", lock_rises == lock_rises_before && ref_absent,
          $sformatf("%0d lock rises", lock_rises - lock_rises_before));
    check_line_reset("dll_reset_while_absent");

    ref_running = 1'b1;
    t_return = now_ns();
    wait_for_absent(1'b0, 1000.0);
    check("absent_cleared", !ref_absent && absent_fall_time - t_return <= RETURN_CYCLES * ref_period,
          $sformatf("%.1f ns after the reference returned", absent_fall_time - t_return));
    check_lock_within("relock", t_return, LOCK_LIMIT_NS, ok);
    check("fresh_check", lock_rise_time - t_return >= FRESH_CYCLES * ref_period,
          $sformatf("locked rose %.0f reference cycles after the return", (lock_rise_time - t_return) / ref_period));
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
    check_pair_time("pair_time", t_return, LOCK_LIMIT_NS);
    check_pair("pair_engaged");
  endtask

  task automatic en_fall();
    real t_en;
    bit  ok;

    ref_running = 1'b1;
    power_up(8);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);
    #500.0;

    en = 1'b0;
    #0.001;
    check("locked_cleared", !locked && !ref_absent, "locked cleared 1 ps after en fell");
    check("start_setting", dut.hold && dut.therm == thermometer(4'd8) && dut.level == 4'd8
          && dut.s0 && !dut.s1, "hold high at band 8, level 8 and N = 8 while en is low");
    #200.0;
    check("locked_low_while_disabled", !locked, "");

    en = 1'b1;
    t_en = now_ns();
    check_lock_within("relock", t_en, LOCK_LIMIT_NS, ok);
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  // the reference runs at 200 MHz until the band search ends, then glides to 250 MHz
  task automatic ref_settles_late();
    real t_en;
    real t_lock;
    real deadline;

    ref_period = 5.0;
    ref_running = 1'b1;
    power_up(8);
    t_en = now_ns();

    deadline = now_ns() + 10000.0;
    while (state_seen != STATE_LEVEL && now_ns() < deadline)
      @(negedge clk_ref);
    check("band_search_at_200", state_seen == STATE_LEVEL, $sformatf("level search began at %.0f ns", now_ns() - t_en));
    for (int step = 1; step <= 50; step++) begin
      ref_period = 5.0 - step / 50.0;
      @(posedge clk_ref);
    end

    wait_for_lock(16000.0, t_lock);
    check("lock", t_lock >= 0.0, $sformatf("locked %.0f ns after en rose", t_lock - t_en));
    check("band_search_repeated", band_entries >= 2, $sformatf("%0d band searches", band_entries));
    if (locked) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  // clk_div parked at exactly half the reference must not look like an absent reference
  task automatic half_ref();
    int  band;
    real t_first;
    real div_period;
    int  absent_before;
    logic [7:0] status;

    band = int_arg("band", 8);
    ref_running = 1'b1;
    power_up(int_arg("n", 10));
    repeat (4) @(posedge clk_ref);
    write_reg(ADDR_BAND_OVR, {3'd0, 1'b1, 4'(band)});
    write_reg(ADDR_LEVEL_OVR, {2'd0, 1'b1, 1'b1, 4'd8});
    #1000.0;
    read_reg(ADDR_STATUS, status);
    check("parked", status[7:4] == STATE_PARK && !locked, $sformatf("STATUS %02h", status));

    repeat (8) @(posedge clk_div);
    t_first = now_ns();
    repeat (64) @(posedge clk_div);
    div_period = (now_ns() - t_first) / 64.0;
    ref_period = div_period / 2.0;
    absent_before = absent_rises;
    #4000.0;
    check("no_false_absent", absent_rises == absent_before && !ref_absent,
          $sformatf("reference %.3f MHz, clk_div %.3f MHz, %0d ref_absent rises",
                    1000.0 / ref_period, 1000.0 / div_period, absent_rises - absent_before));
  endtask

  // reference edges left out during the first check windows
  task automatic check_disturbed();
    int  gap;
    int  windows;
    int  expect_level;
    int  expect_band;
    real t_en;
    real deadline;
    bit  ok;

    gap = int_arg("gap", 1);
    windows = int_arg("windows", 1);
    ref_running = 1'b1;
    power_up(8);
    t_en = now_ns();

    for (int window = 1; window <= windows; window++) begin
      deadline = now_ns() + 10000.0;
      while (check_entries < window && now_ns() < deadline)
        @(negedge clk_ref);
      repeat (16) @(posedge clk_ref);
      ref_skip = gap;
    end

    if (gap == 1) begin
      check_lock_within("lock_time", t_en, LOCK_LIMIT_NS, ok);
      check("check_repeated", check_windows == 2 && level_entries == 1 && band_entries == 1,
            $sformatf("%0d check windows, %0d level searches, %0d band searches",
                      check_windows, level_entries, band_entries));
    end else begin
      expect_level = windows + 1;
      expect_band = windows;
      check_lock_within("lock_time", t_en, LOCK_LIMIT_NS * (windows + 1), ok);
      check("retry_path", level_entries == expect_level && band_entries == expect_band,
            $sformatf("%0d level searches (%0d expected), %0d band searches (%0d expected)",
                      level_entries, expect_level, band_entries, expect_band));
    end
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  task automatic override();
    logic [7:0] result;
    logic [7:0] status;
    logic [3:0] band;
    logic [3:0] manual_level;
    real t_write;
    int  rises_before;
    bit  ok;

    ref_running = 1'b1;
    power_up(8);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);
    read_reg(ADDR_RESULT, result);
    band = result[3:0];
    manual_level = result[7:4] ^ 4'd5;

    // band and level forced, hold kept high
    write_reg(ADDR_BAND_OVR, {3'd0, 1'b1, band});
    t_write = now_ns();
    write_reg(ADDR_LEVEL_OVR, {2'd0, 1'b1, 1'b1, manual_level});
    rises_before = lock_rises;
    #100.0;
    check("locked_dropped", !locked && lock_fall_time > t_write - ref_period,
          $sformatf("locked fell %.1f ns after the write", lock_fall_time - t_write));
    #1000.0;
    read_reg(ADDR_STATUS, status);
    read_reg(ADDR_RESULT, result);
    check("parked", status[7:4] == STATE_PARK && lock_rises == rises_before,
          $sformatf("STATUS %02h", status));
    check("forced_codes", dut.therm == thermometer(band) && dut.level == manual_level && dut.hold
          && result == {manual_level, band},
          $sformatf("RESULT %02h, band %0d, level %0d, hold %b", result, $countones(dut.therm), dut.level, dut.hold));

    // level search again with the band still forced
    write_reg(ADDR_LEVEL_OVR, 8'd0);
    t_write = now_ns();
    check_lock_within("lock_band_forced", t_write, LOCK_LIMIT_NS, ok);
    read_reg(ADDR_RESULT, result);
    check("band_kept", result[3:0] == band, $sformatf("RESULT %02h, band %0d forced", result, band));

    write_reg(ADDR_BAND_OVR, 8'd0);
    t_write = now_ns();
    #100.0;
    check("locked_dropped_on_release", !locked, "");
    check_lock_within("relock", t_write, LOCK_LIMIT_NS, ok);
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  task automatic restart();
    real t_write;
    int  falls_before;
    logic [7:0] status;
    bit  ok;

    ref_running = 1'b1;
    power_up(8);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);

    // a write that changes nothing must not restart
    falls_before = lock_falls;
    write_reg(ADDR_CTRL, {5'd0, 2'd1, 1'b0});
    #1000.0;
    check("unchanged_write", locked && lock_falls == falls_before, "");

    write_reg(ADDR_CTRL, {5'd0, 2'd1, 1'b1});
    t_write = now_ns();
    read_reg(ADDR_STATUS, status);
    #100.0;
    check("restarted", !locked && status[7:4] == STATE_START, $sformatf("STATUS %02h after the write", status));
    read_reg(ADDR_CTRL, status);
    check("restart_self_clears", status == 8'h02, $sformatf("CTRL %02h", status));
    check_lock_within("relock", t_write, LOCK_LIMIT_NS, ok);
    if (ok) begin
      check_frequency("frequency");
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  task automatic nsel_change();
    real t_write;
    real t_first;
    real ratio;
    int  falls_before;
    logic [7:0] data;
    bit  ok;

    ref_running = 1'b1;
    power_up(8);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);

    // nsel = 3 is reserved and ignored
    falls_before = lock_falls;
    write_reg(ADDR_CTRL, {5'd0, 2'd3, 1'b0});
    #1000.0;
    read_reg(ADDR_CTRL, data);
    check("reserved_ignored", locked && lock_falls == falls_before && data == 8'h02, $sformatf("CTRL %02h", data));

    write_reg(ADDR_CTRL, {5'd0, 2'd2, 1'b0});
    t_write = now_ns();
    #100.0;
    check("locked_dropped", !locked, "");
    check_lock_within("relock", t_write, LOCK_LIMIT_NS, ok);
    if (ok) begin
      check_frequency("frequency");
      repeat (16) @(posedge clk_out);
      t_first = now_ns();
      repeat (1024) @(posedge clk_out);
      ratio = (now_ns() - t_first) / 1024.0 * 10.0 / ref_period;
      check("output_at_n10", ratio > 1.0 - FREQUENCY_LIMIT && ratio < 1.0 + FREQUENCY_LIMIT,
            $sformatf("clk_out period %.6f of a tenth of the reference period", ratio));
      check_locked_run("no_slip", 1000.0);
    end
  endtask

  // lock point moved to vc_target by a slow shift of the oscillator, as a die
  // that heats or cools after calibration
  task automatic move_lock_point(int n, real vc_target);
    real shift;
    shift = n * 1e9 / ref_period - (dut.core.frequency(dut.core.band, vc_target) - dut.core.f_shift);
    for (int k = 1; k <= DRIFT_STEPS; k++) begin
      dut.core.shift_frequency(shift * k / DRIFT_STEPS);
      #(DRIFT_NS / DRIFT_STEPS);
    end
    #(SETTLE_NS);
  endtask

  task automatic measure_phase(output real mean_deg);
    real sum;
    sum = 0.0;
    repeat (PHASE_PERIODS) begin
      @(posedge clk_div);
      sum += (now_ns() - last_ref_rise) / ref_period * 360.0;
    end
    mean_deg = sum / PHASE_PERIODS;
  endtask

  // end of a step on the shifted band table, by the driver's rule for the
  // unshifted one
  function automatic string shifted_step_end(int n);
    real slowest;
    real fastest;
    real target;
    slowest = 1e30;
    fastest = 0.0;
    for (int b = 0; b < 16; b++)
      if (dut.core.band_present[b])
        for (int i = 0; i < dut.core.points; i++) begin
          if (dut.core.f_table[b][i] < slowest)
            slowest = dut.core.f_table[b][i];
          if (dut.core.f_table[b][i] > fastest)
            fastest = dut.core.f_table[b][i];
        end
    slowest += dut.core.f_shift;
    fastest += dut.core.f_shift;
    target = n * 1e9 / ref_period;
    if (target >= slowest * (1.0 + RANGE_MARGIN) && target <= fastest * (1.0 - RANGE_MARGIN))
      return "lock";
    if (target < slowest * (1.0 - RANGE_MARGIN) || target > fastest * (1.0 + RANGE_MARGIN))
      return "out_of_range";
    return "either";
  endfunction

  // reference frequency or phase step from lock
  // expect is hold (no slip and no drop), lock (locked at the new frequency in
  // the end), out_of_range, either of the last two, or auto (one of them from the
  // band table as shifted by lock_vc)
  task automatic ref_step();
    int    n;
    real   step_pct;
    real   phase_deg;
    string outcome;
    real   t_step;
    real   latency;
    string first_note;
    int    falls_before;
    bit    ok;
    real   lock_vc;
    real   lock_phase;
    real   margin;
    logic [7:0] status;

    n = int_arg("n", 8);
    step_pct = real_arg("step_pct", 0.0);
    phase_deg = real_arg("phase_deg", 0.0);
    outcome = string_arg("expect", "lock");
    if (!(outcome inside {"hold", "lock", "out_of_range", "either", "auto"}))
      $fatal(1, "logic_tb: unknown expect=%s", outcome);
    ref_duty = real_arg("duty_pct", 50.0) / 100.0;
    lock_vc = real_arg("lock_vc", -1.0);
    reach_case = lock_vc >= 0.0 || int_arg("beyond", 0) != 0;
    if (outcome == "auto" && lock_vc < 0.0)
      $fatal(1, "logic_tb: expect=auto needs lock_vc");

    ref_running = 1'b1;
    power_up(n);
    check_lock_within("lock_time", now_ns(), LOCK_LIMIT_NS, ok);
    if (!ok)
      return;
    #(SETTLE_NS);

    // lock point at the drift limit, with the margin to the detector's fold on
    // the side that the step or jump moves toward
    if (lock_vc >= 0.0) begin
      falls_before = lock_falls;
      move_lock_point(n, lock_vc);
      check("held_through_drift", locked && lock_falls == falls_before && dut.outside_window == 0,
            $sformatf("%0d lock drops, lock point outside the window %0d times, oscillator moved by %.1f MHz",
                      lock_falls - falls_before, dut.outside_window, dut.core.f_shift * 1e-6));
      if (!locked)
        return;
    end
    if (reach_case) begin
      measure_phase(lock_phase);
      if (step_pct < 0.0 || phase_deg > 0.0)
        margin = lock_phase - (360.0 * ref_duty - 180.0);
      else
        margin = 360.0 * ref_duty - lock_phase;
      $display("figure %s lock_phase_deg %.2f", label, lock_phase);
      $display("figure %s fold_margin_deg %.2f", label, margin);
    end

    // new period and shift from the next low half on
    @(posedge clk_ref);
    t_step = now_ns();
    falls_before = lock_falls;
    step_watch = 1'b1;
    ref_shift = phase_deg / 360.0 * ref_period;
    ref_period = ref_period / (1.0 + step_pct / 100.0);
    #(RELOCK_NS);
    step_watch = 1'b0;

    $display("note %s %0d slips after the step, phase %.1f to %.1f deg while locked, left 0 to 180 deg %s",
             label, step_slips, phase_low, phase_high,
             phase_exit_time < 0.0 ? "never" : $sformatf("%.1f ns after the step", phase_exit_time - t_step));
    first_note = "";
    if (first_slip_locked)
      first_note = ", the first among them";
    if (reach_case)
      $display("figure %s slips_before_unlock %0d", label, slips_before_unlock);
    else
      check("no_slip_while_locked", locked_slips == 0,
            $sformatf("%0d of %0d slips with locked high at both ends of the period%s", locked_slips, step_slips,
                      first_note));

    if (step_slips > 0) begin
      latency = (step_fall_time - first_slip_time) / ref_period;
      check("unlock_after_slip", step_fall_time >= 0.0 && latency <= UNLOCK_CYCLES,
            step_fall_time < 0.0 ? "locked never fell" :
            $sformatf("locked fell %.2f reference cycles after the first slip, limit %.0f", latency, UNLOCK_CYCLES));
      if (step_fall_time >= 0.0)
        $display("figure %s slip_to_unlock_cycles %.2f", label, latency);
    end
    if (phase_exit_time >= 0.0 && step_fall_time >= 0.0)
      $display("figure %s exit_to_unlock_cycles %.2f", label, (step_fall_time - phase_exit_time) / ref_period);

    // a loop that rides the step inside 0 to 180 deg with quiet comparators keeps lock
    if (phase_exit_time < 0.0 && !window_flagged)
      check("no_false_drop", lock_falls == falls_before && locked,
            $sformatf("%0d lock drops with the phase inside 0 to 180 deg", lock_falls - falls_before));
    else if (phase_exit_time < 0.0)
      $display("note %s window comparator flag raised with the phase inside 0 to 180 deg", label);
    if (lock_falls > falls_before && lock_rise_time > t_step)
      $display("note %s relocked %.0f ns after locked fell", label, lock_rise_time - step_fall_time);

    if (outcome == "hold")
      check("held_through_step", phase_exit_time < 0.0 && step_slips == 0 && lock_falls == falls_before,
            $sformatf("%0d slips, %0d lock drops, phase %.1f to %.1f deg",
                      step_slips, lock_falls - falls_before, phase_low, phase_high));
    if (outcome == "auto")
      outcome = shifted_step_end(n);
    if (outcome == "either")
      outcome = out_of_range ? "out_of_range" : "lock";
    if (outcome == "out_of_range") begin
      read_reg(ADDR_STATUS, status);
      check("out_of_range", out_of_range && !locked && status[7:4] == STATE_FAIL,
            $sformatf("STATUS %02h", status));
    end else begin
      check("locked_at_new_frequency", locked && !out_of_range,
            $sformatf("locked %b, out_of_range %b, %0d lock drops", locked, out_of_range, lock_falls - falls_before));
      if (locked) begin
        check_frequency("frequency");
        check_locked_run("no_slip", 1000.0);
      end
    end
  endtask

  // en is pulsed at time zero so that the asynchronous resets see an edge,
  // which a two-state simulator gives no other way without a running clock
  initial begin
    #0.001;
    en = 1'b1;
    #0.001;
    en = 1'b0;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: +case= is required");
    label = string_arg("label", case_name);

    case (case_name)
      "coldstart":        coldstart();
      "ref_absent_start": ref_absent_start();
      "ref_lost":         ref_lost();
      "en_fall":          en_fall();
      "ref_settles_late": ref_settles_late();
      "half_ref":         half_ref();
      "check_disturbed":  check_disturbed();
      "override":         override();
      "restart":          restart();
      "nsel_change":      nsel_change();
      "ref_step":         ref_step();
      default:            $fatal(1, "logic_tb: unknown case %s", case_name);
    endcase
    finish_case();
  end

  initial begin
    #(WATCHDOG_NS);
    check("watchdog", 1'b0, $sformatf("case still running after %.0f ns", WATCHDOG_NS));
    finish_case();
  end

endmodule
