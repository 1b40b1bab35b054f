`timescale 1ns/1ps

module assertions_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        pd, byp, pfd_en, preset, lock, cal_error;
  logic [1:0]  preset_sel;
  logic [3:0]  band, icp, p;

  logic        fcal = 1'b0;
  bit          fcal_running = 1'b0;

  // fdiv stays low, and so does fcal unless a step case runs it, so a calibration ends in cal_error
  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fcal(fcal), .fdiv(1'b0),
    .pd(pd), .byp(byp), .pfd_en(pfd_en), .preset(preset), .preset_sel(preset_sel),
    .band(band), .icp(icp), .p(p), .lock(lock), .cal_error(cal_error)
  );

  always #10 clk = ~clk;

  // fvco/8 for N = 18, by the bank's law about band 4, which runs at 95.0, 98.0 and 98.5 % of
  // the target at the three taps. The search then keeps band 4, whose window ends below the
  // target, so the check steps to band 3.
  function automatic real fcal_period_ns(input logic [3:0] code, input logic [1:0] tap);
    real share;
    share = tap == 2'd0 ? 0.950 : tap == 2'd1 ? 0.980 : 0.985;
    return 8.0 / (18 * 0.05) * (19 + 2 * int'(code)) / 27.0 / share;
  endfunction

  always begin
    wait (fcal_running);
    #(fcal_period_ns(band, preset_sel) / 2.0) fcal = ~fcal;
  end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    #1 error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    pwdata = 32'd0;
  endtask

  string name;
  logic  error;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "assertions_tb: needs +case");
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // legal traffic, a refused ratio included, then a calibration that fails
    apb_write(8'h00, 32'd24, error);
    if (error !== 1'b1) $fatal(1, "assertions_tb: a ratio of 24 was not refused");
    apb_write(8'h00, 32'd18, error);
    apb_write(8'h08, 32'd7, error);
    apb_write(8'h04, 32'd1, error);
    wait (cal_error === 1'b1);
    repeat (4) @(posedge clk);

    if (name == "unknown_ratio") begin
      apb_write(8'h00, 32'bx, error);
    end else if (name == "lock_forced") begin
      @(negedge clk) force dut.lock = 1'b1;
    end else if (name == "ratio_forced") begin
      @(negedge clk) force dut.ratio = 5'd25;
    end else if (name == "band_step" || name == "band_step_swapped") begin
      // a comparator stuck at too fast sends the step away from the target
      if (name == "band_step_swapped") force dut.band_too_fast = 1'b1;
      fcal_running = 1'b1;
      apb_write(8'h04, 32'd5, error);
      wait (dut.band_stepped === 1'b1);
      repeat (4) @(posedge clk);
      if (band !== 4'd3) $fatal(1, "assertions_tb: the check stepped to band %0d, not 3", band);
    end else if (name != "legal") begin
      $fatal(1, "assertions_tb: unknown case %s", name);
    end
    repeat (4) @(posedge clk);
    $display("DONE %s", name);
    $finish;
  end

endmodule
