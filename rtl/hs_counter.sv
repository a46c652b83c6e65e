`default_nettype none

// Code register and RAW, loaded with 2 CODE + N in odd cycles and 2 CODE - N in even ones

module hs_counter (
    input  logic       code_clk,
    input  logic       raw_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       down,
    input  logic [2:0] count,
    output logic [2:0] raw,
    output logic [7:0] code
);

  logic [4:0] high;
  logic [2:0] lower;
  logic [7:0] base;
  logic [3:0] low;
  logic       carry;
  logic       borrow;
  logic [4:0] ones;
  logic [4:0] zeros;
  logic [4:0] flip;
  logic [7:0] next;

  assign base = {code[6:0] & {7{!clear}}, 1'b0};

  // Low three bits
  // N only reaches these bits, and the upper five take at most a carry or a borrow.
  assign low    = down ? {1'b0, base[2:0]} - {1'b0, count} : {1'b0, base[2:0]} + {1'b0, count};
  assign carry  = !down && low[3];
  assign borrow = down && low[3];

  // Upper five bits
  // A carry flips each bit above a run of ones, and a borrow each bit above a run of
  // zeros, counted from bit 3 up.
  assign ones  = {&base[6:3], &base[5:3], &base[4:3], base[3], 1'b1};
  assign zeros = {~|base[6:3], ~|base[5:3], ~|base[4:3], !base[3], 1'b1};

  assign flip = ({5{carry}} & ones) | ({5{borrow}} & zeros);
  assign next = {base[7:3] ^ flip, low[2:0]};

  // Upper five bits on one gate, RAW and the low three bits on the other
  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n)
      high <= 5'd0;
    else
      high <= next[7:3];
  end

  always_ff @(posedge raw_clk or negedge rst_n) begin
    if (!rst_n) begin
      raw   <= 3'd0;
      lower <= 3'd0;
    end else begin
      raw   <= count;
      lower <= next[2:0];
    end
  end

  assign code = {high, lower};

endmodule
