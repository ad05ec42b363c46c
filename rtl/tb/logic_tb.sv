// Self-checking bench of the sequencer around an ideal first-order incremental modulator.
`timescale 1ns / 1ps
module logic_tb;
  localparam real PERIOD = 2000.0;
  localparam int N = 128;

  logic clk = 1'b0, rst_n = 1'b0, decision = 1'b0;
  logic integrator_reset, rin_bypass, pixel_reset, transfer, row_select, phase, valid;
  logic signed [8:0] code;

  beadle_seq dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ideal modulator: comparator at the rising edge, sampler 50 ns later
  real x = 0.0, u_reset = 0.5, u_signal = 0.5;
  logic comparator;
  always @(posedge clk) begin
    if (integrator_reset) x = 0.0;
    else x = x + (phase ? u_signal : u_reset) - (decision ? 1.0 : 0.0);
    comparator = (x >= 0.0);
    decision <= #50 comparator;
  end

  // sequence checks
  int failures = 0;
  int reset_run = 0, bypass_run = 0, decisions_seen = 0;
  logic settled = 1'b0;
  always @(posedge clk) settled <= rst_n;
  always @(posedge clk) if (settled && rst_n) begin
    if (rin_bypass && !integrator_reset) begin
      $display("FAIL: input resistors bypassed outside the integrator reset");
      failures++;
    end
    if (rin_bypass) bypass_run++;
    if (integrator_reset) reset_run++;
    else if (reset_run != 0) begin
      if (reset_run != 15 && reset_run != 16) begin
        $display("FAIL: integrator reset held for %0d cycles", reset_run);
        failures++;
      end
      if (bypass_run != reset_run - 2) begin
        $display("FAIL: bypass held for %0d of %0d reset cycles", bypass_run, reset_run);
        failures++;
      end
      reset_run = 0;
      bypass_run = 0;
    end
    if (transfer && !phase) begin
      $display("FAIL: transfer in the reset-level phase");
      failures++;
    end
    if (pixel_reset && phase) begin
      $display("FAIL: pixel reset in the signal-level phase");
      failures++;
    end
    if (!row_select) begin
      $display("FAIL: row select low after reset");
      failures++;
    end
  end

  // one frame at the given levels, checked against 128 (u_R - u_S) within 1 LSB
  task automatic frame(input real ur, input real us);
    real ideal;
    u_reset = ur;
    u_signal = us;
    @(posedge valid);
    @(negedge clk);
    ideal = N * (ur - us);
    if (code - ideal >= 1.0 || code - ideal <= -1.0) begin
      $display("FAIL: u_R %f u_S %f code %0d ideal %f", ur, us, code, ideal);
      failures++;
    end
  endtask

  int seed = 7;
  real levels [$];
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // the first frame starts at reset; its levels must be set before t0
    frame(0.9, 0.3);
    frame(0.3, 0.9);
    frame(1.0, 0.0);
    frame(0.0, 1.0);
    frame(0.5, 0.5);
    frame(0.0, 0.0);
    frame(1.0, 1.0);
    frame(0.6, 0.6 - 1.0 / N);
    frame(0.6 - 1.0 / N, 0.6);
    for (int i = 0; i < 20; i++) frame($urandom(seed) % 1000 / 1000.0, $urandom % 1000 / 1000.0);

    // reset in mid-frame restarts cleanly
    repeat (70) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    frame(0.75, 0.25);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 288 * 40);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
