// Cosimulation top: one input and one output vector, because vlnggen reorders scalar ports.
module beadle_cosim (
  input  logic [2:0]  inputs,
  output logic [15:0] outputs
);
  logic integrator_reset, rin_bypass, pixel_reset, transfer, row_select, phase, valid;
  logic signed [8:0] code;

  beadle_seq sequencer (
    .clk(inputs[2]), .rst_n(inputs[1]), .decision(inputs[0]),
    .integrator_reset, .rin_bypass, .pixel_reset, .transfer, .row_select, .phase, .code, .valid
  );

  assign outputs = {rin_bypass, integrator_reset, pixel_reset, transfer, row_select, phase, valid, code};
endmodule
