`timescale 1ns/1fs

module pll_chargepump (
  input  logic       bias_up,
  input  logic       up,
  input  logic       dn,
  input  logic       preset,
  input  logic [3:0] code,
  input  real        up_a [16],
  input  real        dn_a [16],
  output real        current
);

  // parked while the buffer presets the filter
  logic active;
  assign active = bias_up === 1'b1 && preset === 1'b0 && !$isunknown(code);

  always @* current = active ? (up === 1'b1 ? up_a[code] : 0.0) - (dn === 1'b1 ? dn_a[code] : 0.0) : 0.0;

endmodule
