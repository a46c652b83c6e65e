`default_nettype none

// Reset test of hs_logic. Every register starts unknown, and so do RSTB, Y and BUSY while CKG
// runs. RSTB is then held low for eight periods and released just after a rising edge, as the
// clock receiver does. The clock runs on while the channel arms and waits, and we count the
// output bits that are unknown a quarter period after any CKG edge from shortly after RSTB falls.

module hs_logic_reset_tb;

  // Times in ps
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
  logic [14:0] unknown_seen;
  longint      fall_time;
  int          samples;
  int          unknown_bits;

  hs_logic dut (
      .in ({busy, y, rstb, ckg}),
      .out(out)
  );

  // CKG, rising on whole periods
  task automatic clock();
    ckg = 1'b0;
    #HALF;
    repeat (PERIODS) begin
      #HALF ckg = 1'b1;
      #HALF ckg = 1'b0;
    end
  endtask

  // Reset and channel inputs
  task automatic inputs();
    rstb = 1'bx;
    y    = 1'bx;
    busy = 1'bx;
    #(POWER_PERIODS * PERIOD + HALF + FALL_DELAY);
    rstb      = 1'b0;
    fall_time = $time;
    $display("reset %0d", $time);

    // Y and BUSY stay unknown for half the reset and then toggle, some of them right on a CKG
    // edge. The logic holds both of its samplers in reset, and none of this may reach an output.
    #((RESET_PERIODS / 2) * PERIOD - FALL_DELAY);
    repeat (RESET_PERIODS / 2 - 1) begin
      y = 1'b1;
      #700 busy = 1'b0;
      #(HALF - 700) y = 1'b0;
      #(HALF - 300) busy = 1'b1;
      #300 y = 1'b1;
    end

    // Y and BUSY are defined half a period before the release. RSTB clears the synchronizer, so
    // the real Y is already 0, and BUSY comes from the doublers.
    y    = 1'b0;
    busy = 1'b1;
    #(HALF + RELEASE_DELAY);
    rstb = 1'b1;
    $display("release %0d", $time);

    // Doublers settle, channel arms
    #(BUSY_PERIODS * PERIOD + 300) busy = 1'b0;
  endtask

  // Sample after each CKG edge
  task automatic sampler();
    #QUARTER;
    repeat (2 * PERIODS) begin
      if ($time >= fall_time + SETTLE) begin
        for (int bit_index = 0; bit_index < 15; bit_index++)
          if ($isunknown(out[bit_index]))
            unknown_seen[bit_index] = 1'b1;
        samples += 1;
        $display("sample %0d %b", $time, out);
      end
      #HALF;
    end
  endtask

  initial begin
    unknown_seen = '0;
    samples      = 0;
    fall_time    = longint'(PERIODS) * PERIOD;  // no samples until RSTB falls
    fork
      clock();
      inputs();
      sampler();
    join

    unknown_bits = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      unknown_bits += unknown_seen[bit_index];
    $display("end %0d %0d %0d", $time, samples, unknown_bits);
    $finish(0);
  end

endmodule
