`timescale 1ns / 1fs

module model_tb;
  string case_name;
  real   ref_period;
  real   step_time = 1.0;
  real   step_period;

  // standalone core for the open-loop cases
  logic        step_en = 1'b0;
  logic        step_ref = 1'b0;
  logic [15:1] step_therm = '0;
  logic        step_s0 = 1'b1;
  logic        step_s1 = 1'b0;
  logic        step_hold = 1'b0;
  logic [3:0]  step_level = '0;
  logic        step_dll_rst_n = 1'b0;
  logic        step_pair_en = 1'b0;
  logic        step_clk_out, step_clk_div, step_vc_hi, step_vc_lo;
  real         step_vc, step_vcap, step_f_osc;

  jinrel_core_model core (
    .en(step_en), .clk_ref(step_ref), .therm(step_therm), .s0(step_s0), .s1(step_s1),
    .hold(step_hold), .level(step_level), .dll_rst_n(step_dll_rst_n), .pair_en(step_pair_en), .clk_out(step_clk_out), .clk_div(step_clk_div),
    .vc_hi(step_vc_hi), .vc_lo(step_vc_lo), .vc(step_vc), .vcap(step_vcap), .f_osc(step_f_osc)
  );

  // whole model for coldstart
  logic       cold_ref = 1'b0;
  logic       cold_en = 1'b0;
  logic       cold_we = 1'b0;
  logic [3:0] cold_addr = 4'd3;
  logic [7:0] cold_wdata = '0;
  logic       cold_clk_out, cold_clk_div, cold_locked, cold_ref_absent, cold_out_of_range;
  logic [7:0] cold_rdata;
  real        cold_vc, cold_vcap, cold_f_osc;

  jinrel_model dut (
    .clk_ref(cold_ref), .en(cold_en), .reg_we(cold_we), .reg_addr(cold_addr), .reg_wdata(cold_wdata),
    .clk_out(cold_clk_out), .clk_div(cold_clk_div), .reg_rdata(cold_rdata), .locked(cold_locked),
    .ref_absent(cold_ref_absent), .out_of_range(cold_out_of_range),
    .vc(cold_vc), .vcap(cold_vcap), .f_osc(cold_f_osc)
  );

  // plusargs

  function automatic real real_arg(string name, bit required, real default_value);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "model_tb: +%s= is required for case %s", name, case_name);
      return default_value;
    end
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2 || value != value)
      $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_arg(string name, bit required, int default_value);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "model_tb: +%s= is required for case %s", name, case_name);
      return default_value;
    end
    if ($sscanf(text, "%d", value) != 1 || $sscanf(text, "%d%s", value, rest) == 2)
      $fatal(1, "model_tb: +%s=%s is not an integer", name, text);
    return value;
  endfunction

  function automatic string string_arg(string name);
    string value;
    if ($value$plusargs({name, "=%s"}, value) && value != "") return value;
    $fatal(1, "model_tb: +%s= is required for case %s", name, case_name);
    return "";
  endfunction

  function automatic real seconds();
    real nanoseconds;

    // multiplying $realtime inside the return expression truncates it to whole units in Verilator 5.046
    nanoseconds = $realtime;
    return nanoseconds * 1e-9;
  endfunction

  task automatic wait_until(real t);
    if (t > seconds()) #((t - seconds()) * 1e9);
  endtask

  // reference from t_first on, each edge placed on its own absolute time; cycles that
  // start at or after step_time take step_period
  task automatic drive_reference(ref logic clock, input real t_first);
    real t_edge, period;
    t_edge = t_first;
    forever begin
      period = t_edge >= step_time ? step_period : ref_period;
      wait_until(t_edge);
      clock = 1'b1;
      wait_until(t_edge + 0.5 * period);
      clock = 1'b0;
      t_edge += period;
    end
  endtask

  task automatic figure_real(string name, real value);
    $display("%s = %.9g", name, value);
  endtask

  task automatic figure_int(string name, int value);
    $display("%s = %0d", name, value);
  endtask

  // phase_step

  int  edge_file;
  int  ref_edges, div_edges;

  always @(posedge step_ref or posedge cold_ref) if (edge_file != 0) begin
    $fdisplay(edge_file, "r %.15e", seconds());
    ref_edges++;
  end

  always @(posedge step_clk_div or posedge cold_clk_div) if (edge_file != 0) begin
    $fdisplay(edge_file, "d %.15e", seconds());
    div_edges++;
  end

  // vc at each reference edge, for the loop bench's trace
  int vc_file;

  always @(posedge step_ref) if (vc_file != 0) $fdisplay(vc_file, "%.15e %.9g", seconds(), step_vc);

  task automatic open_edges(string path);
    edge_file = $fopen(path, "w");
    if (edge_file == 0) $fatal(1, "model_tb: cannot write %s", path);
  endtask

  task automatic close_edges();
    if (edge_file != 0) $fclose(edge_file);
    edge_file = 0;
  endtask

  task automatic open_loop_start(output real t_first, input real lag_deg, input real stop_ns);
    int  band;
    real vc_start, release_ns, t_release;
    string vc_path;

    band = int_arg("band", 1, 0);
    vc_start = real_arg("vc", 1, 0.0);
    release_ns = real_arg("release_ns", 0, 10.0);
    if (band < 0 || band > 15) $fatal(1, "model_tb: +band=%0d is not a band", band);
    if (lag_deg < 0.0 || lag_deg > 360.0) $fatal(1, "model_tb: reference phase %g deg lies outside 0 to 360", lag_deg);
    if (!(release_ns >= 0.0 && stop_ns > release_ns))
      $fatal(1, "model_tb: +stop_ns=%g must come after +release_ns=%g", stop_ns, release_ns);

    open_edges(string_arg("edges_out"));
    if ($value$plusargs("vc_out=%s", vc_path)) begin
      vc_file = $fopen(vc_path, "w");
      if (vc_file == 0) $fatal(1, "model_tb: cannot write %s", vc_path);
    end

    // The pair is engaged and its line preset at lock, as in the transistor decks, unless
    // +pair=0 asks for XOR1 alone on both resistors. The line is preset a femtosecond after
    // the release of its reset, which would otherwise send it toward its longest delay.
    wait (core.ready);
    if (int_arg("pair", 0, 1) != 0) begin
      if (!core.dll_enable) $fatal(1, "model_tb: the steps run with the pair, but the parameter file has dll_enable 0");
      step_dll_rst_n = 1'b1;
      step_pair_en = 1'b1;
      #(1e-6);
      core.preset_line();
    end

    // start: n = 8, band fixed, hold low, filter preset
    step_therm = 15'((1 << band) - 1);
    step_s0 = 1'b1;
    step_s1 = 1'b0;
    step_hold = 1'b0;
    core.preset_filter(vc_start, vc_start);
    step_en = 1'b1;

    // reference placed ahead of a clk_div edge predicted with the reference low
    t_release = release_ns * 1e-9;
    wait_until(t_release);
    t_first = -1.0;
    for (int k = 1; k <= 4 && t_first < t_release; k++)
      t_first = core.predict_divided_rise(k) - lag_deg / 360.0 * ref_period;
    if (t_first < t_release) $fatal(1, "model_tb: no clk_div edge to place the reference against");
    fork
      drive_reference(step_ref, t_first);
    join_none
  endtask

  task automatic phase_step();
    real stop_ns, t_first;
    stop_ns = real_arg("stop_ns", 1, 0.0);
    open_loop_start(t_first, real_arg("phase_deg", 1, 0.0), stop_ns);
    wait_until(stop_ns * 1e-9);
    close_edges();
    if (vc_file != 0) $fclose(vc_file);
    vc_file = 0;
    figure_real("first_ref_ns", t_first * 1e9);
    figure_int("ref_edges", ref_edges);
    figure_int("div_edges", div_edges);
    figure_real("sim_seconds", seconds());
    figure_int("assert_failures", core.assert_failures);
  endtask

  // frequency step from a start at the lock phase of vc

  task automatic freq_step();
    real stop_ns, step_pct, lock_deg, t_first, t_step;
    stop_ns = real_arg("stop_ns", 1, 0.0);
    step_pct = real_arg("step_pct", 1, 0.0);
    t_step = real_arg("step_ns", 1, 0.0) * 1e-9;
    if (!(step_pct > -50.0 && step_pct < 50.0)) $fatal(1, "model_tb: +step_pct=%g is out of reach", step_pct);
    wait (core.ready);
    lock_deg = 180.0 * (real_arg("vc", 1, 0.0) - core.pd_low) / (core.pd_high - core.pd_low);
    open_loop_start(t_first, lock_deg, stop_ns);
    if (!(t_step > t_first && t_step < stop_ns * 1e-9))
      $fatal(1, "model_tb: +step_ns must lie between the first reference edge and +stop_ns");

    // the step takes effect at the first reference rising edge at or after step_ns
    step_time = t_first + $ceil((t_step - t_first) / ref_period - 1e-9) * ref_period;
    step_period = ref_period / (1.0 + 0.01 * step_pct);
    wait_until(stop_ns * 1e-9);
    close_edges();
    figure_real("first_ref_ns", t_first * 1e9);
    figure_real("step_edge_ns", step_time * 1e9);
    figure_int("ref_edges", ref_edges);
    figure_int("div_edges", div_edges);
    figure_real("sim_seconds", seconds());
    figure_int("assert_failures", core.assert_failures);
  endtask

  // filter step with the oscillator stopped and the reference high, so the detector sits at pd_high

  task automatic filter_step();
    real vc_start, stop_ns, area;
    vc_start = real_arg("vc", 1, 0.0);
    stop_ns = real_arg("stop_ns", 1, 0.0);
    if (!(stop_ns > 0.0)) $fatal(1, "model_tb: +stop_ns must be positive");
    wait (core.ready);
    step_hold = 1'b0;
    step_en = 1'b0;
    step_ref = 1'b1;
    core.preset_filter(vc_start, vc_start);
    wait_until(stop_ns * 1e-9);
    core.vc_area_now(area);
    figure_real("vc_end", core.vc);
    figure_real("vcap_end", core.vcap);
    figure_real("sim_seconds", seconds());
    figure_int("assert_failures", core.assert_failures);
  endtask

  // coldstart

  real cold_last_rise;
  int  cold_rises_in_period;
  bit  cold_armed;
  bit  cold_watch;
  int  cold_slips;
  real cold_pending[$];
  real cold_phases[$];
  real cold_edge_times[$];
  real cold_edge_areas[$];
  real close_time;

  always @(posedge cold_ref) begin
    real area;
    cold_last_rise = seconds();
    if (cold_watch && cold_rises_in_period != 1) cold_slips++;
    if (cold_armed) begin
      cold_watch = 1'b1;
      cold_armed = 1'b0;
    end
    if (cold_watch) begin
      cold_pending.push_back(cold_last_rise);
      dut.core.vc_area_now(area);
      cold_edge_times.push_back(cold_last_rise);
      cold_edge_areas.push_back(area);
      if (cold_edge_times.size() > 17) begin
        void'(cold_edge_times.pop_front());
        void'(cold_edge_areas.pop_front());
      end
    end
    cold_rises_in_period = 0;
  end

  always @(posedge cold_clk_div) begin
    real t;
    t = seconds();
    cold_rises_in_period++;
    while (cold_pending.size() > 0 && cold_pending[0] <= t)
      cold_phases.push_back((t - cold_pending.pop_front()) / ref_period * 360.0);
  end

  // circular mean of 16 phases from first on, in 0 to 360 deg
  function automatic real mean_phase(int first);
    real sum, sample;
    sum = 0.0;
    for (int i = first; i < first + 16; i++) begin
      sample = cold_phases[i];
      while (sample - cold_phases[first] > 180.0) sample -= 360.0;
      while (sample - cold_phases[first] < -180.0) sample += 360.0;
      sum += sample;
    end
    sum = sum / 16.0;
    while (sum >= 360.0) sum -= 360.0;
    while (sum < 0.0) sum += 360.0;
    return sum;
  endfunction

  // every flop starts at 0 in Verilator, so therm reads band 0 until the first reference edge
  always @(dut.therm or cold_en) if (case_name == "coldstart" && cold_en) $display("trial band %0d", $countones(dut.therm));

  task automatic place_closing_phase(real lag_deg);
    real t_rise;
    @(posedge dut.hold);
    @(negedge dut.hold);
    t_rise = cold_last_rise + lag_deg / 360.0 * ref_period;
    while (t_rise <= seconds() + dut.core.divided_delay()) t_rise += ref_period;
    dut.core.place_divided_rise(t_rise);
    close_time = seconds();
  endtask

  function automatic int ratio_select(int n);
    case (n)
      6: return 0;
      8: return 1;
      10: return 2;
      default: $fatal(1, "model_tb: +n=%0d is not 6, 8 or 10", n);
    endcase
    return 0;
  endfunction

  // every flop starts at 0 in Verilator, where the asynchronous reset finds no edge, so the
  // enable rises a quarter period after the first reference edge has reset the clk_ref domain
  task automatic enable_at_ratio(int nsel, output real t_enable);
    fork
      drive_reference(cold_ref, 0.0);
    join_none
    wait_until(0.25 * ref_period);
    cold_en = 1'b1;
    t_enable = seconds();
    repeat (3) @(posedge cold_ref);
    @(negedge cold_ref);
    cold_addr = 4'd0;
    cold_wdata = 8'(nsel << 1);
    cold_we = 1'b1;
    @(negedge cold_ref);
    cold_we = 1'b0;
    if (cold_rdata[2:1] != 2'(nsel)) $fatal(1, "model_tb: CTRL reads nsel %0d after writing %0d", cold_rdata[2:1], nsel);
    cold_addr = 4'd3;
  endtask

  task automatic coldstart();
    int  n, nsel, band;
    string edges_path;
    bit  expect_nolock, got_lock;
    real lag_deg, stop_us, t_enable, t_lock, area_start, area_end, t_start, t_end;

    n = int_arg("n", 1, 0);
    nsel = ratio_select(n);
    stop_us = real_arg("stop_us", 0, 6.0);
    expect_nolock = int_arg("expect_nolock", 0, 0) != 0;
    if (!(stop_us > 0.0)) $fatal(1, "model_tb: +stop_us must be positive");

    if ($value$plusargs("edges_out=%s", edges_path)) open_edges(edges_path);

    wait (dut.core.ready);
    if ($test$plusargs("close_phase_deg=")) begin
      lag_deg = real_arg("close_phase_deg", 1, 0.0);
      if (lag_deg < 0.0 || lag_deg > 360.0) $fatal(1, "model_tb: +close_phase_deg=%g lies outside 0 to 360", lag_deg);
      fork
        place_closing_phase(lag_deg);
      join_none
    end

    enable_at_ratio(nsel, t_enable);

    // lock flag
    while (!cold_locked && seconds() < stop_us * 1e-6) @(posedge cold_ref or posedge cold_locked);
    got_lock = cold_locked;
    t_lock = seconds();

    if (got_lock) begin
      band = $countones(dut.therm);
      figure_int("locked", 1);
      figure_real("lock_time_us", (t_lock - t_enable) * 1e6);
      figure_int("band", band);
      figure_int("level", int'(dut.level));

      // 16 reference cycles after the flag
      cold_armed = 1'b1;
      @(posedge cold_ref);
      t_start = seconds();
      dut.core.vc_area_now(area_start);
      repeat (16) @(posedge cold_ref);
      t_end = seconds();
      dut.core.vc_area_now(area_end);
      while (cold_phases.size() < 16 && seconds() < stop_us * 1e-6) @(posedge cold_clk_div or posedge cold_ref);
      if (cold_phases.size() < 16) $fatal(1, "model_tb: the run stopped before 16 reference cycles after lock");
      figure_real("lock_phase_deg", mean_phase(0));
      figure_real("vc_lock", (area_end - area_start) / (t_end - t_start));

      // the same two figures over the last 16 whole reference cycles of the run
      wait_until(stop_us * 1e-6);
      if (cold_edge_times.size() == 17 && cold_phases.size() >= 32) begin
        figure_real("end_phase_deg", mean_phase(cold_phases.size() - 16));
        figure_real("vc_end", (cold_edge_areas[16] - cold_edge_areas[0]) / (cold_edge_times[16] - cold_edge_times[0]));
      end
      figure_int("slips", cold_slips);
      if (dut.core.dll_enable) begin
        real delay;
        dut.core.line_delay_now(delay);
        figure_real("line_delay_ps", delay * 1e12);
        dut.core.ruler_delay_now(delay);
        if (dut.core.retime_enable) figure_real("ruler_delay_ps", delay * 1e12);
      end
    end else if (expect_nolock) begin
      figure_int("locked", 0);
    end else begin
      $fatal(1, "model_tb: no lock by %g us", stop_us);
    end
    close_edges();
    if (close_time > 0.0) figure_real("close_ns", close_time * 1e9);
    figure_int("out_of_range", int'(cold_out_of_range));
    figure_real("sim_seconds", seconds());
    figure_int("lock_point_outside_middle", dut.outside_middle);
    figure_int("assert_failures", dut.assert_failures + dut.core.assert_failures + core.assert_failures);
  endtask

  // supply step while locked

  int lock_losses;

  always @(negedge cold_locked) if (cold_watch) lock_losses++;

  function automatic real phase_offset(real phase, real centre);
    real offset;
    offset = phase - centre;
    while (offset > 180.0) offset -= 360.0;
    while (offset < -180.0) offset += 360.0;
    return offset;
  endfunction

  task automatic supplystep();
    int  n, settle_cycles, hold_cycles, first, slips;
    real stop_us, step_v, t_enable, lock_deg, worst, offset;

    n = int_arg("n", 1, 0);
    stop_us = real_arg("stop_us", 0, 6.0);
    step_v = real_arg("vdd_step_v", 1, 0.0);
    settle_cycles = int_arg("settle_cycles", 1, 0);
    hold_cycles = int_arg("hold_cycles", 1, 0);
    if (!(stop_us > 0.0)) $fatal(1, "model_tb: +stop_us must be positive");
    if (settle_cycles < 16) $fatal(1, "model_tb: +settle_cycles=%0d leaves no 16 cycles for the lock phase", settle_cycles);
    if (hold_cycles * ref_period < 300e-9)
      $fatal(1, "model_tb: +hold_cycles=%0d holds each step for less than 300 ns", hold_cycles);

    wait (dut.core.ready);
    if (!(dut.core.vdd + step_v > 0.0)) $fatal(1, "model_tb: +vdd_step_v=%g leaves no supply", step_v);
    enable_at_ratio(ratio_select(n), t_enable);
    while (!cold_locked && seconds() < stop_us * 1e-6) @(posedge cold_ref or posedge cold_locked);
    if (!cold_locked) $fatal(1, "model_tb: no lock by %g us", stop_us);
    figure_int("locked", 1);
    figure_real("lock_time_us", (seconds() - t_enable) * 1e6);
    figure_int("band", $countones(dut.therm));

    // settle, then step the supply and return it, each on a reference rising edge
    cold_armed = 1'b1;
    repeat (settle_cycles) @(posedge cold_ref);
    first = cold_phases.size();
    if (first < 16) $fatal(1, "model_tb: fewer than 16 phases before the supply step");
    lock_deg = mean_phase(first - 16);
    dut.core.set_supply(dut.core.vdd + step_v);
    repeat (hold_cycles) @(posedge cold_ref);
    dut.core.set_supply(dut.core.vdd);
    repeat (hold_cycles) @(posedge cold_ref);
    @(posedge cold_clk_div);

    worst = 0.0;
    for (int i = first; i < cold_phases.size(); i++) begin
      offset = phase_offset(cold_phases[i], lock_deg);
      if (offset < 0.0) offset = -offset;
      if (offset > worst) worst = offset;
    end
    figure_real("lock_phase_deg", lock_deg);
    figure_real("step_phase_deg", phase_offset(mean_phase(first + hold_cycles - 16), lock_deg));

    // The harness counts periods from the reference rise and the model's assertion from 270 deg
    // after it, and only while the flag is up, so a slip is the larger of the two counts.
    slips = cold_slips > dut.cycle_slips ? cold_slips : dut.cycle_slips;
    figure_int("slips", slips);
    figure_int("lock_losses", lock_losses);
    if (slips == 0 && lock_losses == 0) figure_real("supply_step_deg", worst);
    figure_real("sim_seconds", seconds());
    figure_int("assert_failures", dut.assert_failures - dut.cycle_slips + dut.core.assert_failures + core.assert_failures);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "model_tb: +case= is required");
    ref_period = 1e-6 / real_arg("ref_mhz", 0, 250.0);
    if (!(ref_period > 0.0)) $fatal(1, "model_tb: +ref_mhz must be positive");
    case (case_name)
      "phase_step": phase_step();
      "coldstart": coldstart();
      "filter_step": filter_step();
      "freq_step": freq_step();
      "supplystep": supplystep();
      default: $fatal(1, "model_tb: unknown case '%s'", case_name);
    endcase
    $display("model_run_complete");
    $finish(0);
  end

endmodule
