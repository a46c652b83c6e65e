`default_nettype none

// Code register and RAW. Both load only on a Y edge that ends a cycle, from a clock gate
// that opens for that period alone. Each such edge takes 2 CODE + N in odd cycles and
// 2 CODE - N in even ones, with N = periods + 1, and the first one reads CODE as zero.

module hs_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       down,
    input  logic [2:0] periods,
    output logic [2:0] raw,
    output logic [7:0] code
);

  logic [7:0] term;
  logic [7:0] next;

  // 2 CODE - N is 2 CODE + ~periods, because -(periods + 1) is the complement of
  // periods, so one 8-bit adder with the carry in as bit 0 serves both signs.
  assign term = {5'd0, periods} ^ {8{down}};
  assign next = {code[6:0] & {7{!clear}}, ~down} + term;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raw  <= 3'd0;
      code <= 8'd0;
    end else begin
      raw  <= periods + 3'd1;
      code <= next;
    end
  end

endmodule
