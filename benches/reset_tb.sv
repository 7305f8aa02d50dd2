`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        en;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic [15:1] therm;
  logic        s0;
  logic        s1;
  logic        hold;
  logic [3:0]  level;
  logic        locked;
  logic        ref_absent;
  logic        out_of_range;
  logic        dll_rst_n;
  logic        pair_en;

  jinrel_ctrl dut (.*);

  // clocks of unrelated periods
  always #2.0 clk_ref = !clk_ref;
  always #0.7 clk_div = !clk_div;

  logic [34:0] outputs;
  assign outputs = {reg_rdata, therm, s0, s1, hold, level, locked, ref_absent, out_of_range, dll_rst_n, pair_en};

  integer unknowns = 0;

  task automatic count_unknowns(input string phase);
    integer found;
    found = 0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          found++;
    end
    if (found != 0)
      $display("%0d unknown output bits %s", found, phase);
    unknowns += found;
  endtask

  initial begin
    // power-up: every flop unknown, en not yet driven
    en = 1'bx;
    #3;
    en = 1'b0;
    #20;
    count_unknowns("with en low");

    en = 1'b1;
    repeat (8) @(posedge clk_ref);
    repeat (8) @(posedge clk_div);
    #1;
    count_unknowns("after en rose");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_run_complete");
    $finish;
  end

endmodule
