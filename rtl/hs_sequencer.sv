`default_nettype none

// The sequencer arms the channel with SEN, follows the nine edges of Y that make one
// conversion and steers the code register. Only one Y flip-flop runs on every CKG edge.
// A Gray-coded period counter runs behind a clock gate that is open while converting and
// at the edge that starts a conversion, and the edge count behind one that opens on each
// Y edge and on a timeout, and while resting or waiting. The state and outputs, and the
// code register, sit behind gates on that event clock that open only at the edges that
// can change them.

module hs_sequencer (
    input  logic       ckg,
    input  logic       rst_n,
    input  logic       y,
    input  logic       busy,
    output logic       sen,
    output logic       last,
    output logic       done,
    output logic       raw_valid,
    output logic       code_clk,
    output logic       raw_clk,
    output logic       count_clear,
    output logic       count_down,
    output logic [2:0] count
);

  // state[0] is high in ARMED and CONVERT, and state[1] in CONVERT and REST, so the
  // gate enables and SEN read single bits.
  typedef enum logic [1:0] {
    WAIT    = 2'b00,
    ARMED   = 2'b01,
    CONVERT = 2'b11,
    REST    = 2'b10
  } state_t;

  localparam logic [2:0] GRAY_0 = 3'b000;
  localparam logic [2:0] GRAY_1 = 3'b001;
  localparam logic [2:0] GRAY_6 = 3'b101;

  state_t     state;
  logic       y_fall;
  logic       y_last;
  logic       y_edge;
  logic       busy_fall;
  logic [2:0] edges;
  logic [2:0] elapsed;
  logic [2:0] isolated;
  logic       converting;
  logic       timeout;
  logic       status_change;
  logic       convert_clk;
  logic       event_clk;
  logic       status_clk;

  // Y sampler
  // Y moves just after a rising edge of CKG, so we take it half a period later, and
  // the rising-edge registers only see this copy. A clock-tree delay then cannot
  // put a Y edge in their setup and hold window.
  always_ff @(negedge ckg or negedge rst_n) begin
    if (!rst_n)
      y_fall <= 1'b0;
    else
      y_fall <= y;
  end

  assign y_edge     = y_fall ^ y_last;
  assign converting = state == CONVERT;
  assign timeout    = converting && elapsed == GRAY_0;

  // Clock gates
  hs_clock_gate convert_gate (
      .clk   (ckg),
      .enable(state[0] && (state[1] || y_edge)),
      .gated (convert_clk)
  );

  hs_clock_gate event_gate (
      .clk   (ckg),
      .enable(y_edge || timeout || !state[0]),
      .gated (event_clk)
  );

  // The state and the code register sit on gates below the event gate, so they add no
  // latch on CKG, and each of their enables only has to be steady while event_clk is low.
  // Their flip-flops capture about one gate delay after the event flip-flops launch, which
  // the clock-to-Q of y_last and edges and the logic behind them cover.
  hs_clock_gate status_gate (
      .clk   (event_clk),
      .enable(status_change),
      .gated (status_clk)
  );

  // The code register and RAW take two gates with one enable, because their ten flip-flops
  // on one gated net would pass the cells' fanout limit of 8 and bring a clock tree, whose
  // delay then needs hold cells on the period counter.
  hs_clock_gate code_gate (
      .clk   (event_clk),
      .enable(y_edge && converting && !timeout),
      .gated (code_clk)
  );

  hs_clock_gate raw_gate (
      .clk   (event_clk),
      .enable(y_edge && converting && !timeout),
      .gated (raw_clk)
  );

  // Once converting, the state and outputs only move on a timeout and on the seventh
  // and ninth edges.
  assign status_change = !converting || timeout || edges == GRAY_0 || edges == GRAY_6;

  // The count N reaches the adder and RAW only in a period with a Y edge, so they do
  // not switch on every period of a cycle, and it is zero in the others.
  assign isolated    = elapsed & {3{y_edge}};
  assign count       = binary(isolated);
  assign sen         = state[0];
  assign count_clear = edges == GRAY_1;
  assign count_down  = ~^edges;

  // BUSY sampler
  // BUSY is only read in WAIT, and the status gate is open there and in the period
  // before, so the falling edge of the gated clock samples it in time. It is masked
  // while armed and converting, when it toggles with every doubling.
  always_ff @(negedge status_clk or negedge rst_n) begin
    if (!rst_n)
      busy_fall <= 1'b1;
    else
      busy_fall <= busy && !state[0];
  end

  function automatic logic [2:0] binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] gray_step(input logic [2:0] gray);
    logic [2:0] value;
    value = binary(gray) + 3'd1;
    return value ^ (value >> 1);
  endfunction

  // Period counter
  // The count holds N in Gray code, so it restarts at 1 on each Y edge and a timeout
  // finds it at 0 (8 periods). It is held there until the first edge of the next
  // conversion, which keeps RAW_VALID low.
  always_ff @(posedge convert_clk or negedge rst_n) begin
    if (!rst_n)
      elapsed <= 3'd0;
    else if (!timeout)
      elapsed <= y_edge ? GRAY_1 : gray_step(elapsed);
  end

  // RAW_VALID
  // The count is 1 for exactly the period after each Y edge, and the edge count is
  // other than 1 from the second edge until the rest after the ninth. Every input of
  // the decode moves one way at a clock edge (a count reset to 1 only makes its
  // literals true, and the Gray edge count changes one bit a step), so it cannot
  // glitch. The edge count is set to 1 while resting and waiting rather than on the
  // arming edge, so it is steady while state[1] rises.
  assign raw_valid = state[1] && edges != GRAY_1 && elapsed == GRAY_1;

  // Edge count
  // The event gate opens at every rising edge that finds a Y edge, because y_edge is
  // in its enable, so y_last follows y_fall one period late as a free-running copy
  // would. In ARMED and CONVERT the gate opens on nothing else but a timeout, so the
  // blocks below need not test y_edge again.
  always_ff @(posedge event_clk or negedge rst_n) begin
    if (!rst_n) begin
      edges  <= 3'd0;
      y_last <= 1'b0;
    end else begin
      y_last <= y_fall;
      // The count of edges seen runs from 1 to 8 in Gray code, so the ninth edge finds
      // it at 0 and leaves it there until the channel rests.
      if (!state[0])
        edges <= GRAY_1;
      else if (converting && !timeout && edges != GRAY_0)
        edges <= gray_step(edges);
    end
  end

  // State and outputs
  always_ff @(posedge status_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      last  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (!busy_fall)
            state <= ARMED;
        end

        ARMED: begin
          done  <= 1'b0;
          state <= CONVERT;
        end

        CONVERT: begin
          // Watchdog: a cycle of eight periods or more abandons the conversion
          // with no DONE, so a lost edge cannot lock the channel.
          if (timeout) begin
            last  <= 1'b0;
            state <= REST;
          end else begin
            if (edges == GRAY_6)
              last <= 1'b1;
            if (edges == GRAY_0) begin
              done  <= 1'b1;
              last  <= 1'b0;
              state <= REST;
            end
          end
        end

        REST: state <= WAIT;

        default: state <= WAIT;
      endcase
    end
  end

endmodule
