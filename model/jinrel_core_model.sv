`timescale 1ns / 1fs

module jinrel_core_model #(
  parameter string PARAM_FILE = ""
) (
  input  logic        en,
  input  logic        clk_ref,
  input  logic [15:1] therm,
  input  logic        s0,
  input  logic        s1,
  input  logic        hold,
  input  logic [3:0]  level,
  input  logic        dll_rst_n,
  input  logic        pair_en,
  output logic        clk_out,
  output logic        clk_div,
  output logic        vc_hi,
  output logic        vc_lo,
  output real         vc,
  output real         vcap,
  output real         f_osc
);
  localparam int MAX_POINTS = 64;
  localparam real EDGE_TOLERANCE = 1e-6;
  localparam int DLL_STAGES = 8;
  localparam int DLL_CHECK_PERIODS = 4;
  localparam int DLL_QUIET_PERIODS = 2;
  localparam int REF_LINE = 0;
  localparam int DIV_LINE = 1;

  typedef struct {
    real vc_final;
    real vcap_final;
    real vc_fast;
    real vc_slow;
    real vcap_fast;
    real vcap_slow;
    real rate_fast;
    real rate_slow;
  } modes_t;

  // parameters
  real vdd, r1, r2, c, c3, pd_high, pd_low, hold_r, win_hi, win_lo, div_delay, kvdd;
  real vc_point[MAX_POINTS];
  int  points;
  real f_table[16][MAX_POINTS];
  bit  band_present[16];
  real hold_level[16];
  bit  dll_enable;
  real dll_min_delay, dll_max_delay, dll_tau;
  real dll_ref_delay, dll_div_delay, dll_period;
  bit  retime_enable;
  real retime_delay;

  // state in force since t_now
  bit  ready;
  real t_now;
  real phase;
  real next_edge;
  real vc_area;
  real u;
  bit  held;
  real tap;
  int  band;
  int  ratio;
  bit  running;
  int  remaining;
  bit  div_level;
  int unsigned generation;
  int unsigned divider_generation;
  int  assert_failures;

  // supply in force, with the levels and the frequency shift that follow it
  real supply;
  real high_level, low_level;
  real window_high, window_low;
  real f_shift;

  // retimer: the divider's output sampled on q, and a copy a quarter of the divided period later
  bit  first_flop;
  bit  quarter_line[$];
  logic div_q;
  real div_i_rise;
  real pin_pending_time, quarter_pending_time;
  bit  pin_pending_level, quarter_pending_level;

  // delay-locked line on the reference and the line on the divided clock. Without the
  // retimer the reference line is locked to T/4 and a replica on its control delays clk_div.
  // With it the line on div_i is the ruler, locked to div_q, and the reference line copies it.
  typedef enum int {DLL_RESET, DLL_TRACK, DLL_DRIFT} dll_mode_t;
  dll_mode_t dll_mode;
  real dll_delay_start;
  real dll_time_start;
  real dll_target;
  real ref_last_edge;
  real ref_last_gap;
  bit  ref_present;
  int unsigned ref_generation;
  logic ref_late;
  logic div_late;
  int  line_edges[2];
  int  quiet_periods;
  int  line_id[2];
  real line_last[2];
  bit  line_cancelled[int];
  int  pair_periods;
  int  dead_line_periods;
  real ruler_gap;

  // parameter file

  function automatic bit known_name(string name);
    return name inside {"vdd", "r1", "r2", "c", "c3", "pd_high", "pd_low", "hold_r", "win_hi", "win_lo",
                        "div_delay", "kvdd", "vc_point", "f_osc", "hold_level", "dll_enable", "dll_min_delay",
                        "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay", "dll_period",
                        "retime_enable", "retime_delay"};
  endfunction

  task automatic load_params(string path);
    int  file, line_number, fields, index_a, index_b;
    string line, name, rest;
    real value;
    bit  seen_point[MAX_POINTS];
    bit  seen_f[16][MAX_POINTS];
    bit  seen_tap[16];
    real scalar[string];
    int  highest_point;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot open '%s'", path);
    highest_point = -1;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      fields = $sscanf(line, "%s", name);
      if (fields != 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %d %d %f", name, index_a, index_b, value);
      if (fields != 4 || $sscanf(line, "%s %d %d %f %s", name, index_a, index_b, value, rest) == 5)
        $fatal(1, "params: %s line %0d does not parse as NAME A B VALUE: %s", path, line_number, line);
      if (!known_name(name)) $fatal(1, "params: %s line %0d: unknown name '%s'", path, line_number, name);
      if (value != value) $fatal(1, "params: %s line %0d: value is not a number", path, line_number);

      if (name == "vc_point") begin
        if (index_a != 0 || index_b < 0 || index_b >= MAX_POINTS)
          $fatal(1, "params: %s line %0d: vc_point index %0d %0d out of range", path, line_number, index_a, index_b);
        if (seen_point[index_b]) $fatal(1, "params: %s line %0d: vc_point %0d given twice", path, line_number, index_b);
        seen_point[index_b] = 1;
        vc_point[index_b] = value;
        if (index_b > highest_point) highest_point = index_b;
      end else if (name == "f_osc") begin
        if (index_a < 0 || index_a > 15 || index_b < 0 || index_b >= MAX_POINTS)
          $fatal(1, "params: %s line %0d: f_osc index %0d %0d out of range", path, line_number, index_a, index_b);
        if (seen_f[index_a][index_b])
          $fatal(1, "params: %s line %0d: f_osc %0d %0d given twice", path, line_number, index_a, index_b);
        if (!(value > 0.0)) $fatal(1, "params: %s line %0d: f_osc must be positive", path, line_number);
        seen_f[index_a][index_b] = 1;
        f_table[index_a][index_b] = value;
      end else if (name == "hold_level") begin
        if (index_a != 0 || index_b < 0 || index_b > 15)
          $fatal(1, "params: %s line %0d: hold_level index %0d %0d out of range", path, line_number, index_a, index_b);
        if (seen_tap[index_b]) $fatal(1, "params: %s line %0d: hold_level %0d given twice", path, line_number, index_b);
        seen_tap[index_b] = 1;
        hold_level[index_b] = value;
      end else begin
        if (index_a != 0 || index_b != 0)
          $fatal(1, "params: %s line %0d: %s takes indices 0 0", path, line_number, name);
        if (scalar.exists(name)) $fatal(1, "params: %s line %0d: %s given twice", path, line_number, name);
        scalar[name] = value;
      end
    end
    $fclose(file);

    // scalars
    if (!scalar.exists("div_delay")) scalar["div_delay"] = 0.0;
    if (!scalar.exists("kvdd")) scalar["kvdd"] = 0.0;
    if (!scalar.exists("dll_enable")) scalar["dll_enable"] = 0.0;
    if (!scalar.exists("retime_enable")) scalar["retime_enable"] = 0.0;
    begin
      string required[10] = '{"vdd", "r1", "r2", "c", "c3", "pd_high", "pd_low", "hold_r", "win_hi", "win_lo"};
      foreach (required[i]) if (!scalar.exists(required[i])) $fatal(1, "params: %s: %s missing", path, required[i]);
    end
    vdd = scalar["vdd"];
    r1 = scalar["r1"];
    r2 = scalar["r2"];
    c = scalar["c"];
    c3 = scalar["c3"];
    pd_high = scalar["pd_high"];
    pd_low = scalar["pd_low"];
    hold_r = scalar["hold_r"];
    win_hi = scalar["win_hi"];
    win_lo = scalar["win_lo"];
    div_delay = scalar["div_delay"];
    kvdd = scalar["kvdd"];
    if (!(vdd > 0.0 && r1 > 0.0 && r2 > 0.0 && c > 0.0 && c3 > 0.0 && hold_r > 0.0))
      $fatal(1, "params: %s: vdd, r1, r2, c, c3 and hold_r must be positive", path);
    if (div_delay < 0.0) $fatal(1, "params: %s: div_delay must not be negative", path);
    if (!(win_lo < win_hi)) $fatal(1, "params: %s: win_lo must lie below win_hi", path);

    // delay line, needed only with the pair
    if (scalar["dll_enable"] != 0.0 && scalar["dll_enable"] != 1.0)
      $fatal(1, "params: %s: dll_enable must be 0 or 1", path);
    dll_enable = scalar["dll_enable"] == 1.0;
    dll_min_delay = 0.0;
    dll_max_delay = 0.0;
    dll_tau = 1.0;
    dll_period = 1.0;
    dll_ref_delay = 0.25;
    dll_div_delay = 0.25;
    if (dll_enable) begin
      string needed[6] = '{"dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay", "dll_period"};
      foreach (needed[i]) if (!scalar.exists(needed[i])) $fatal(1, "params: %s: %s missing with dll_enable 1", path, needed[i]);
      dll_min_delay = scalar["dll_min_delay"];
      dll_max_delay = scalar["dll_max_delay"];
      dll_tau = scalar["dll_tau"];
      if (!(dll_min_delay > 0.0 && dll_min_delay < dll_max_delay && dll_tau > 0.0))
        $fatal(1, "params: %s: dll_min_delay, dll_max_delay and dll_tau must be positive, the minimum below the maximum", path);
      dll_ref_delay = scalar["dll_ref_delay"];
      dll_div_delay = scalar["dll_div_delay"];
      dll_period = scalar["dll_period"];
      if (!(dll_period > 0.0 && dll_ref_delay > 0.0 && dll_ref_delay < 0.5 * dll_period
            && dll_div_delay > 0.0 && dll_div_delay < 0.5 * dll_period))
        $fatal(1, "params: %s: dll_ref_delay and dll_div_delay must lie between 0 and half of dll_period", path);
    end

    // retimer
    if (scalar["retime_enable"] != 0.0 && scalar["retime_enable"] != 1.0)
      $fatal(1, "params: %s: retime_enable must be 0 or 1", path);
    retime_enable = scalar["retime_enable"] == 1.0;
    retime_delay = 0.0;
    if (retime_enable) begin
      if (!scalar.exists("retime_delay")) $fatal(1, "params: %s: retime_delay missing with retime_enable 1", path);
      retime_delay = scalar["retime_delay"];
      if (!(retime_delay >= 0.0)) $fatal(1, "params: %s: retime_delay must not be negative", path);
      if (div_delay != 0.0) $fatal(1, "params: %s: div_delay and the retimer exclude each other", path);
    end else if (scalar.exists("retime_delay")) begin
      $fatal(1, "params: %s: retime_delay given with retime_enable 0", path);
    end

    // oscillator table
    points = highest_point + 1;
    if (points < 2) $fatal(1, "params: %s: at least two vc_point entries needed", path);
    for (int i = 0; i < points; i++) begin
      if (!seen_point[i]) $fatal(1, "params: %s: vc_point %0d missing", path, i);
      if (i > 0 && !(vc_point[i] > vc_point[i - 1]))
        $fatal(1, "params: %s: vc_point is not ascending at index %0d", path, i);
    end
    for (int b = 0; b < 16; b++) begin
      int given;
      given = 0;
      for (int i = 0; i < MAX_POINTS; i++) if (seen_f[b][i]) given++;
      band_present[b] = given > 0;
      if (!band_present[b]) continue;
      for (int i = 0; i < points; i++)
        if (!seen_f[b][i]) $fatal(1, "params: %s: f_osc of band %0d lacks vc_point %0d", path, b, i);
      if (given != points) $fatal(1, "params: %s: f_osc of band %0d has entries beyond the last vc_point", path, b);
      if (!(frequency(b, 0.0) > 0.0 && frequency(b, vdd) > 0.0))
        $fatal(1, "params: %s: f_osc of band %0d extrapolates to a non-positive frequency between 0 and vdd", path, b);
    end
    for (int k = 0; k < 16; k++)
      if (!seen_tap[k]) $fatal(1, "params: %s: hold_level %0d missing", path, k);
  endtask

  // oscillator table

  function automatic int segment(real v);
    int s;
    s = 0;
    while (s < points - 2 && v > vc_point[s + 1]) s++;
    return s;
  endfunction

  function automatic real frequency(int b, real v);
    int s;
    s = segment(v);
    return f_table[b][s] + (f_table[b][s + 1] - f_table[b][s]) * (v - vc_point[s]) / (vc_point[s + 1] - vc_point[s])
           + f_shift;
  endfunction

  // filter, solved exactly for a constant detector level

  function automatic modes_t modes(real vc0, real vcap0, real pd_level, bit on_hold, real hold_tap);
    modes_t m;
    real g_hold, a11, a12, a21, a22, b1, b2, det, half_trace, root, d1, d2, scale;
    g_hold = on_hold ? 1.0 / hold_r : 0.0;
    a11 = -(1.0 / r1 + 1.0 / r2 + g_hold) / c3;
    a12 = 1.0 / (r2 * c3);
    a21 = 1.0 / (r2 * c);
    a22 = -(1.0 / r2 + g_hold) / c;
    b1 = (pd_level / r1 + g_hold * hold_tap) / c3;
    b2 = g_hold * hold_tap / c;
    det = a11 * a22 - a12 * a21;
    m.vc_final = -(a22 * b1 - a12 * b2) / det;
    m.vcap_final = -(a11 * b2 - a21 * b1) / det;

    // a12 * a21 > 0, so the two rates are real and distinct
    half_trace = 0.5 * (a11 + a22);
    root = $sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
    m.rate_fast = half_trace - root;
    m.rate_slow = half_trace + root;

    d1 = vc0 - m.vc_final;
    d2 = vcap0 - m.vcap_final;
    scale = 1.0 / (m.rate_fast - m.rate_slow);
    m.vc_fast = ((a11 - m.rate_slow) * d1 + a12 * d2) * scale;
    m.vcap_fast = (a21 * d1 + (a22 - m.rate_slow) * d2) * scale;
    m.vc_slow = d1 - m.vc_fast;
    m.vcap_slow = d2 - m.vcap_fast;
    return m;
  endfunction

  function automatic real growth(real rate, real t);
    real x;
    x = rate * t;
    if (x > -1e-5 && x < 1e-5) return t * (1.0 + 0.5 * x + x * x / 6.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  function automatic real vc_at(modes_t m, real t);
    return m.vc_final + m.vc_fast * $exp(m.rate_fast * t) + m.vc_slow * $exp(m.rate_slow * t);
  endfunction

  function automatic real vcap_at(modes_t m, real t);
    return m.vcap_final + m.vcap_fast * $exp(m.rate_fast * t) + m.vcap_slow * $exp(m.rate_slow * t);
  endfunction

  function automatic real vc_integral(modes_t m, real t);
    return m.vc_final * t + m.vc_fast * growth(m.rate_fast, t) + m.vc_slow * growth(m.rate_slow, t);
  endfunction

  // oscillator phase over an interval: f is taken as linear in vc on the table segment
  // that holds vc at the middle of the interval, and that line is integrated exactly
  function automatic real phase_gain(modes_t m, int b, real t);
    int s;
    real slope, offset;
    s = segment(vc_at(m, 0.5 * t));
    slope = (f_table[b][s + 1] - f_table[b][s]) / (vc_point[s + 1] - vc_point[s]);
    offset = f_table[b][s] - slope * vc_point[s] + f_shift;
    return offset * t + slope * vc_integral(m, t);
  endfunction

  function automatic real edge_delay(modes_t m, int b, real cycles);
    real low, high, t, error, rate;
    if (cycles <= 0.0) return 0.0;
    low = 0.0;
    high = 2.0 * cycles / frequency(b, vc_at(m, 0.0));
    for (int i = 0; i < 60 && phase_gain(m, b, high) < cycles; i++) high = 2.0 * high;
    t = cycles / frequency(b, vc_at(m, 0.0));
    if (t >= high) t = 0.5 * high;

    // newton inside a bracket
    for (int i = 0; i < 100; i++) begin
      error = phase_gain(m, b, t) - cycles;
      if (error > -1e-12 && error < 1e-12) break;
      if (error < 0.0) low = t;
      else high = t;
      if (high - low < 1e-20) break;
      rate = frequency(b, vc_at(m, t));
      t = t - error / rate;
      if (!(t > low && t < high)) t = 0.5 * (low + high);
    end
    return t;
  endfunction

  // state updates

  function automatic real now_seconds();
    real nanoseconds;

    // multiplying $realtime inside the return expression truncates it to whole units in Verilator 5.046
    nanoseconds = $realtime;
    return nanoseconds * 1e-9;
  endfunction

  // XOR1 alone drives both resistors until the pair is engaged, then the two
  // detectors' mean, each through 2 R1
  function automatic real pair_level(logic first, logic second);
    if (!dll_enable || !pair_en) return first ? high_level : low_level;
    return low_level + (high_level - low_level) * 0.5 * (real'(first) + real'(second));
  endfunction

  function automatic real detector_level();
    return pair_level(clk_ref ^ clk_div, ref_late ^ (retime_enable ? div_q : div_late));
  endfunction

  function automatic modes_t present_modes();
    return modes(vc, vcap, u, held, tap);
  endfunction

  task automatic observe();
    f_osc = running ? frequency(band, vc) : 0.0;
    vc_hi = vc > window_high;
    vc_lo = vc < window_low;
  endtask

  task automatic advance();
    real t, dt;
    modes_t m;
    t = now_seconds();
    dt = t - t_now;
    if (dt <= 0.0) return;
    m = present_modes();
    if (running) phase += phase_gain(m, band, dt);
    vc_area += vc_integral(m, dt);
    vc = vc_at(m, dt);
    vcap = vcap_at(m, dt);
    t_now = t;
    observe();
  endtask

  task automatic reschedule();
    real delay;
    generation++;
    if (!running) return;
    delay = edge_delay(present_modes(), band, next_edge - phase) * 1e9;
    if (delay < 1e-6) delay = 1e-6;
    fork
      wait_for_edge(generation, delay);
    join_none
  endtask

  task automatic wait_for_edge(int unsigned id, real delay);
    #(delay);
    if (id == generation) oscillator_edge();
  endtask

  task automatic set_divided(bit value);
    if (div_delay > 0.0) begin
      fork
        delay_divided(value, divider_generation);
      join_none
    end else begin
      clk_div = value;
    end
  endtask

  task automatic delay_divided(bit value, int unsigned id);
    #(div_delay * 1e9);
    if (running && id == divider_generation) clk_div = value;
  endtask

  task automatic count_edge();
    remaining--;
    if (remaining <= 0) begin
      remaining = 2 * ratio;
      div_level = 1'b1;
      if (!retime_enable) set_divided(1'b1);
    end else if (remaining <= ratio && div_level) begin
      div_level = 1'b0;
      if (!retime_enable) set_divided(1'b0);
    end
  endtask

  // The first flop takes the divider's output one oscillator period after the divider
  // changed, and div_i, the core's clk_div, follows after the flop's delay. div_q is div_i
  // moved by N/4 oscillator periods, which is ratio half periods, the odd ones from the
  // flop on qb.
  task automatic retime_edge(bit rising);
    bit quarter;
    if (rising) first_flop = div_level;
    quarter_line.push_back(first_flop);

    // a new ratio lengthens the line by one edge at a time, or drops its oldest edges
    while (quarter_line.size() > ratio + 1) void'(quarter_line.pop_front());
    quarter = quarter_line.size() > ratio ? quarter_line.pop_front() : quarter_line[0];
    if (rising && first_flop != pin_pending_level) begin
      pin_pending_time = now_seconds() + retime_delay;
      pin_pending_level = first_flop;
      fork
        retimed_output(1'b0, first_flop, divider_generation);
      join_none
    end
    if (quarter != quarter_pending_level) begin
      quarter_pending_time = now_seconds() + retime_delay;
      quarter_pending_level = quarter;
      fork
        retimed_output(1'b1, quarter, divider_generation);
      join_none
    end
  endtask

  task automatic retimed_output(bit quarter, bit value, int unsigned id);
    if (retime_delay > 0.0) #(retime_delay * 1e9);
    if (!running || id != divider_generation) return;
    if (quarter) begin
      div_q = value;
    end else begin
      clk_div = value;
      if (value) div_i_rise = now_seconds();
    end
  endtask

  task automatic fill_quarter_line(bit value);
    quarter_line.delete();
    for (int i = 0; i < ratio; i++) quarter_line.push_back(value);
  endtask

  task automatic oscillator_edge();
    advance();
    if (phase < next_edge - EDGE_TOLERANCE) begin
      reschedule();
      return;
    end
    if (!clk_out) begin
      clk_out = 1'b1;
      if (retime_enable) retime_edge(1'b1);
      count_edge();
    end else begin
      clk_out = 1'b0;
      if (retime_enable) retime_edge(1'b0);
    end
    next_edge += 0.5;
    reschedule();
  endtask

  // delay line

  function automatic real line_delay();
    real t;
    if (dll_mode == DLL_RESET) return dll_min_delay;
    t = now_seconds() - dll_time_start;
    return dll_target + (dll_delay_start - dll_target) * $exp(-t / dll_tau);
  endfunction

  // The two lines share one control, so they keep the ratio of their delays measured at
  // lock, in reset and while they settle as well. line_delay() is the locked line's delay:
  // the reference line's without the retimer, the ruler's on div_i with it.
  function automatic real delay_of(int line);
    if (retime_enable) return line == REF_LINE ? line_delay() * dll_ref_delay / dll_div_delay : line_delay();
    return line == DIV_LINE ? line_delay() * dll_div_delay / dll_ref_delay : line_delay();
  endfunction

  // The ruler's detector compares the ruler's output with div_q, so the ruler settles to
  // the last gap from div_i to div_q, or rests at either end of its range.
  function automatic real ruler_target(real gap);
    if (gap < dll_min_delay) return dll_min_delay;
    if (gap > dll_max_delay) return dll_max_delay;
    return gap;
  endfunction

  task automatic quarter_rise();
    real gap;
    if (div_i_rise < 0.0) return;
    gap = now_seconds() - div_i_rise;
    ruler_gap = gap;
    if (dll_mode != DLL_RESET) set_line_mode(DLL_TRACK, ruler_target(gap));
  endtask

  // lock point for a reference gap, at the share of the period that the line took at lock
  function automatic real lock_target(real gap);
    return gap * dll_ref_delay / dll_period;
  endfunction

  task automatic set_line_mode(dll_mode_t mode, real target);
    dll_delay_start = mode == DLL_RESET ? dll_min_delay : line_delay();
    dll_time_start = now_seconds();
    dll_mode = mode;
    dll_target = target;
  endtask

  // The lock detector of a line without edges sits high, so the pump drives
  // the control toward the longest delay.
  task automatic watch_reference(int unsigned id, real gap_ns);
    #(1.5 * gap_ns);
    if (id != ref_generation) return;
    ref_present = 1'b0;
    if (dll_mode == DLL_TRACK) set_line_mode(DLL_DRIFT, dll_max_delay);
  endtask

  task automatic reference_rise();
    real t, gap;
    if (retime_enable) return;
    t = now_seconds();
    gap = t - ref_last_edge;
    if (ref_last_edge >= 0.0 && (ref_last_gap <= 0.0 || gap < 1.5 * ref_last_gap)) begin
      ref_present = 1'b1;

      // a line that passes no edges gives its lock detector half duty, the
      // balance point, so the control stays where it is
      if (dll_mode != DLL_RESET)
        set_line_mode(DLL_TRACK, quiet_periods >= DLL_QUIET_PERIODS ? line_delay() : lock_target(gap));
    end
    quiet_periods++;
    ref_last_gap = ref_last_edge >= 0.0 ? gap : -1.0;
    ref_last_edge = t;
    ref_generation++;
    if (ref_last_gap > 0.0)
      fork
        watch_reference(ref_generation, ref_last_gap * 1e9);
      join_none
  endtask

  // each line is inertial: a pulse shorter than one stage's delay is lost,
  // and every other edge comes out after the line's delay

  task automatic line_output(int line, int id, logic value, real delay_ns);
    int key;
    key = 2 * id + line;
    #(delay_ns);
    if (line_cancelled.exists(key)) begin
      line_cancelled.delete(key);
      return;
    end
    if (line == REF_LINE) begin
      ref_late = value;
      quiet_periods = 0;
    end else begin
      div_late = value;
    end
    line_edges[line]++;
  endtask

  task automatic line_input(int line, logic value);
    real t, delay;
    t = now_seconds();
    delay = delay_of(line);
    if (line_id[line] > 0 && t - line_last[line] < delay / DLL_STAGES) begin
      line_cancelled[2 * line_id[line] + line] = 1'b1;
      line_last[line] = -1.0;
      return;
    end
    line_id[line]++;
    line_last[line] = t;
    fork
      line_output(line, line_id[line], value, delay * 1e9);
    join_none
  endtask

  // inputs

  task automatic select_band();
    int ones;
    logic [15:1] expected;
    ones = $countones(therm);
    expected = 15'((1 << ones) - 1);
    assert (therm == expected) else begin
      assert_failures++;
      $display("assertion therm_not_thermometer failed at %0.3f ns: therm = %b", $realtime, therm);
    end
    band = ones;
    check_band();
  endtask

  // an absent band only matters once the oscillator runs in it
  task automatic check_band();
    if (running && !band_present[band])
      $fatal(1, "model: band %0d is selected but absent from the parameter file", band);
  endtask

  task automatic select_ratio();
    case ({s1, s0})
      2'b00: ratio = 3;
      2'b01: ratio = 4;
      2'b10: ratio = 5;
      default: begin
        assert_failures++;
        $display("assertion div_ratio_illegal failed at %0.3f ns: s0 and s1 both high", $realtime);
      end
    endcase
  endtask

  task automatic start_oscillator();
    select_ratio();
    select_band();
    phase = 0.5;
    next_edge = 1.0;
    clk_out = 1'b0;
    remaining = ratio;
    div_level = 1'b0;
    clk_div = 1'b0;
    clear_retimer();
    running = 1'b1;
    check_band();
  endtask

  task automatic clear_retimer();
    first_flop = 1'b0;
    div_q = 1'b0;
    div_i_rise = -1.0;
    pin_pending_level = 1'b0;
    quarter_pending_level = 1'b0;
    pin_pending_time = -1.0;
    quarter_pending_time = -1.0;
    fill_quarter_line(1'b0);
  endtask

  task automatic stop_oscillator();
    divider_generation++;
    running = 1'b0;
    clk_out = 1'b0;
    div_level = 1'b0;
    clk_div = 1'b0;
    clear_retimer();
  endtask

  initial begin
    string path;
    path = PARAM_FILE;
    if (path == "" && !$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file (+params=FILE)");
    load_params(path);
    supply = vdd;
    high_level = pd_high;
    low_level = pd_low;
    window_high = win_hi;
    window_low = win_lo;
    f_shift = 0.0;

    t_now = now_seconds();
    vc = 0.0;
    vcap = 0.0;
    vc_area = 0.0;
    clk_out = 1'b0;
    clk_div = 1'b0;
    ratio = 4;
    ruler_gap = -1.0;
    clear_retimer();
    held = hold;
    tap = hold_level[level];
    running = 1'b0;
    if (en) begin
      start_oscillator();
    end else begin
      select_ratio();
      select_band();
    end
    dll_mode = DLL_RESET;
    dll_delay_start = dll_min_delay;
    dll_time_start = t_now;
    dll_target = dll_min_delay;
    ref_last_edge = -1.0;
    ref_last_gap = -1.0;
    ref_late = clk_ref;
    div_late = clk_div;
    line_last = '{-1.0, -1.0};
    u = detector_level();
    observe();
    ready = 1'b1;
    reschedule();
  end

  always @(clk_ref or clk_div) if (ready) begin
    advance();
    u = detector_level();
    reschedule();
  end

  always @(ref_late or div_late or div_q) if (ready && dll_enable) begin
    advance();
    u = detector_level();
    reschedule();
  end

  always @(pair_en) if (ready && dll_enable) begin
    advance();
    u = detector_level();
    reschedule();
  end

  always @(clk_ref) if (ready && dll_enable) line_input(REF_LINE, clk_ref);

  always @(clk_div) if (ready && dll_enable) line_input(DIV_LINE, clk_div);

  always @(posedge clk_ref) if (ready && dll_enable) reference_rise();

  always @(posedge div_q) if (ready && dll_enable && retime_enable) quarter_rise();

  always @(dll_rst_n) if (ready && dll_enable) begin
    if (!dll_rst_n) set_line_mode(DLL_RESET, dll_min_delay);
    else if (retime_enable) set_line_mode(DLL_TRACK, ruler_gap > 0.0 ? ruler_target(ruler_gap) : dll_min_delay);
    else set_line_mode(ref_present ? DLL_TRACK : DLL_DRIFT, ref_present ? lock_target(ref_last_gap) : dll_max_delay);
  end

  // a line that passes no edges leaves XOR2 constant and halves Kd
  always @(posedge clk_ref) if (ready && dll_enable) begin
    if (!pair_en) begin
      pair_periods = 0;
      line_edges = '{0, 0};
    end else if (++pair_periods >= DLL_CHECK_PERIODS) begin
      assert (line_edges[REF_LINE] > 0 && line_edges[DIV_LINE] > 0) else begin
        assert_failures++;
        dead_line_periods++;
        $display("assertion pair_line_dead failed at %0.3f ns: %0d edges from the reference line, %0d from the replica in %0d periods",
                 $realtime, line_edges[REF_LINE], line_edges[DIV_LINE], DLL_CHECK_PERIODS);
      end
      pair_periods = 0;
      line_edges = '{0, 0};
    end
  end

  always @(hold or level) if (ready) begin
    advance();
    held = hold;
    tap = hold_level[level];
    reschedule();
  end

  always @(therm) if (ready) begin
    advance();
    select_band();
    observe();
    reschedule();
  end

  always @(s0 or s1) if (ready) select_ratio();

  always @(en) if (ready) begin
    advance();
    if (en && !running) start_oscillator();
    else if (!en && running) stop_oscillator();
    observe();
    reschedule();
  end

  // harness access

  // the reference line's delay, which sets XOR2's timing
  task automatic line_delay_now(output real delay);
    delay = dll_enable ? delay_of(REF_LINE) : 0.0;
  endtask

  task automatic ruler_delay_now(output real delay);
    delay = dll_enable && retime_enable ? delay_of(DIV_LINE) : 0.0;
  endtask

  // time from the divider's change to the core's clk_div edge, as the harness places it
  function automatic real divided_delay();
    return retime_enable ? retime_delay : div_delay;
  endfunction

  task automatic vc_area_now(output real area);
    advance();
    area = vc_area;
  endtask

  // The detector and the window comparator are ratioed to the rail, so their levels scale
  // with the supply. The oscillator moves by kvdd at a fixed vc in volts.
  task automatic set_supply(real v);
    if (!(v > 0.0)) $fatal(1, "model: supply %g V is not positive", v);
    advance();
    supply = v;
    high_level = pd_high * (v / vdd);
    low_level = pd_low * (v / vdd);
    window_high = win_hi * (v / vdd);
    window_low = win_lo * (v / vdd);
    f_shift = kvdd * (v - vdd);
    u = detector_level();
    observe();
    reschedule();
  endtask

  // the oscillator moves by hz at every vc, as a die that heats or cools after calibration
  task automatic shift_frequency(real hz);
    advance();
    f_shift = hz;
    observe();
    reschedule();
  endtask

  // both lines locked at their share of the nominal period, as a transistor deck presets the control
  task automatic preset_line();
    real locked;
    if (!dll_enable) $fatal(1, "model: the line is preset, but the parameter file has dll_enable 0");
    locked = retime_enable ? dll_div_delay : dll_ref_delay;
    dll_mode = DLL_TRACK;
    dll_delay_start = locked;
    dll_target = locked;
    dll_time_start = now_seconds();
  endtask

  task automatic preset_filter(real vc_start, real vcap_start);
    advance();
    vc = vc_start;
    vcap = vcap_start;
    observe();
    reschedule();
  endtask

  // time (s) of the k-th next clk_div rising edge if no input moves from now on
  // The divided side's inputs to the detectors change as events after their own delays:
  // clk_div, and XOR2's input, which is the replica's output or div_q. Edges already on
  // their way come out first.
  function automatic void add_event(ref real times[$], ref int kinds[$], ref bit levels[$], input real when,
                                    input int kind, input bit level);
    int at;
    at = times.size();
    while (at > 0 && times[at - 1] > when) at--;
    times.insert(at, when);
    kinds.insert(at, kind);
    levels.insert(at, level);
  endfunction

  function automatic real predict_divided_rise(int k);
    localparam int PIN = 0;
    localparam int SECOND = 1;
    real t, x_vc, x_vcap, x_phase, x_next, x_u, dt, replica;
    int  x_remaining, found, kind;
    bit  x_high, x_div, x_flop, x_clk_div, x_second, x_pin_sent, x_quarter_sent, pair_on, level, quarter;
    bit  x_line[$];
    real event_time[$];
    int  event_kind[$];
    bit  event_level[$];
    modes_t m;
    if (!running) return -1.0;
    pair_on = dll_enable && pair_en;
    t = t_now;
    x_vc = vc;
    x_vcap = vcap;
    x_phase = phase;
    x_next = next_edge;
    x_u = u;
    x_remaining = remaining;
    x_high = clk_out;
    x_div = div_level;
    x_flop = first_flop;
    x_line = quarter_line;
    x_clk_div = clk_div;
    x_second = retime_enable ? div_q : div_late;
    x_pin_sent = pin_pending_level;
    x_quarter_sent = quarter_pending_level;
    found = 0;
    replica = dll_enable && !retime_enable ? delay_of(DIV_LINE) : 0.0;
    if (retime_enable) begin
      if (pin_pending_time > t && pin_pending_level != clk_div)
        add_event(event_time, event_kind, event_level, pin_pending_time, PIN, pin_pending_level);
      if (quarter_pending_time > t && quarter_pending_level != div_q)
        add_event(event_time, event_kind, event_level, quarter_pending_time, SECOND, quarter_pending_level);
    end else if (pair_on && div_late != clk_div && line_last[DIV_LINE] >= 0.0 && line_last[DIV_LINE] + replica > t) begin
      add_event(event_time, event_kind, event_level, line_last[DIV_LINE] + replica, SECOND, clk_div);
    end

    for (int step = 0; step < 100000; step++) begin
      m = modes(x_vc, x_vcap, x_u, held, tap);
      dt = edge_delay(m, band, x_next - x_phase);

      // an event before the next oscillator edge
      if (event_time.size() > 0 && event_time[0] - t < dt) begin
        dt = event_time[0] > t ? event_time[0] - t : 0.0;
        x_phase += phase_gain(m, band, dt);
        x_vc = vc_at(m, dt);
        x_vcap = vcap_at(m, dt);
        t += dt;
        void'(event_time.pop_front());
        kind = event_kind.pop_front();
        level = event_level.pop_front();
        if (kind == PIN) begin
          x_clk_div = level;
          if (pair_on && !retime_enable) add_event(event_time, event_kind, event_level, t + replica, SECOND, level);
        end else begin
          x_second = level;
        end
        x_u = pair_level(clk_ref ^ x_clk_div, ref_late ^ x_second);
        if (kind == PIN && level) begin
          found++;
          if (found == k) return t;
        end
        continue;
      end

      x_phase = x_next;
      x_vc = vc_at(m, dt);
      x_vcap = vcap_at(m, dt);
      t += dt;
      x_next += 0.5;
      x_high = !x_high;

      if (retime_enable) begin
        if (x_high) x_flop = x_div;
        x_line.push_back(x_flop);
        while (x_line.size() > ratio + 1) void'(x_line.pop_front());
        quarter = x_line.size() > ratio ? x_line.pop_front() : x_line[0];
        if (x_high && x_flop != x_pin_sent) begin
          add_event(event_time, event_kind, event_level, t + retime_delay, PIN, x_flop);
          x_pin_sent = x_flop;
        end
        if (quarter != x_quarter_sent) begin
          add_event(event_time, event_kind, event_level, t + retime_delay, SECOND, quarter);
          x_quarter_sent = quarter;
        end
      end

      if (!x_high) continue;
      x_remaining--;
      if (x_remaining <= 0 || (x_remaining <= ratio && x_div)) begin
        x_div = x_remaining <= 0;
        if (x_remaining <= 0) x_remaining = 2 * ratio;
        if (!retime_enable) add_event(event_time, event_kind, event_level, t + div_delay, PIN, x_div);
      end
    end
    $fatal(1, "model: no clk_div edge found in the prediction");
    return -1.0;
  endfunction

  // set the divided clock so that its next rising edge comes at t_rise (s)
  task automatic place_divided_rise(real t_rise);
    real cycles, first;
    int  edges;
    advance();
    cycles = (t_rise - divided_delay() - t_now) * frequency(band, vc);
    if (cycles <= 0.0) $fatal(1, "model: divided edge placed in the past");
    edges = int'($ceil(cycles));
    first = cycles - (edges - 1);
    phase = $floor(phase) + 1.0 - first;
    if (phase - $floor(phase) < 0.5) begin
      clk_out = 1'b1;
      next_edge = $floor(phase) + 0.5;
    end else begin
      clk_out = 1'b0;
      next_edge = $floor(phase) + 1.0;
    end
    divider_generation++;
    if (!retime_enable) begin
      remaining = edges;
      div_level = remaining > ratio;
      clk_div = div_level;
    end else begin
      // the flop takes the divider's rise one edge later, so the divider rises one edge earlier
      remaining = edges > 1 ? edges - 1 : 2 * ratio;
      div_level = edges > 1 ? remaining > ratio : 1'b1;
      first_flop = edges > 1 ? div_level : 1'b0;
      clk_div = first_flop;
      div_q = first_flop;
      pin_pending_level = first_flop;
      quarter_pending_level = first_flop;
      fill_quarter_line(first_flop);
    end
    u = detector_level();
    reschedule();
  endtask

endmodule
