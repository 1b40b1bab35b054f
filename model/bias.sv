`timescale 1ns/1fs

module pll_bias (
  input  logic ready,
  input  logic pd,
  input  logic dead,
  input  real  start_s,
  output logic up
);

  real began;

  initial begin
    up = 1'b0;
    wait (ready);
    forever begin
      if (pd === 1'b0 && dead === 1'b0 && !up) begin
        began = $realtime;
        fork
          #(start_s * 1e9);
          @(pd or dead);
        join_any
        disable fork;
        if (pd === 1'b0 && dead === 1'b0 && $realtime - began >= start_s * 1e9 - 1e-6) up = 1'b1;
      end else begin
        @(pd or dead);
        if (pd !== 1'b0 || dead !== 1'b0) up = 1'b0;
      end
    end
  end

  // the step testbench starts the loop in lock and skips the start-up
  task force_up();
    up = 1'b1;
  endtask

endmodule
