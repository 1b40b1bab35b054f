`timescale 1ns/1fs

module cold_tb;

  localparam real REFERENCE_NS = 20.0;
  localparam real TIMEOUT_NS = 40000.0;
  localparam real HOLD_NS = 2000.0;
  localparam real LOCKED_ERROR_NS = 0.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [7:0] paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic pready, pslverr;
  logic pd, byp, pfd_en, preset, lock, cal_error;
  logic [1:0] preset_sel;
  logic [3:0] band, icp, p;
  logic fvco, fdiv, fcal;
  real vctrl;
  real fvco_scale = 1.0;
  logic bias_dead = 1'b0;

  // +fcal_delay_ns moves fcal against the reference on its way to the logic; without it fcal goes straight
  real fcal_delay_ns = 0.0;
  logic fcal_delayed = 1'b0;
  logic fcal_logic;

  initial if ($value$plusargs("fcal_delay_ns=%f", fcal_delay_ns) && fcal_delay_ns < 0.0)
    $fatal(1, "cold_tb: fcal_delay_ns %g is negative", fcal_delay_ns);
  always @(posedge fcal) fork #(fcal_delay_ns) fcal_delayed = 1'b1; join_none
  always @(negedge fcal) fork #(fcal_delay_ns) fcal_delayed = 1'b0; join_none
  assign fcal_logic = fcal_delay_ns > 0.0 ? fcal_delayed : fcal;

  pll_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .fcal(fcal_logic), .fdiv(fdiv),
    .pd(pd), .byp(byp), .pfd_en(pfd_en), .preset(preset), .preset_sel(preset_sel), .band(band),
    .icp(icp), .p(p), .lock(lock), .cal_error(cal_error)
  );

  pll_analog dut (
    .ref_clk(clk), .pd(pd), .byp(byp), .band(band), .icp(icp), .p(p), .en(pfd_en), .preset(preset),
    .psel(preset_sel), .fvco(fvco), .fdiv(fdiv), .fcal(fcal), .vctrl(vctrl), .fvco_scale(fvco_scale),
    .bias_dead(bias_dead)
  );

  always #(REFERENCE_NS / 2.0) clk = ~clk;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    if (pslverr !== 1'b0) $fatal(1, "cold_tb: write of %0d to %h answered with an error", data, address);
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // lock asserted only with fdiv within half a nanosecond of every reference edge
  real reference_ns, divider_ns, error_ns, worst_ns = 0.0;
  int locked_cycles = 0;
  always @(posedge clk) reference_ns = $realtime;
  always @(posedge fdiv) divider_ns = $realtime;
  always @(posedge clk) if (lock === 1'b1) fork
    begin
      #(LOCKED_ERROR_NS + 1e-3);
      check_locked();
    end
  join_none

  task automatic check_locked();
    error_ns = divider_ns - reference_ns;
    if (error_ns < -LOCKED_ERROR_NS || error_ns > LOCKED_ERROR_NS)
      $fatal(1, "cold_tb: lock is high with a phase error of %.3f ns at %.3f ns", error_ns, reference_ns);
    if (error_ns > worst_ns) worst_ns = error_ns;
    if (-error_ns > worst_ns) worst_ns = -error_ns;
    locked_cycles++;
  endtask

  int ratio;
  real enabled_ns, locked_ns, now_ns, vctrl_at_lock;
  logic [3:0] band_at_lock, icp_at_lock;
  logic held;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "cold_tb: needs +ratio");
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    apb_write(8'h00, ratio);
    fork
      begin
        apb_write(8'h04, 32'h3);
      end
      begin
        // the write takes effect on the access edge, the third rising edge from here
        repeat (3) @(posedge clk);
        enabled_ns = $realtime;
      end
    join

    fork
      wait (lock === 1'b1);
      #(TIMEOUT_NS);
    join_any
    disable fork;

    now_ns = $realtime;
    if (lock === 1'b1) begin
      locked_ns = now_ns;
      vctrl_at_lock = vctrl;
      band_at_lock = band;
      icp_at_lock = icp;
      held = 1'b1;
      fork
        #(HOLD_NS);
        wait (lock !== 1'b1);
      join_any
      disable fork;
      held = lock === 1'b1;
      $display("locked = 1");
      $display("lock_s = %.9e", (locked_ns - enabled_ns) * 1e-9);
      $display("band = %0d", band_at_lock);
      $display("icp = %0d", icp_at_lock);
      $display("vctrl = %.6f", vctrl_at_lock);
      $display("held = %0d", held);
      $display("locked_cycles = %0d", locked_cycles);
      $display("phase_error_max_s = %.6e", worst_ns * 1e-9);
    end else begin
      $display("locked = 0");
      $display("lock_s = %.9e", (now_ns - enabled_ns) * 1e-9);
      $display("band = %0d", band);
      $display("icp = %0d", icp);
      $display("vctrl = %.6f", vctrl);
    end
    $display("cal_error = %0d", cal_error);
    $finish(0);
  end

endmodule
