`timescale 1ns/1fs

module pll_divider (
  input  logic       clk,
  input  logic [3:0] p,
  input  real        div_delay_s,
  input  real        cal_delay_s,
  output logic       fdiv,
  output logic       fcal
);

  int count = 0;
  int ratio = 16;
  int cal_span = 16;
  logic fdiv_q = 1'b0;
  logic fcal_q = 1'b0;

  // The third cell's output runs at fvco/8, except that each output cycle holds 2 + p[3]
  // of its periods and the last of them is stretched by p[2:0] cycles, as in the 2/3 chain.
  always @(posedge clk) begin
    if (count == 0) begin
      ratio = $isunknown(p) ? 16 : 16 + int'(p);
      cal_span = $isunknown(p) ? 16 : 8 * (2 + int'(p[3]));
      fdiv_q = 1'b1;
    end
    if (count == ratio / 2) fdiv_q = 1'b0;
    if (count < cal_span && count % 8 == 0) fcal_q = 1'b1;
    if (count < cal_span && count % 8 == 4) fcal_q = 1'b0;
    count = count + 1 == ratio ? 0 : count + 1;
  end

  initial begin
    fdiv = 1'b0;
    fcal = 1'b0;
  end
  always @(posedge fdiv_q) fork #(div_delay_s * 1e9) fdiv = 1'b1; join_none
  always @(negedge fdiv_q) fork #(div_delay_s * 1e9) fdiv = 1'b0; join_none
  always @(posedge fcal_q) fork #(cal_delay_s * 1e9) fcal = 1'b1; join_none
  always @(negedge fcal_q) fork #(cal_delay_s * 1e9) fcal = 1'b0; join_none

  // the step testbench restarts the count so that the next oscillator edge gives fdiv
  task restart();
    count = 0;
  endtask

endmodule
