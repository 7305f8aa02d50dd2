`timescale 1ns / 1ps

module jinrel_ctrl (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        en,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [15:1] therm,
  output logic        s0,
  output logic        s1,
  output logic        hold,
  output logic [3:0]  level,
  output logic        locked,
  output logic        ref_absent,
  output logic        out_of_range,
  output logic        dll_rst_n,
  output logic        pair_en
);

  // resets
  logic rst_ref_n;
  logic rst_seq_n;
  logic rst_div_n;
  logic seq_arst_n;

  assign seq_arst_n = en && !ref_absent;

  jinrel_reset_sync ref_reset (.clk(clk_ref), .arst_n(en),         .rst_n(rst_ref_n));
  jinrel_reset_sync seq_reset (.clk(clk_ref), .arst_n(seq_arst_n), .rst_n(rst_seq_n));
  jinrel_reset_sync div_reset (.clk(clk_div), .arst_n(en),         .rst_n(rst_div_n));

  logic [1:0]  nsel;
  logic        band_override;
  logic [3:0]  band_manual;
  logic        level_override;
  logic        level_manual_hold;
  logic [3:0]  level_manual;
  logic        restart;

  logic        search_init;
  logic        apply_settings;
  logic        start_band;
  logic        start_level;
  logic        search_done;
  logic        end_low;
  logic        end_high;
  logic [3:0]  band_search;
  logic [3:0]  level_search;
  logic [7:0]  search_count;

  logic [11:0] div_count;
  logic        check_start;
  logic        check_done;
  logic        check_exact;
  logic        check_near;
  logic        lock_lost;
  logic [7:0]  check_count;
  logic        lock_state;
  logic        locked_status;
  logic        absent_status;

  logic        fail;
  logic [3:0]  state_code;
  logic [2:0]  attempts;

  logic [3:0]  band_selected;
  logic [3:0]  level_selected;
  logic        lock_window;

  localparam logic [3:0] STATE_CHECK  = 4'd4;
  localparam logic [3:0] STATE_LOCKED = 4'd5;

  assign lock_window = state_code == STATE_CHECK || state_code == STATE_LOCKED;

  jinrel_regs regs (
    .clk_ref           (clk_ref),
    .rst_n             (rst_ref_n),
    .reg_we            (reg_we),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .locked            (locked_status),
    .ref_absent        (absent_status),
    .out_of_range      (out_of_range),
    .fail              (fail),
    .state             (state_code),
    .band              (band_selected),
    .level             (level_selected),
    .last_count        (lock_window ? check_count : search_count),
    .attempts          (attempts),
    .dll_rst_n         (dll_rst_n),
    .pair_en           (pair_en),
    .apply             (apply_settings),
    .nsel              (nsel),
    .s0                (s0),
    .s1                (s1),
    .band_override     (band_override),
    .band_manual       (band_manual),
    .level_override    (level_override),
    .level_manual_hold (level_manual_hold),
    .level_manual      (level_manual),
    .restart           (restart)
  );

  jinrel_seq seq (
    .clk_ref           (clk_ref),
    .rst_n             (rst_seq_n),
    .restart           (restart),
    .band_override     (band_override),
    .level_override    (level_override),
    .level_manual_hold (level_manual_hold),
    .band              (band_search),
    .search_done       (search_done),
    .end_low           (end_low),
    .end_high          (end_high),
    .check_done        (check_done),
    .check_exact       (check_exact),
    .check_near        (check_near),
    .lock_lost         (lock_lost),
    .search_init       (search_init),
    .apply_settings    (apply_settings),
    .start_band        (start_band),
    .start_level       (start_level),
    .check_start       (check_start),
    .hold              (hold),
    .lock_state        (lock_state),
    .out_of_range      (out_of_range),
    .fail              (fail),
    .state_code        (state_code),
    .attempts          (attempts),
    .dll_rst_n         (dll_rst_n),
    .pair_en           (pair_en)
  );

  jinrel_search search (
    .clk_ref     (clk_ref),
    .rst_n       (rst_seq_n),
    .init        (search_init),
    .start_band  (start_band),
    .start_level (start_level),
    .div_count   (div_count),
    .band        (band_search),
    .level       (level_search),
    .done        (search_done),
    .end_low     (end_low),
    .end_high    (end_high),
    .last_count  (search_count)
  );

  jinrel_lockdet lockdet (
    .clk_ref       (clk_ref),
    .clk_div       (clk_div),
    .rst_ref_n     (rst_ref_n),
    .rst_seq_n     (rst_seq_n),
    .rst_div_n     (rst_div_n),
    .vc_hi         (vc_hi),
    .vc_lo         (vc_lo),
    .check_start   (check_start),
    .lock_state    (lock_state),
    .loop_closed   (!hold),
    .div_count     (div_count),
    .check_done    (check_done),
    .check_exact   (check_exact),
    .check_near    (check_near),
    .lock_lost     (lock_lost),
    .check_count   (check_count),
    .locked        (locked),
    .ref_absent    (ref_absent),
    .locked_status (locked_status),
    .absent_status (absent_status)
  );

  // code outputs
  assign band_selected  = band_override ? band_manual : band_search;
  assign level_selected = level_override ? level_manual : level_search;

  always_ff @(posedge clk_ref or negedge rst_seq_n) begin
    if (!rst_seq_n) begin
      therm <= 15'h00ff;
      level <= 4'd8;
    end else begin
      for (int k = 1; k <= 15; k++)
        therm[k] <= band_selected >= 4'(k);
      level <= level_selected;
    end
  end

  logic unused_nsel;
  assign unused_nsel = &{1'b0, nsel};

endmodule
