`timescale 1ns/1fs

module pll_pfd (
  input  logic ref_clk,
  input  logic fdiv,
  input  logic en,
  input  real  reset_s,
  input  real  delay_s,
  output logic up,
  output logic dn
);

  logic up_q = 1'b0;
  logic dn_q = 1'b0;
  logic clearing = 1'b0;

  // an edge that arrives while the flops are held in reset is lost, as in the circuit
  always @(posedge ref_clk) if (en === 1'b1 && !clearing) up_q = 1'b1;
  always @(posedge fdiv) if (en === 1'b1 && !clearing) dn_q = 1'b1;

  always @(negedge en) begin
    up_q = 1'b0;
    dn_q = 1'b0;
  end

  always @(up_q or dn_q) if (up_q && dn_q && !clearing) begin
    clearing = 1'b1;
    fork
      begin
        #(reset_s * 1e9);
        up_q = 1'b0;
        dn_q = 1'b0;
        clearing = 1'b0;
      end
    join_none
  end

  // pump switching lags the flops by the gate delays
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end
  always @(posedge up_q) fork #(delay_s * 1e9) up = 1'b1; join_none
  always @(negedge up_q) fork #(delay_s * 1e9) up = 1'b0; join_none
  always @(posedge dn_q) fork #(delay_s * 1e9) dn = 1'b1; join_none
  always @(negedge dn_q) fork #(delay_s * 1e9) dn = 1'b0; join_none

endmodule
