hemistep-interpolator
=====================

.. |ci| replace:: CI run of commit 0556127

hemistep is the fine-time interpolator of one channel of a SPAD direct time-of-flight line sensor on
IHP SG13G2 (``sg13_lv`` devices at 1.2 V). It measures the time from a stop edge to the next edge of
the 200 MHz reference and resolves the 5 ns period to 8 bits (1 LSB = 19.53 ps), with no bias, no
calibration and no lookup table. It is a cyclic Nutt-method interpolator whose 2x time amplifier is
a pair of pulse-width doublers built on one bidirectional delay line each, so its gain is set by
symmetry and not by matching of a current or a capacitor. The same channel serves as Start and Stop
interpolator in the array, so its fixed offsets cancel.

Unless a table says otherwise, the figures below come from the |ci|, a ``.ci/run`` on a clean clone
with an empty HOME, trapezoidal integration at reltol = 1e-3, and every column says whether it was
simulated on the schematic, on the delay line extracted from its layout, or in the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt (1.2 V, 27 C)
     - From
   * - Resolution
     - 8 bits of 5 ns, 19.53 ps
     - design
   * - Fine-code error, four stops
     - 0.50 LSB (limit 6 LSB)
     - extracted line
   * - Energy, stop to re-arming
     - 41.61 pJ (limit 40 pJ, not met)
     - extracted line, routed logic
   * - Armed and waiting, a period
     - 0.133 pJ (27 uW at 200 MHz)
     - extracted line, routed logic
   * - Disabled current at 1.32 V, 105 C
     - 3.48 uA (limit 5 uA)
     - extracted line, routed logic
   * - Conversion, stop to re-arming
     - at most 47 periods, 34.5 on the longest of the four stops
     - extracted line
   * - Single-shot precision, Start and Stop pair
     - 22.1 ps rms (stretch limit 30 ps)
     - model
   * - DNL and INL over 256 codes
     - 0.44 and 0.98 LSB
     - model

Ports
-----

``hs_channel`` holds the analog blocks and ``rtl/hs_logic.sv`` the sequencer and code register.
In an array the two are placed side by side and joined by the six nets of the second table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, -40 to 105 C
   * - CLK
     - input
     - 200 MHz reference from a clock buffer
   * - EN
     - input
     - channel enable, asynchronous
   * - STOP
     - input
     - pulse from the SPAD front end, its rising edge is the event
   * - CODE[7:0]
     - output
     - fine code, valid while DONE is high
   * - DONE
     - output
     - high from the end of a conversion until the next accepted stop
   * - RAW[2:0]
     - output
     - N_i of the cycle just finished, valid while RAW_VALID is high
   * - RAW_VALID
     - output
     - one period high after each cycle

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Function
   * - CKG
     - channel to logic
     - gated clock, whole pulses only
   * - RSTB
     - channel to logic
     - reset, released on a rising CKG edge
   * - Y
     - channel to logic
     - synchronizer output, one edge a cycle
   * - BUSY
     - channel to logic
     - TA or TB, high while either doubler runs
   * - SEN
     - logic to channel
     - stop enable, arms the accept flip-flop
   * - LAST
     - logic to channel
     - raised after the seventh edge of Y, keeps the ninth residue from being doubled

On the routed logic CODE and RAW settle 0.23 ns (slow) and 0.10 ns (fast) after DONE and RAW_VALID
rise, so a readout takes them at the next rising CKG edge. Y and RSTB reach the logic 0.057 to
0.172 ns and 0.113 to 0.272 ns after CKG rises at the four corners, inside the 0.03 to 0.6 ns that
the flow's constraints give them.

Block diagram
-------------

::

 CLK ─> hs_clock_rx ─CKG─────────────┬────────────────────────────┐
 EN ──────┘   └─RSTB                 v                            v
 STOP ─> hs_pulse_former ─X─> hs_sync (TSPC, fall then rise) ─Y─> hs_logic (SystemVerilog)
          │  ^   ^                                                │  sequencer, 8-bit up/down counter
          R  TA  TB     X toggles on the accepted STOP and        ├─ SEN, LAST ──> hs_pulse_former
          v  │   │      on each fall of TB; R = X xor Y           ├─ CODE[7:0], DONE
     hs_doubler A   hs_doubler B <─ B_IN = TA and not R           └─ RAW[2:0], RAW_VALID

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - ``hs_delay_line``
     - 50 bidirectional stages of two tristate inverters with their enables at the rails, a dummy at
       each end, drawn in Magic as a unit array
   * - ``hs_doubler``
     - the line, its launch half cell, the DIR and DIRB drivers with an equalizer that shorts them
       when the front turns round, and an output buffer. OUT is high from IN rising until the front
       has returned
   * - ``hs_sync``
     - two TSPC flip-flops, the first on the falling edge, with a clear and keepers
   * - ``hs_pulse_former``
     - the accept flip-flop clocked by STOP, the X toggle, R = X xor Y and B's input gate
   * - ``hs_clock_rx``
     - clock receiver, EN flip-flop on the falling CLK edge, latch clock gate and reset flip-flop
   * - ``hs_logic``
     - sequencer, period counter and code register, clocked by need behind five latch clock gates,
       placed and routed by the kit's stock ORFS flow

Operation
---------

SEN arms the accept flip-flop. The first STOP edge toggles X, and Y follows X at the first rising
clock edge at least half a period later, so the residue R = X xor Y lasts half a period to one and a
half periods. Doubler A stretches R to twice its width. Doubler B starts at the clock-aligned edge of
Y and runs until A's pulse ends, so its output TB is again twice the residue long and starts on a
clock edge. The fall of TB toggles X and starts the next cycle. With N_i the periods between edges i
and i + 1 of Y, each cycle obeys

    N_i T = 2 r_i + r_(i+1)

where r_i is the i-th residue and T the period, and after eight cycles the code is

    CODE = sum over i = 1..8 of (-1)^(i-1) N_i 2^(8-i)   (mod 256)

The sum telescopes to 256 r_1 / T less the last residue, which is the quantization. The logic does
the sum once a cycle, so its code register takes 2 CODE + N_i in odd cycles and 2 CODE - N_i in even
ones. The ideal code falls by one for each LSB that the stop comes later in the period.

As an example, stop 0 of the channel bench in the |ci| arrives 0.087 of a period after a rising
clock edge at tt. It gives N = 3, 3, 3, 4, 4, 4, 3, 3 and

    CODE = 384 - 192 + 96 - 64 + 32 - 16 + 6 - 3 = 243

The logic raises LAST after the seventh edge of Y, and the pulse former holds A's input low from the
first falling clock edge after the eighth, so the ninth residue is never doubled and X toggles
exactly nine times. DONE rises one period after the ninth edge of Y, SEN falls with it and returns
the accept flip-flop and the synchronizer to rest, and SEN rises again two periods later once both
doublers are idle. A conversion takes at most 45 periods from its stop to DONE, 27 on average. A
stop 3 periods after EN rises is converted, and a second STOP inside a conversion or a STOP held
high across the re-arm changes nothing (stop 0 of the channel bench carries both).

Changes from the 0.35 um original
---------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - ``sg13_lv`` devices at 1.2 V in place of 0.35 um CMOS at 3.3 V
     - the sensor's process
   * - 200 MHz reference, 8 bits of 5 ns
     - a 19.5 ps LSB, close to the original 20 ps
   * - 50 bidirectional stages of two tristate inverters, enables at the rails
     - the drawn line holds 8.76 ns at ff_cold, and rail-side enables cut the error of period
       2 tau from 22 to 4.6 ps rms at ss_hot
   * - slow stages, with long data devices and every width three quarters of the first cell's
     - a doubling takes about 30 % less energy, because fewer cells load DIR and each carries less
       current
   * - devices laid across the row, each data gate contacted at the edge of its own node
     - a line node carries 2 fF of wiring and never crosses a cell, which keeps the gain sigma under
       its row on the extracted line
   * - DIR and DIRB shorted together when the front turns round, before their drivers take over
     - the reversal's nets cross mid-rail together, which cut the gain sigma at ss_hot from 0.51 %
       to 0.25 % and the doubling's fixed energy by a sixth
   * - eight doubling cycles, the ninth residue never doubled
     - a ninth doubling would toggle X a tenth time and start a conversion with no stop
   * - STOP taken by an accept flip-flop clocked by STOP
     - a second avalanche or a STOP already high at arming can't disturb a conversion
   * - EN sampled on the falling edge of the CLK pin ahead of the clock gate
     - only whole clock pulses reach the channel, for any EN phase
   * - synchronizer of two single-phase-latch flip-flops with a clear and keepers
     - nothing inside switches while X is steady, no node floats while the clock is gated off, and
       the first stage regenerates
   * - STOP gated by the retimed enable ahead of the accept flip-flop
     - a disabled channel does not switch on avalanches, and a STOP held high across a re-arm makes
       no edge
   * - logic clocked by need, behind latch clock gates
     - the first logic, all on CKG, cost 40.7 pJ a conversion on the kit's transistors
   * - Y captured on the falling clock edge inside the logic
     - a clock tree in the routed logic can't put an edge of Y in the counters' setup and hold window
   * - edge count in Gray code, RAW_VALID decoded from the period and edge counts
     - one register fewer, and the status gate no longer opens on the second edge of Y
   * - no clock tree on CKG, the code register on two gates of at most 8 flip-flops
     - the routed logic has no clock buffer and no hold cell on the free-running clock or the period
       counter
   * - SEN held low after a re-enable until both doublers are idle
     - a doubler still running after a short disable can't toggle X with no stop

Results at every corner
-----------------------

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C, and 105 C for the disabled current), with worst-case passives at ss and best-case at
ff. Every bench that contains the delay line simulates the line extracted from its layout by Magic
(capacitance only), the logic runs in d_cosim and, where it draws power or loads the channel, as its
routed netlist with the wiring of the flow's SPEF. The other analog blocks are their schematics.
All figures are from the |ci|.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Doubler gain, line fit over 2.5 to 7.5 ns
     - 1.98 to 2.02
     - extracted line
     - 2.0006
     - 2.0026
     - 2.0030
     - 2.0022
   * - Doubler residual after offset and gain
     - at most 15 ps rms
     - extracted line
     - 7.3
     - 8.4
     - 9.3
     - 5.1
   * - Line span
     - at least 7.5 ns at ff_cold
     - extracted line
     -
     -
     -
     - 8.76
   * - Doubler gain sigma over mean, 30 samples
     - at most 0.5 %
     - extracted line
     - 0.292 %
     - 0.366 %
     - 0.375 %
     - 0.203 %
   * - Fine-code error, four stops
     - at most 6 LSB
     - extracted line
     - 0.50
     - 0.57
     - 1.03
     - 1.13
   * - Fine-code error of the first stop after enable
     - at most 6 LSB
     - extracted line
     - 0.66
     - 0.76
     - 1.30
     - 0.69
   * - Good conversions of four stops, none extra
     - exactly 4
     - extracted line
     - 4
     - 4
     - 4
     - 4
   * - Energy per conversion, stop to re-arming
     - at most 40 pJ at tt
     - extracted line, routed logic
     - 41.61, not met
     -
     -
     -
   * - Disabled current at 1.32 V, 105 C
     - at most 5 uA
     - extracted line, routed logic
     -
     -
     -
     - 3.48
   * - Model against transistors, fine-code rms error
     - at most 1
     - model and extracted line
     - 0.256
     -
     -
     -
   * - Single-shot precision of a pair (stretch)
     - at most 30 ps
     - model
     - 22.09
     -
     -
     -
   * - Worst DNL over 256 codes (own row)
     - at most 1 LSB
     - model
     - 0.438
     -
     -
     -
   * - Synchronizer settled after the falling edge
     - at most 2300 ps
     - schematic
     - 583
     - 818
     - 1019
     - 269
   * - Narrowest CKG pulse over 16 EN phases
     - at least 2 ns
     - schematic
     - 2.475
     - 2.463
     - 2.459
     - 2.486

The logic's bench, reset test and flow pass (no failed check, no unknown output after reset, no
routing violation, setup slack 0.758 ns at slow and hold slack 0.039 ns at fast with a 5 % derate).
The project's own rows on port delays and power-up are listed with their figures in the README.

Runs outside CI, recorded in ``doc/runs.rst``, cover what CI's corners and stops leave out. On eight
fixed-seed mismatch samples at tt (``make mismatch``, commit a227862) every stop converted, with a
worst fine-code error of 2.313 LSB. Over the 32 stops of ``make sweep`` (commit 9318ca1) the worst
error after one common offset is 1.489 LSB, against the 3 LSB of the stretch row. At the crossed
corners with sf and fs, 1.08 V, every stop converted (fine-code error at most 2.138 LSB), but the
doubler's residual exceeds 15 ps at three of them (Known limitations).

Energy and current
------------------

The energy of a conversion is counted from the stop until SEN rises again and the channel is armed
for the next stop, on the channel's supply and the logic's over one window. The logic runs in
d_cosim inside the channel run and draws nothing there, so its routed netlist is run again on the
kit's transistors, driven with the channel run's own CKG, RSTB, Y and BUSY. Its pins and port wiring
load the channel's nets in the channel run, so no charge is counted on both supplies. The worst of
the four stops at tt is stop 1, 34.5 periods from the stop to re-arming.

.. list-table::
   :header-rows: 1

   * - Part
     - Energy at tt
   * - Channel, from the channel bench's supply
     - 19.51 pJ
   * - of which the clocked analog parts with the routed CKG load
     - about 4.8 pJ (139 fJ a period, clocked_energy bench, ``signoff sim`` on commit df500c4)
   * - of which the 16 doublings and the rest, by difference
     - about 14.7 pJ
   * - Routed logic with its wiring, on transistors
     - 22.10 pJ
   * - Whole channel
     - 41.61 pJ
   * - A period while armed and waiting for a stop, channel and logic
     - 0.133 pJ

A doubling costs 0.439 pJ and 0.079 pJ for each ns of its input (doubler bench at tt in the |ci|).
In a replay with each cell class on its own supply (the routed netlist of commit df500c4 over stop 1
of the channel run at tt of commit 11e21f0), the logic's 23 flip-flops took 9.7 pJ, its five clock
gates 5.0 pJ and its wiring 1.8 pJ of 22.1 pJ.

The disabled current at ff_cold, 1.32 V, 105 C with the clock running and a stop every 20 ns is
3.48 uA, of which the routed logic held in reset takes 2.04 uA and the analog blocks 1.43 uA. It
changes by 0.47 % between the last two 20 ns windows of the idle bench.

Precision and linearity from the model
--------------------------------------

``hemistep/model.py`` runs the cycle equations of the channel. A stop toggles X, and Y follows at
the first rising CKG edge at least half a period later. In each cycle A doubles AIN (R gated) to
G w + o + e(w), where e is the line's periodic error of period 2 tau in its first two harmonics, B
doubles BIN, which runs from the fall of R until A's pulse ends, in the same way, and the fall of TB
toggles X again. Every edge carries the delay of the gate that makes it and each doubler its delay
from IN to OUT, and each doubling collects the jitter of the cells that its front crosses, out and
back. The counts and the code follow as in the logic. A and B are the same drawn line, so one fit
serves both, and their errors are correlated through B's input, which is A's output less the
residue and the gates' delays.

The model bench takes every parameter at tt from block runs of its own, and the figures below are
from its run in the |ci|:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - From
   * - Doubler gain and offset
     - 2.0019, -0.468 ns
     - doubler sweep, 24 widths, extracted line
   * - Periodic error, period and rms
     - 503.0 ps, 7.10 ps (2.23 ps rms left after the fit)
     - doubler sweep, extracted line
   * - Doubler delay from IN to OUT
     - 742 ps
     - doubler sweep, extracted line
   * - Edge of Y to the toggle of X, beyond B's output width
     - 1250 ps
     - loop_delays deck and the doubler's delay, schematic gates
   * - Cell delay tau of the schematic cell with 2.04 fF of wiring
     - 282.8 ps, the centre of the period's search
     - delay cell chain, schematic
   * - Output noise of a stage at its switching point, 1 kHz to 100 GHz
     - 4.83 mV rms
     - ``.noise`` of one delay cell, schematic
   * - Jitter of one cell crossing, that noise over the edge's slope
     - 1.47 ps rms, an estimate
     - ``.noise`` and the chain's edges

The jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the stage is held at its switching point, where its gain and its noise are highest,
and the noise is divided by the slope of a real edge. We expect it to overstate the jitter, because
most of that noise lies below the bandwidth that a 70 ps edge can follow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
   * - Single-shot precision of a Start and Stop pair, 4000 random pairs of stop phases
     - 22.1 ps rms (stretch limit 30 ps)
   * - The same without jitter, quantization and periodic error alone
     - 14.0 ps rms
   * - One channel's error against the ideal, quantization included
     - 15.5 ps rms
   * - Worst DNL over the 256 codes, 16 phases a code
     - 0.44 LSB (own row, at most 1 LSB), no missing code
   * - Worst INL over the 256 codes, one offset removed
     - 0.98 LSB
   * - Correlation of A's and B's periodic errors over every cycle of the 256 phases
     - -0.29

The model's codes at the channel bench's four stop phases, beside the transistors' codes from the
model bench's own plain runs of the channel (no second STOP, no disable) in the same CI run:

.. list-table::
   :header-rows: 1

   * - Stop
     - Phase
     - Counts, transistors
     - Counts, model
     - Code, transistors
     - Code, model
   * - 0
     - 0.087
     - 3 3 3 4 4 4 3 3
     - 3 3 3 4 4 4 4 3
     - 243
     - 245
   * - 1
     - 0.705
     - 4 4 4 4 4 3 3 4
     - 4 4 4 4 4 3 3 3
     - 86
     - 87
   * - 2
     - 0.323
     - 3 4 3 4 4 3 3 3
     - 3 4 3 4 4 3 4 4
     - 183
     - 184
   * - 3
     - 0.941
     - 3 3 4 3 2 3 4 3
     - 3 3 4 3 3 4 3 4
     - 25
     - 26

The model's codes lie 1.25 LSB above the transistors' on average, an offset that the cycle
equations do not carry and that Start and Stop cancel. With each side's own offset removed, the
fine-code rms error is 0.307 LSB in the model and 0.434 LSB on the transistors, an agreement
of 0.256 against the row's 1.

Against the 32 stops of ``make sweep`` (``doc/runs.rst``, The sweep against the model) every model
code lies 1 or 2 LSB above the recorded one. With each side's offset removed the errors differ by
at most 0.656 LSB, and the largest is 1.046 LSB in the model against 1.489 LSB recorded.

.. image:: code_error.png
   :alt: Code error against stop phase, model and transistors

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
   * - One delay cell, drawn
     - 1.96 x 10.96 um, 21.5 um2
   * - One delay line, 50 cells, the far-end cell and two dummies
     - 1189 um2
   * - Logic, cells placed by the flow (its report in the |ci|)
     - 2301 um2, at 62 % utilization of its core
   * - Logic, die of the stock flow with its default margins
     - 96.9 x 96.9 um
   * - Synchronizer, pulse former, clock receiver and the doublers' periphery
     - not drawn

Plots
-----

Each plot is drawn by ``make plots`` (``hemistep/plots.py``) from the benches' output of the |ci|,
and names that run.

.. image:: doubler.png

.. image:: clock_gate.png

Layout
------

Delay line
~~~~~~~~~~
.. image:: hs_delay_line.png
   :alt: Left end of the drawn delay line, the dummy and the first five cells

``hs_delay_line`` is drawn by ``layout/hs_delay_line.tcl``, which ``make layout`` runs in Magic. It
draws each of the eight devices once from the kit's generators, places them into ``hs_delay_cell``,
and then sets 50 cells, the far-end cell and a dummy at each end in one row, every cell in the same
orientation. The devices lie across the row and the four stacks stand in one column, with the
forward inverter below the VDD rail and the reverse inverter above it, turned by 180 degrees. Each
data gate is contacted at the edge of its own node, so a line node is a single Metal1 strap at a
cell boundary and never crosses a cell. DIR and DIRB run along the row on Metal2, far apart. The
dummies hold A and DIR at VDD and B and DIRB at VSS, and load neither the line nor DIR and DIRB.
The picture above shows the left end of the row (``make picture``, from the GDS of ``make layout``).
The figures below are from the |ci|, on the line as Magic extracts it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - One cell
     - 1.96 x 10.96 um, 21.5 um2
   * - Whole line, 53 cells
     - 1189 um2
   * - Wiring of one line node, extracted
     - 2.04 fF, 0.21 fF of it to each neighbouring node
   * - Wiring of DIR and DIRB, extracted
     - 43 fF and 45 fF, 2.5 fF between them
   * - DRC, KLayout deck of the kit
     - no violation
   * - LVS, Magic and netgen
     - 424 devices and 6 ports match


Magic extracts capacitance only, so the wires carry no resistance in any bench. The schematic of
the line carries no wire loads, and every bench of the channel simulates the extracted line.

Logic
~~~~~
``hs_logic`` is placed and routed by the stock ORFS flow on the kit's cells (``make flow``, with
``flow/config.mk`` and ``flow/constraint.sdc``). The flow builds no clock tree on CKG, gives no branch
an insertion delay, and buffers no port, because every buffer on a free-running clock or a port
toggles with it. A gated clock would get a tree only where its sinks pass the cells' fanout limit
of 8, and none does, because the code register takes two gates. The constraints give Y and RSTB
input delays of 0.03 to 0.6 ns after CKG rises at the logic's pin, which the channel bench
measures at every corner, declare BUSY asynchronous, and require SEN and LAST 0.3 ns before the
falling CKG edge, when the pulse former reads them. The flow bench times the routed netlist with
its SPEF at the kit's slow and fast Liberty, one at a time, with a 5 % derate. The figures below
are from the |ci|.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 152, of them 23 flip-flops, 5 clock gates, 9 buffers and 2 hold cells
   * - Wiring, all nets, from the SPEF
     - 408 fF
   * - CKG load at the logic's pin, typical
     - 18.5 fF (3.7 fF of wire)
   * - CODE settled after DONE rises, slow and fast
     - 0.23 ns and 0.10 ns
   * - RAW settled after RAW_VALID rises, slow and fast
     - 0.004 ns and 0.019 ns

CPU time of the benches
-----------------------

One thread per ngspice run on 8 cores, from the |ci|, during which another job of three to four
ngspice runs shared the machine. Where a deck prints no time, the wall time between its deck and
its log is given. The CPU time of a run grows with the machine's load by up to a quarter, and more
where runs outnumber the cores (``doc/design_notes.rst``, CPU time of CI).

.. list-table::
   :header-rows: 1

   * - Bench
     - What one run simulates
     - Time of one run
   * - doubler
     - 24 widths and the 12 ns span pulse, 344 ns
     - 141 to 186 s of wall time
   * - doubler_mc
     - one mismatch sample, 48 ns (30 samples at each corner)
     - 17 to 35 s of wall time
   * - doubler_pair
     - the doubler_mc deck on nominal devices
     - 22 to 27 s of wall time
   * - channel
     - four stops one after another, 240 to 300 ns each, 100 ps step cap, KLU
     - 286 to 514 CPU seconds a stop
   * - channel, logic at tt
     - the routed logic from two periods before EN over each stop's run, beside the next stop
     - 327 to 450 CPU seconds a stop
   * - model
     - ``.noise`` and the edges of one delay cell, one cycle of the loop's gates, the doubler sweep,
       and four plain channel runs at tt, then the model
     - 11, 25, 117 and 1285 CPU seconds, about 24 CPU minutes in all
   * - model_blocks
     - the model bench without the channel runs
     - 149 CPU seconds
   * - idle
     - 80 ns disabled, logic in reset, 20 ps steps, KLU
     - 340 s of wall time
   * - sync
     - 12 bisection runs and 31 steps of 1 ps, 7 ns each
     - 81 to 123 s of wall time
   * - clock_gate
     - 16 enable phases, 266 ns
     - 102 to 106 s of wall time
   * - powerup
     - the clock receiver from its worst power-up state, 26 ns
     - 7 to 10 s of wall time
   * - logic
     - Verilator build and 522 cases
     - about 13 s, mostly the build
   * - reset
     - Icarus compile and 34 periods from power-up through a reset
     - under 0.1 s
   * - flow
     - ``make flow routed`` on two threads, then the flow bench
     - about 75 s, and 2 s for the bench
   * - port_setup (``make setup``, not in CI)
     - 23 transients of 9.5 to 27 ns, bisections of SEN and LAST
     - 149 to 203 CPU seconds a corner

The faults add the model_blocks bench under the planted line (154 s for the three faults together in
that run), and the layout, DRC, LVS and extraction of the line take under 20 s.

Known limitations
-----------------

- After power-up each delay line settles through fronts that can take two passes of the line
  (41.5 ns at ss_hot), and BUSY keeps SEN low until they have died out. EN must come after that for
  the first stop to be converted 3 periods later.
- The clock receiver's EN flip-flop has no reset, so it can come up enabled, with RSTB released, and
  pass one CKG pulse until the first falling CLK edge. The powerup bench starts from that state with
  the CLK pin high. The pulse ends 0.09 to 0.22 ns after that edge and RSTB falls 0.26 to 0.65 ns
  after it at the four corners, and neither moves again while EN stays low (|ci|). If the pulse
  rises during the supply ramp, the logic can take it as one clock edge out of reset, so its
  outputs, DONE and RAW_VALID among them, can hold any value until RSTB falls. The reset test shows
  every output defined 1 ns after RSTB falls, whatever the registers held.
- Counted to re-arming on the routed logic, the energy row is missed, and the logic takes about
  22 pJ against its 17.5 pJ budget.
- At ss_cold the pulse former needs SEN 0.313 ns before the falling CKG edge, 13 ps more than the
  0.3 ns output delay that ``flow/constraint.sdc`` gives the logic (``make setup``, in
  ``doc/design_notes.rst``, Setup of SEN and LAST at the pulse former). The routed logic has SEN
  1.06 ns ahead of the edge at slow, so only the constraint's margin is short.
- The flow's SPEF is extracted with the kit's one set of RC rules, at nominal wiring, and the flow
  bench times the slow and the fast corner on it.
- At the crossed corners sf, 1.08 V, 105 C, fs, 1.08 V, 105 C and fs, 1.08 V, -40 C the doubler's
  residual is 17.0, 18.9 and 23.5 ps on the extracted line, over the 15 ps of the project's own row
  (``doc/runs.rst``).
- The stage budgets of 2 % fall-edge sigma(tau)/tau at ss_cold and 12 fF on a line node were last
  measured on the first cut (2.3 % and 12.4 fF), not on the drawn cell.
- The four stop phases of a run read a 3 % high loop gain as only 1.6 LSB, so that case is a listed
  miss of the tests.
- A code's last LSB follows the simulator's time points, because the last counts carry the first
  residue amplified 64 and 128 times. Runs that differ only in EN's time or in the step cap read
  codes 1 LSB apart on some stops (``doc/design_notes.rst``, Time step cap of the channel and logic
  runs).
- The model's jitter is an upper estimate from ``.noise`` at a stage's switching point, and the
  model is fitted and checked at tt only. Its codes lie 1 to 2 LSB above the transistors', an offset
  that the cycle equations do not carry (the synchronizer's aperture among it) and that Start and
  Stop cancel.
- signoff's ``spec/table.md`` labels the rows "met on the schematic", although every bench that holds
  the delay line simulates it as Magic extracts it.
