`default_nettype none

// Channel logic for d_cosim, with one input and one output vector

module hs_logic (
    input  logic [3:0]  in,
    output logic [14:0] out
);

  logic       sen;
  logic       last;
  logic       done;
  logic       raw_valid;
  logic [2:0] raw;
  logic [7:0] code;
  logic       code_clk;
  logic       raw_clk;
  logic       count_clear;
  logic       count_down;
  logic [2:0] count;

  // Inputs: CKG, RSTB, Y, BUSY from bit 0 up
  hs_sequencer sequencer (
      .ckg        (in[0]),
      .rst_n      (in[1]),
      .y          (in[2]),
      .busy       (in[3]),
      .sen        (sen),
      .last       (last),
      .done       (done),
      .raw_valid  (raw_valid),
      .code_clk   (code_clk),
      .raw_clk    (raw_clk),
      .count_clear(count_clear),
      .count_down (count_down),
      .count      (count)
  );

  hs_counter counter (
      .code_clk(code_clk),
      .raw_clk (raw_clk),
      .rst_n  (in[1]),
      .clear  (count_clear),
      .down   (count_down),
      .count  (count),
      .raw    (raw),
      .code   (code)
  );

  assign out = {code, raw, raw_valid, done, last, sen};

endmodule
