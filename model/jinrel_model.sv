`timescale 1ns / 1fs

module jinrel_model #(
  parameter string PARAM_FILE = ""
) (
  input  logic       clk_ref,
  input  logic       en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       clk_out,
  output logic       clk_div,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       ref_absent,
  output logic       out_of_range,
  output real        vc,
  output real        vcap,
  output real        f_osc
);

  localparam real DIVIDER_LOW = 0.45e9;
  localparam real DIVIDER_HIGH = 8.0e9;
  localparam int  DLL_WAIT = 192;
  localparam logic [3:0] STATE_START = 4'd0;
  localparam logic [3:0] STATE_LOCKED = 4'd5;

  logic [15:1] therm;
  logic        s0, s1, hold;
  logic [3:0]  level;
  logic        vc_hi, vc_lo;
  logic        dll_rst_n, pair_en;

  jinrel_ctrl ctrl (
    .clk_ref(clk_ref), .clk_div(clk_div), .en(en), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .therm(therm), .s0(s0), .s1(s1), .hold(hold), .level(level),
    .locked(locked), .ref_absent(ref_absent), .out_of_range(out_of_range),
    .dll_rst_n(dll_rst_n), .pair_en(pair_en)
  );

  jinrel_core_model #(.PARAM_FILE(PARAM_FILE)) core (
    .en(en), .clk_ref(clk_ref), .therm(therm), .s0(s0), .s1(s1), .hold(hold), .level(level),
    .dll_rst_n(dll_rst_n), .pair_en(pair_en), .clk_out(clk_out), .clk_div(clk_div), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .vc(vc), .vcap(vcap), .f_osc(f_osc)
  );

  int assert_failures;
  int cycle_slips;
  int outside_window;
  int outside_middle;

  function automatic real seconds();
    real nanoseconds;
    nanoseconds = $realtime;
    return nanoseconds * 1e-9;
  endfunction

  // one clk_div rising edge per reference period while locked
  // The periods are counted from 270 deg after each reference rise, opposite the middle of
  // the detector's range, so that a slip of either sign counts 90 deg past its fold. From
  // the rising edge itself a downward slip would count at the fold at 0 deg and an upward
  // one only 180 deg past its fold.

  int  divided_rises;
  bit  locked_at_mark;
  real last_rise_ns = -1.0;
  real period_start, area_start;
  bit  locked_before;
  bit  window_flagged, middle_flagged;

  always @(posedge clk_div) divided_rises++;

  task automatic slip_mark(input real delay_ns);
    #(delay_ns);
    if (locked_at_mark && locked && core.ready) begin
      assert (divided_rises == 1) else begin
        assert_failures++;
        cycle_slips++;
        $display("assertion cycle_slip failed at %0.3f ns: %0d clk_div rising edges in one reference period while locked",
                 $realtime, divided_rises);
      end
    end
    locked_at_mark = locked;
    divided_rises = 0;
  endtask

  // a reference edge left out or a stopped reference marks no period
  real last_gap_ns = -1.0;

  always @(posedge clk_ref) begin
    real gap;
    gap = $realtime - last_rise_ns;
    if (last_rise_ns >= 0.0 && last_gap_ns > 0.0 && gap < 1.5 * last_gap_ns)
      fork
        slip_mark(0.75 * gap);
      join_none
    else
      locked_at_mark = 1'b0;
    last_gap_ns = last_rise_ns >= 0.0 ? gap : -1.0;
    last_rise_ns = $realtime;
  end

  always @(posedge clk_ref) begin
    real now, area, mean_vc;
    now = seconds();
    core.vc_area_now(area);
    if (locked_before && locked && core.ready) begin
      // lock point from the mean of vc over the period
      mean_vc = (area - area_start) / (now - period_start);
      assert (window_flagged || (mean_vc > core.window_low && mean_vc < core.window_high)) else begin
        assert_failures++;
        outside_window++;
        window_flagged = 1'b1;
        $display("assertion lock_point_outside_window failed at %0.3f ns: vc %.4f V outside %.4f to %.4f V",
                 $realtime, mean_vc, core.window_low, core.window_high);
      end
      assert (middle_flagged || (mean_vc >= 0.4 * core.vdd && mean_vc <= 0.6 * core.vdd)) else begin
        outside_middle++;
        middle_flagged = 1'b1;
        $display("assertion lock_point_outside_middle failed at %0.3f ns: vc %.4f V outside %.4f to %.4f V",
                 $realtime, mean_vc, 0.4 * core.vdd, 0.6 * core.vdd);
      end
    end
    if (!locked) begin
      window_flagged = 1'b0;
      middle_flagged = 1'b0;
    end
    locked_before = locked;
    period_start = now;
    area_start = area;
  end

  always @(locked or ref_absent) begin
    assert (!(locked && ref_absent)) else begin
      assert_failures++;
      $display("assertion locked_with_ref_absent failed at %0.3f ns", $realtime);
    end
  end

  // delay line reset and the pair
  // Sampled at the falling reference edge, half a cycle from every flop update.
  // The wait counts from the fall of hold, the start of CLOSE.

  int pair_wait;
  bit pair_seen;

  always @(negedge clk_ref) if (en) begin
    assert (!(pair_en && !dll_rst_n)) else begin
      assert_failures++;
      $display("assertion pair_without_dll failed at %0.3f ns: pair_en high with dll_rst_n low", $realtime);
    end
    assert (ctrl.state_code != STATE_START || !dll_rst_n) else begin
      assert_failures++;
      $display("assertion dll_free_in_start failed at %0.3f ns: dll_rst_n high in START", $realtime);
    end
    assert (!pair_en || ctrl.state_code == STATE_LOCKED) else begin
      assert_failures++;
      $display("assertion pair_unlocked failed at %0.3f ns: pair_en high in state %0d", $realtime, ctrl.state_code);
    end
    if (hold) begin
      pair_wait = 0;
      pair_seen = 1'b0;
    end else if (!pair_en) begin
      pair_wait++;
    end else if (!pair_seen) begin
      pair_seen = 1'b1;
      assert (pair_wait >= DLL_WAIT) else begin
        assert_failures++;
        $display("assertion pair_too_early failed at %0.3f ns: pair_en rose %0d reference cycles after hold fell, limit %0d",
                 $realtime, pair_wait, DLL_WAIT);
      end
    end
  end

  // band order: steps of 4, 2 and 1, then at most two steps of one for the nearest-of-two choice

  bit band_override;
  int search_step;
  int band_now;

  always @(posedge clk_ref or negedge en) begin
    if (!en) band_override = 1'b0;
    else if (reg_we && reg_addr == 4'd1) band_override = reg_wdata[4];
  end

  initial begin
    band_now = 8;
    search_step = 0;
  end

  always @(therm) begin
    int band_next, size;
    band_next = $countones(therm);
    size = band_next > band_now ? band_next - band_now : band_now - band_next;
    if (band_override || !en) begin
      search_step = -1;
    end else if (band_now == 8 && size == 4) begin
      search_step = 1;
    end else if (search_step >= 1 && search_step <= 2 && size == (4 >> search_step)) begin
      search_step++;
    end else if (search_step >= 3 && search_step <= 4 && size == 1) begin
      search_step++;
    end else if (band_next == 8) begin
      search_step = 0;
    end else if (search_step >= 0) begin
      assert_failures++;
      search_step = -1;
      $display("assertion band_order failed at %0.3f ns: band step %0d to %0d breaks the halving search",
               $realtime, band_now, band_next);
    end
    band_now = band_next;
  end

  // divider input range at every band and level held by the search

  int checked_band = -1;
  int checked_level = -1;

  always @(posedge clk_ref) if (hold && en && core.ready) begin
    int band_held;
    real frequency;
    band_held = $countones(therm);
    if (band_held != checked_band || int'(level) != checked_level) begin
      checked_band = band_held;
      checked_level = int'(level);
      frequency = core.band_present[band_held] ? core.frequency(band_held, core.hold_level[level]) : 0.0;
      assert (frequency >= DIVIDER_LOW && frequency <= DIVIDER_HIGH) else begin
        assert_failures++;
        $display("assertion divider_input_range failed at %0.3f ns: band %0d level %0d gives %.3f GHz, outside 0.45 to 8.0 GHz",
                 $realtime, band_held, level, frequency * 1e-9);
      end
    end
  end

endmodule
