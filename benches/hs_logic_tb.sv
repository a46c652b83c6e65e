`default_nettype none

// Testbench of hs_logic, which plays a stimulus file and writes every output change.
// Times are in ps, and the build gives --timescale 1ps/1ps.

module hs_logic_tb;

  logic [3:0]  in;
  logic [14:0] out;
  string       stimulus_path;
  string       trace_path;
  int          stimulus;
  int          trace;
  int          fields;
  logic [3:0]  value;
  longint      moment;
  longint      events;

  hs_logic dut (
      .in (in),
      .out(out)
  );

  always @(out) begin
    if (trace != 0)
      $fwrite(trace, "%0d %h\n", $time, out);
  end

  initial begin
    trace = 0;
    events = 0;
    in = 4'b0000;
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path))
      $fatal(1, "usage: +stimulus=FILE +trace=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0)
      $fatal(1, "cannot open %s", trace_path);
    $fwrite(trace, "%0d %h\n", $time, out);

    // Each line is a time in ps and the input vector {BUSY, Y, RSTB, CKG} in hex.
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %h\n", moment, value);
      if (fields != 2)
        break;
      if (moment < $time)
        $fatal(1, "stimulus goes back in time at %0d ps", moment);
      /* verilator lint_off ZERODLY */
      #(moment - $time);
      /* verilator lint_on ZERODLY */
      in = value;
      events += 1;
    end

    #1;
    $fwrite(trace, "end %0d %0d\n", $time, events);
    $fclose(trace);
    $fclose(stimulus);
    $finish;
  end

endmodule
