`default_nettype none

// Reset test of hs_logic in Icarus Verilog. Times are in ps, and the build gives 1ps/1ps.
//
// Every register starts unknown, with CKG running and RSTB, Y and BUSY unknown. RSTB then falls
// and is held low for RESET_PERIODS periods, is released 120 ps after a rising CKG edge as the
// clock receiver does, and IDLE_PERIODS periods of clock follow with Y at 0. BUSY falls during
// them, so the channel arms and then waits.
//
// Y and BUSY are unknown for the first half of the reset and toggle, some changes right on a
// CKG edge, in the second half, because the logic holds both samplers in reset. Both are defined
// half a period before RSTB rises: the synchronizer's clear is RSTB, so the real Y is 0 there,
// and the doublers give BUSY. The logic first samples them after the release.
//
// The outputs are sampled a quarter period after each CKG edge, from SETTLE after RSTB falls
// until the end. The figure is the number of the 15 output bits that $isunknown finds at one or
// more of these samples.
//
// Output, one line each: "reset T" when RSTB falls, "release T" when it rises, "sample T BITS"
// for each checked sample with out[14:0] as 0, 1, x or z, and last "end T SAMPLES UNKNOWN_BITS".

module hs_logic_reset_tb;

  localparam int PERIOD        = 5000;
  localparam int HALF          = PERIOD / 2;
  localparam int QUARTER       = PERIOD / 4;
  localparam int POWER_PERIODS = 2;
  localparam int RESET_PERIODS = 8;
  localparam int IDLE_PERIODS  = 24;
  localparam int BUSY_PERIODS  = 4;
  localparam int FALL_DELAY    = 150;
  localparam int RELEASE_DELAY = 120;
  localparam int SETTLE        = 1000;
  localparam int PERIODS       = POWER_PERIODS + RESET_PERIODS + IDLE_PERIODS;

  logic        ckg;
  logic        rstb;
  logic        y;
  logic        busy;
  logic [14:0] out;
  logic [14:0] ever;
  longint      fall_time;
  int          samples;
  int          unknown_bits;

  hs_logic dut (
      .in ({busy, y, rstb, ckg}),
      .out(out)
  );

  // Clock: rising edges on whole periods, from the first period on
  task automatic clock();
    ckg = 1'b0;
    #HALF;
    repeat (PERIODS) begin
      #HALF ckg = 1'b1;
      #HALF ckg = 1'b0;
    end
  endtask

  // RSTB, Y and BUSY
  task automatic inputs();
    rstb = 1'bx;
    y    = 1'bx;
    busy = 1'bx;
    #(POWER_PERIODS * PERIOD + HALF + FALL_DELAY);
    rstb      = 1'b0;
    fall_time = $time;
    $display("reset %0d", $time);

    // Unknown for the first half of the reset, then toggling
    #((RESET_PERIODS / 2) * PERIOD - FALL_DELAY);
    repeat (RESET_PERIODS / 2 - 1) begin
      y = 1'b1;
      #700 busy = 1'b0;
      #(HALF - 700) y = 1'b0;
      #(HALF - 300) busy = 1'b1;
      #300 y = 1'b1;
    end
    y    = 1'b0;
    busy = 1'b1;
    #(HALF + RELEASE_DELAY);
    rstb = 1'b1;
    $display("release %0d", $time);

    // The doublers settle and BUSY falls, then the channel idles
    #(BUSY_PERIODS * PERIOD + 300) busy = 1'b0;
  endtask

  // A sample a quarter period after each CKG edge
  task automatic sampler();
    #QUARTER;
    repeat (2 * PERIODS) begin
      if ($time >= fall_time + SETTLE) begin
        for (int bit_index = 0; bit_index < 15; bit_index++)
          if ($isunknown(out[bit_index]))
            ever[bit_index] = 1'b1;
        samples += 1;
        $display("sample %0d %b", $time, out);
      end
      #HALF;
    end
  endtask

  initial begin
    ever      = '0;
    samples   = 0;
    fall_time = longint'(PERIODS) * PERIOD;
    fork
      clock();
      inputs();
      sampler();
    join
    unknown_bits = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      unknown_bits += ever[bit_index];
    $display("end %0d %0d %0d", $time, samples, unknown_bits);
    $finish(0);
  end

endmodule
