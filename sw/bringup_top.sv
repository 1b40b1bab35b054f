`timescale 1ns/1fs

module bringup_top (
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic        clk,
  output logic        rst_n,
  output logic [31:0] prdata,
  output logic        pslverr
);

  logic pready;
  logic pd, byp, pfd_en, preset, lock, cal_error;
  logic [1:0] preset_sel;
  logic [3:0] band, icp, p;
  logic fvco, fdiv, fcal;
  real vctrl;

  pll_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .fcal(fcal), .fdiv(fdiv),
    .pd(pd), .byp(byp), .pfd_en(pfd_en), .preset(preset), .preset_sel(preset_sel), .band(band),
    .icp(icp), .p(p), .lock(lock), .cal_error(cal_error)
  );

  pll_analog analog (
    .ref_clk(clk), .pd(pd), .byp(byp), .band(band), .icp(icp), .p(p), .en(pfd_en), .preset(preset),
    .psel(preset_sel), .fvco(fvco), .fdiv(fdiv), .fcal(fcal), .vctrl(vctrl), .fvco_scale(1.0),
    .bias_dead(1'b0)
  );

  // 50 MHz reference
  initial clk = 1'b0;
  always #10 clk = ~clk;

  // power-on reset, released on a falling edge
  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  end

endmodule
