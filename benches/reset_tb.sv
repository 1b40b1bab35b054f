`timescale 1ns/1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic        fcal = 1'b0;
  logic        fdiv = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        pd, byp, pfd_en, preset, lock, cal_error;
  logic [1:0]  preset_sel;
  logic [3:0]  band, icp, p;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fcal(fcal), .fdiv(fdiv),
    .pd(pd), .byp(byp), .pfd_en(pfd_en), .preset(preset), .preset_sel(preset_sel),
    .band(band), .icp(icp), .p(p), .lock(lock), .cal_error(cal_error)
  );

  always #10 clk = ~clk;

  localparam int OUTPUT_BITS = 54;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  assign outputs = {prdata, pready, pslverr, pd, byp, pfd_en, preset, preset_sel,
                    band, icp, p, lock, cal_error};

  // a bit counts once, whichever check point finds it unknown
  task automatic note(input string when);
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    $display("%s: outputs %b", when, outputs);
  endtask

  int count;

  // reset is asserted by a falling edge before the first clock edge, to use the asynchronous path
  initial begin
    #2 rst_n = 1'b0;
    #3 note("reset asserted, before the first clock");
    repeat (3) @(posedge clk);
    #5 note("reset asserted, three clocks");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #5 note("reset released, four clocks");

    // every register read back through APB
    for (int address = 0; address <= 8'h1C; address += 4) begin
      @(negedge clk);
      psel = 1'b1;
      penable = 1'b0;
      paddr = 8'(address);
      @(negedge clk);
      penable = 1'b1;
      #1 note($sformatf("read of 0x%02h", paddr));
      @(negedge clk);
      psel = 1'b0;
      penable = 1'b0;
    end

    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) count += unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
