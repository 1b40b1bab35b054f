`timescale 1ns/1fs

module step_tb;

  localparam real REFERENCE_NS = 20.0;

  logic ref_clk = 1'b0;
  logic pd = 1'b1;
  logic byp = 1'b0;
  logic [3:0] band = 4'd0;
  logic [3:0] icp = 4'd0;
  logic [3:0] p = 4'd0;
  logic en = 1'b0;
  logic preset = 1'b0;
  logic [1:0] psel = 2'd1;
  logic bias_dead = 1'b0;
  real fvco_scale = 1.0;
  logic fvco, fdiv, fcal;
  real vctrl;

  pll_analog dut (.*);

  int ratio, band_code, icp_code, cycles;
  real start_v, step_s, first_div, second_div, locked_div, first_ref;
  int divider_edges = 0;
  // a product of $realtime comes out in whole time units in Verilator 5.046, so it is copied first
  real now_ns;
  logic recording = 1'b0;

  always @(posedge fdiv) if (recording) begin
    now_ns = $realtime;
    $display("divider_%0d = %.15e", divider_edges, now_ns * 1e-9);
    divider_edges++;
  end

  initial begin
    if (!$value$plusargs("ratio=%d", ratio) || !$value$plusargs("band=%d", band_code)
        || !$value$plusargs("icp=%d", icp_code) || !$value$plusargs("vctrl=%f", start_v)
        || !$value$plusargs("step=%f", step_s) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "step_tb: needs +ratio +band +icp +vctrl +step +cycles");
    if (ratio < 16 || ratio > 31 || band_code < 0 || band_code > 15 || icp_code < 0 || icp_code > 15 || cycles < 1)
      $fatal(1, "step_tb: ratio %0d, band %0d, icp %0d or cycles %0d out of range", ratio, band_code, icp_code, cycles);
    if (step_s * 1e9 <= -REFERENCE_NS / 2.0 || step_s * 1e9 >= REFERENCE_NS / 2.0)
      $fatal(1, "step_tb: step %g s is not within half a reference period", step_s);

    band = 4'(band_code);
    icp = 4'(icp_code);
    p = 4'(ratio - 16);
    pd = 1'b0;
    wait (dut.ready);
    #1;
    dut.start_in_lock(start_v);

    // the loop is open until the step, so the divider's period is exact
    @(posedge fdiv) first_div = $realtime;
    @(posedge fdiv) second_div = $realtime;
    locked_div = 2.0 * second_div - first_div;
    first_ref = locked_div - step_s * 1e9;
    #((first_ref < locked_div ? first_ref : locked_div) - 3.0 - $realtime);
    en = 1'b1;
    recording = 1'b1;
    #(first_ref - $realtime);
    for (int i = 0; i < cycles; i++) begin
      ref_clk = 1'b1;
      now_ns = $realtime;
      $display("reference_%0d = %.15e", i, now_ns * 1e-9);
      #(REFERENCE_NS / 2.0);
      ref_clk = 1'b0;
      #(REFERENCE_NS / 2.0);
    end
    $display("vctrl_end = %.6f", vctrl);
    $finish(0);
  end

endmodule
