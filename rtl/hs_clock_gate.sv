`default_nettype none

// Latch and AND clock gate, as the kit's sg13g2_lgcp_1

module hs_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS

  // The kit's integrated gate, one cell in place of a latch, an AND and a clock inverter
  sg13g2_lgcp_1 integrated (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );

`else

  logic open;

  // The latch is transparent while clk is low and holds over the high phase, so an
  // enable that moves after the rising edge cannot cut or stretch the gated pulse.
  always_latch begin
    if (!clk)
      open = enable;
  end

  assign gated = clk & open;

`endif

endmodule
