// Frame sequencer and up/down counter of the Beadle channel.
// A frame is a reset-level phase R and a signal-level phase S of 144 clock cycles each: 16 reset
// cycles, then 128 conversion cycles from edge t0. The counter adds the decision present at edges
// t1..t129 of a phase (128 loop decisions and the residue taken at t128), up in R and down in S, so
// the code n_R - n_S is the digitally double-sampled pixel value; its direction follows the phase
// one edge late because the residue of a phase is registered after the phase boundary.
// rin_bypass shortens the input resistors for the first cycles of each integrator reset and ends
// BYPASS_LEAD cycles before it, so the column line has settled on its conversion load at t0.
module beadle_seq #(
  parameter int CONVERSION_CYCLES = 128,
  parameter int RESET_CYCLES = 16,
  parameter int BYPASS_LEAD = 2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              decision,
  output logic              integrator_reset,
  output logic              rin_bypass,
  output logic              pixel_reset,
  output logic              transfer,
  output logic              row_select,
  output logic              phase,
  output logic signed [8:0] code,
  output logic              valid
);
  localparam int PHASE_CYCLES = RESET_CYCLES + CONVERSION_CYCLES;

  logic [7:0] cycle;
  logic signed [9:0] count;
  logic primed;

  wire last_cycle = (cycle == 8'(PHASE_CYCLES - 1));
  wire converting = (cycle >= 8'(RESET_CYCLES));
  wire residue_edge = (cycle == 8'd0);
  wire frame_done = residue_edge && !phase && primed;

  logic [7:0] next_cycle;
  logic next_phase;
  always_comb begin
    next_cycle = last_cycle ? 8'd0 : cycle + 8'd1;
    next_phase = last_cycle ? !phase : phase;
  end
  // phase timing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      phase <= 1'b0;
    end else if (last_cycle) begin
      cycle <= '0;
      phase <= !phase;
    end else begin
      cycle <= cycle + 8'd1;
    end
  end

  // up/down count and result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      code <= '0;
      valid <= 1'b0;
      primed <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (converting) begin
        if (decision) count <= phase ? count - 10'sd1 : count + 10'sd1;
        if (!phase) primed <= 1'b1;
      end else if (residue_edge && phase) begin
        if (decision) count <= count + 10'sd1;
      end else if (frame_done) begin
        code <= 9'(decision ? count - 10'sd1 : count);
        valid <= 1'b1;
        count <= '0;
      end
    end
  end

  // control outputs, registered so that they change only at clock edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator_reset <= 1'b1;
      rin_bypass <= 1'b1;
      pixel_reset <= 1'b0;
      transfer <= 1'b0;
      row_select <= 1'b0;
    end else begin
      row_select <= 1'b1;
      integrator_reset <= (next_cycle >= 8'd1) && (next_cycle < 8'(RESET_CYCLES));
      rin_bypass <= (next_cycle >= 8'd1) && (next_cycle < 8'(RESET_CYCLES - BYPASS_LEAD));
      pixel_reset <= !next_phase && (next_cycle < 8'd2);
      transfer <= next_phase && (next_cycle == 8'd1);
    end
  end

endmodule
