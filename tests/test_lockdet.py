import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

# the lock detector alone, with clk_div placed by the phase of each reference
# period and the lock state driven by hand
PAIR_TB = r"""
`timescale 1ns / 1ps
module pair_tb;
  logic clk_ref = 1'b0;
  logic clk_div = 1'b0;
  logic rst_n = 1'b0;
  logic lock_state = 1'b0;
  logic locked;
  logic lock_lost;
  real  phase_ns = 1.03;
  real  drift_ns = 0.0;
  real  ref_rise = 0.0;
  real  exit_time = -1.0;
  real  fall_time = -1.0;
  bit   watch = 1'b0;
  int   falls = 0;

  jinrel_lockdet dut (
    .clk_ref(clk_ref), .clk_div(clk_div), .rst_ref_n(rst_n), .rst_seq_n(rst_n), .rst_div_n(rst_n),
    .vc_hi(1'b0), .vc_lo(1'b0), .check_start(1'b0), .lock_state(lock_state), .loop_closed(1'b0),
    .div_count(), .check_done(), .check_exact(), .check_near(), .lock_lost(lock_lost), .check_count(),
    .locked(locked), .ref_absent(), .locked_status(), .absent_status()
  );

  always #2.0 clk_ref = !clk_ref;

  // one clk_div edge a period, phase_ns after the next reference rise
  always @(posedge clk_ref) begin
    ref_rise = $realtime;
    phase_ns += drift_ns;
    clk_div <= #(4.0 + phase_ns) 1'b1;
    clk_div <= #(6.0 + phase_ns) 1'b0;
  end

  always @(posedge clk_div)
    if (watch && exit_time < 0.0 && $realtime - ref_rise > 2.0)
      exit_time = $realtime;

  always @(negedge locked)
    if (watch) begin
      falls++;
      if (fall_time < 0.0)
        fall_time = $realtime;
    end

  task automatic check(string name, bit ok);
    $display("check %s %s", name, ok ? "pass" : "fail");
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk_ref);
  endtask

  initial begin
    real drift;
    if (!$value$plusargs("drift=%f", drift))
      $fatal(1, "pair_tb: no drift");
    #10 rst_n = 1'b1;
    cycles(10);
    lock_state <= 1'b1;
    cycles(20);
    check("locked_rises", locked === 1'b1);

    watch = 1'b1;
    drift_ns = drift;
    cycles(40);
    check("phase_left", exit_time >= 0.0);
    check("falls_within_a_cycle", fall_time >= exit_time && fall_time - exit_time <= 4.0);

    // phase back inside while lock_state stays high
    drift_ns = 0.0;
    phase_ns = 1.03;
    cycles(20);
    check("low_while_in_locked", locked === 1'b0 && falls == 1);
    check("lock_lost", lock_lost === 1'b1);

    lock_state <= 1'b0;
    cycles(3);
    lock_state <= 1'b1;
    cycles(10);
    check("locked_again", locked === 1'b1);
    $display("pair_tb_complete");
    $finish;
  end
endmodule
"""


def run_pair(tmp_path, drift):
    iverilog = logic.require_tool("iverilog")
    vvp = logic.require_tool("vvp")
    bench = tmp_path / "pair_tb.sv"
    bench.write_text(PAIR_TB)
    image = tmp_path / "pair.vvp"
    rtl = [str(ROOT / "rtl" / name) for name in ("jinrel_lockdet.sv", "jinrel_sync.sv")]
    logic.run_tool([iverilog, "-g2012", "-s", "pair_tb", "-o", str(image), *rtl, str(bench)],
                   tmp_path / "build.log", tmp_path)
    text = logic.run_tool([vvp, "-n", str(image), f"+drift={drift}"], tmp_path / "run.log", tmp_path)
    assert "pair_tb_complete" in text
    return dict(re.findall(r"^check (\S+) (pass|fail)$", text, flags=re.M))


@pytest.mark.parametrize("drift", [-0.1, 0.1])
def test_pair_checks_drop_locked_within_a_cycle_of_the_exit(tmp_path, drift):
    # -0.1 ns a period leaves through 0 deg, +0.1 ns through 180 deg
    checks = run_pair(tmp_path, drift)
    assert checks == {name: "pass" for name in ("locked_rises", "phase_left", "falls_within_a_cycle",
                                                "low_while_in_locked", "lock_lost", "locked_again")}
