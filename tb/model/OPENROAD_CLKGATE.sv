// ============================================================================
// OPENROAD_CLKGATE.sv : model of the flow's clock gate cell for the benches
// ============================================================================
// The flow maps OPENROAD_CLKGATE to the library's integrated clock gate, a
// latch open while the clock is low followed by an AND. This model behaves
// the same in the logic bench and the reset test.

module OPENROAD_CLKGATE (
  input  logic CK,
  input  logic E,
  output logic GCK
);

  logic enable_q;

  always_latch begin
    if (!CK) enable_q = E;
  end

  assign GCK = CK & enable_q;

endmodule
