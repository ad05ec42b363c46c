// Reset test: every output of the sequencer is known once reset has been applied.
`timescale 1ns / 1ps
module reset_tb;
  logic clk = 1'b0, rst_n = 1'b0, decision;
  logic integrator_reset, rin_bypass, pixel_reset, transfer, row_select, phase, valid;
  logic signed [8:0] code;

  beadle_seq dut (.*);

  always #1000 clk = !clk;

  int unknown = 0;
  initial begin
    // decision stays unknown on purpose: reset must not depend on it
    #10;
    @(negedge clk);
    @(negedge clk);
    unknown += $isunknown(integrator_reset) + $isunknown(rin_bypass) + $isunknown(pixel_reset) + $isunknown(transfer);
    unknown += $isunknown(row_select) + $isunknown(phase) + $isunknown(valid);
    for (int i = 0; i < 9; i++) unknown += $isunknown(code[i]);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
