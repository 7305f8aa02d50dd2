`timescale 1ns / 1ps

module jinrel_regs (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  input  logic       locked,
  input  logic       ref_absent,
  input  logic       out_of_range,
  input  logic       fail,
  input  logic [3:0] state,
  input  logic [3:0] band,
  input  logic [3:0] level,
  input  logic [7:0] last_count,
  input  logic [2:0] attempts,
  input  logic       dll_rst_n,
  input  logic       pair_en,
  input  logic       apply,

  output logic [1:0] nsel,
  output logic       s0,
  output logic       s1,
  output logic       band_override,
  output logic [3:0] band_manual,
  output logic       level_override,
  output logic       level_manual_hold,
  output logic [3:0] level_manual,
  output logic       restart
);

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_BAND_OVR  = 4'd1;
  localparam logic [3:0] ADDR_LEVEL_OVR = 4'd2;
  localparam logic [3:0] ADDR_STATUS    = 4'd3;
  localparam logic [3:0] ADDR_RESULT    = 4'd4;
  localparam logic [3:0] ADDR_COUNT     = 4'd5;
  localparam logic [3:0] ADDR_ATTEMPTS  = 4'd6;
  localparam logic [3:0] ADDR_PAIR      = 4'd7;

  logic       band_override_written;
  logic [3:0] band_manual_written;
  logic       level_override_written;
  logic       level_hold_written;
  logic [3:0] level_manual_written;
  logic [1:0] nsel_written;

  logic       write_ctrl;
  logic       write_band;
  logic       write_level;
  logic       nsel_valid;
  logic       nsel_change;
  logic       band_change;
  logic       level_change;

  assign write_ctrl  = reg_we && reg_addr == ADDR_CTRL;
  assign write_band  = reg_we && reg_addr == ADDR_BAND_OVR;
  assign write_level = reg_we && reg_addr == ADDR_LEVEL_OVR;

  // nsel = 3 is reserved, so such a write leaves N alone
  assign nsel_valid   = reg_wdata[2:1] != 2'd3;
  assign nsel_change  = write_ctrl && nsel_valid && reg_wdata[2:1] != nsel_written;
  assign band_change  = write_band && reg_wdata[4:0] != {band_override_written, band_manual_written};
  assign level_change = write_level
                        && reg_wdata[5:0] != {level_hold_written, level_override_written, level_manual_written};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      nsel_written           <= 2'd1;
      band_override_written  <= 1'b0;
      band_manual_written    <= 4'd8;
      level_override_written <= 1'b0;
      level_hold_written     <= 1'b0;
      level_manual_written   <= 4'd8;
      restart                <= 1'b0;
    end else begin
      restart <= (write_ctrl && reg_wdata[0]) || nsel_change || band_change || level_change;

      if (nsel_change)
        nsel_written <= reg_wdata[2:1];

      if (write_band) begin
        band_override_written <= reg_wdata[4];
        band_manual_written   <= reg_wdata[3:0];
      end

      if (write_level) begin
        level_hold_written     <= reg_wdata[5];
        level_override_written <= reg_wdata[4];
        level_manual_written   <= reg_wdata[3:0];
      end
    end
  end

  // settings reach the core only after the restart that they caused has
  // dropped locked, to keep the divided clock from moving under a raised flag
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      nsel              <= 2'd1;
      s0                <= 1'b1;
      s1                <= 1'b0;
      band_override     <= 1'b0;
      band_manual       <= 4'd8;
      level_override    <= 1'b0;
      level_manual_hold <= 1'b0;
      level_manual      <= 4'd8;
    end else if (apply) begin
      nsel              <= nsel_written;
      s0                <= nsel_written == 2'd1;
      s1                <= nsel_written == 2'd2;
      band_override     <= band_override_written;
      band_manual       <= band_manual_written;
      level_override    <= level_override_written;
      level_manual_hold <= level_hold_written;
      level_manual      <= level_manual_written;
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:      reg_rdata = {5'd0, nsel_written, 1'b0};
      ADDR_BAND_OVR:  reg_rdata = {3'd0, band_override_written, band_manual_written};
      ADDR_LEVEL_OVR: reg_rdata = {2'd0, level_hold_written, level_override_written, level_manual_written};
      ADDR_STATUS:    reg_rdata = {state, fail, out_of_range, ref_absent, locked};
      ADDR_RESULT:    reg_rdata = {level, band};
      ADDR_COUNT:     reg_rdata = last_count;
      ADDR_ATTEMPTS:  reg_rdata = {5'd0, attempts};
      ADDR_PAIR:      reg_rdata = {6'd0, dll_rst_n, pair_en};
      default:        reg_rdata = 8'd0;
    endcase
  end

  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:6]};

endmodule
