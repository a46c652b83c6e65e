Design notes
============

Figures in these notes are from the schematic, from runs of the named bench at the named corner on
2026-12-20, with gear integration at reltol = 1e-4 unless the note says otherwise. The figures of the
current design are the CI run's, in ``README.md``.

Delay cell rise slower than fall
--------------------------------

With equal lengths (0.3 um) and PMOS twice the NMOS width, a stage rose in 354 ps and fell in 276 ps
at ss_cold, because the series PMOS pair is weak. The data PMOS now has L = 0.19 um against 0.4 um for
the data NMOS, which brings rise and fall within 1 to 5 % at every corner.

Line node load at the limit
---------------------------

Enable devices of 0.6/1.2 um put 12.0 fF on a line node before any wire, because their drains sit on
the node in the first cell. Trimming the enables to 0.6/0.9 um gave 11.4 fF plus the 0.5 fF wire
estimate. With the enables later moved to the rails (below), the node reads 12.4 fF in mid-transition
and 14.0 fF settled high at tt, so the 12 fF node budget is missed by the settled figure.

Enable in series raised the fall-edge sigma
-------------------------------------------

A 0.4 um enable NMOS in series with the data NMOS raised the fall-edge sigma(tau)/tau to 2.8 % at
ss_cold. At 0.6 um it is 2.3 %, and 2.28 % in the final cell over 16 seeds. This is still above the
2 % budget per direction, while the rising edge is at 1.3 % and the gain sigma over mean is 0.34 %
(8 seeds at tt) against its 0.5 % row. Longer data NMOS devices are the next step.

Doubler bench read the wrong pulses
-----------------------------------

After the supply ramp the line settles through reverse fronts, which can take up to N tau. With
mismatch, OUT was still high at 8.6 ns at tt, so every width index slipped by one and the gain read
anywhere from -0.4 to 1.4. The first pulse now comes at 24 ns and every measure starts at 23 ns.

Doubler periodic error of period 2 tau
--------------------------------------

With the enable devices next to the output in each tristate, the doubler's residual was 22.2 ps rms
at ss_hot and 15.6 ps at ss_cold, over the 15 ps row. The error repeats every 2 tau and depends on
whether the front node is rising or falling at the reversal. On a 24-cell line at ss_hot, half of it
came from DIR falling about 45 ps before DIRB rises (ideal complementary drive cut it from 27.7 to
13.4 ps), and half from the cell itself. Moving the enables to the rails, with the data devices on the
output, took the full bench to 4.6 ps at ss_hot and 8.7 ps at ss_cold. Three attempts were recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - enables next to the output
     - 10.8
     - 22.2
     - 15.6
     - 8.0
   * - enables at the rails (kept)
     - 4.25
     - 4.56
     - 8.67
     - 3.23
   * - the same with a cross-coupled DIR/DIRB pair
     - 5.83
     - 4.77
     - 10.16
     - 4.96
   * - the same with DIR drivers and predrivers doubled
     -
     - 11.16
     - 8.45
     -

Residual in ps rms, doubler bench on the schematic, one run per corner with gear integration and
reltol = 1e-4. The cross-coupled pair fixed a 24-cell test line but not the 68-cell line, which
carries three times the DIR load, so DIR changes are judged on the full line only. A faster DIR edge
makes ss_hot worse, so the final drivers stay at 4/8 um. With mismatch on, the ss_cold residual is
still about 20 ps (seeds 1 and 2). The row is judged on the nominal circuit, but this is the error
that the model will have to carry.

Channel bench too slow
----------------------

One 45 ns stretch of the channel took 6.4 CPU minutes with gear integration at reltol = 1e-4, with
28 % of time points rejected, so a four-stop run would have taken over two CPU hours. The device
evaluation is 87 % of the time, so a faster matrix solver does not help. Trapezoidal integration at
reltol = 1e-3 took the same stretch to 1.9 minutes, and moved the doubler's gain by 0.035 % and its
residual by under 1 ps at tt and ss_hot. Every bench now runs that way, and the four stops run in
four parallel processes.

Channel run ended before DONE
-----------------------------

The first channel runs ended a fixed number of periods after the conversion that the cycle model
predicted. The transistor channel's residues are longer by the synchronizer and gate delays, so one
conversion took 28 periods against 20 predicted and never reached DONE. A run may now last 48 periods
after its stop, which covers the longest conversion of 45 periods, and it ends eight periods after
DONE.

Stops missed after power-up
---------------------------

With EN rising 12 ns after the supply ramp, two of the four stops at tt and at ss_hot were never
converted in a channel run with trapezoidal integration at reltol = 1e-3. After power-up each line
settles through fronts that start in its middle and take up to two passes of N tau to die out, so TA
and TB were still pulsing at 26 ns. BUSY held SEN low, as it should after a re-enable, and the stop
3 periods after EN came before SEN. The bench now raises EN 57 ns after the ramp, longer than two
passes of the line at ss_hot.

Idle bench stalled in the supply ramp
-------------------------------------

With ``uic``, the idle bench started every node at 0 V but the TSPC nodes at mid-rail, above the
ramping supply, and ngspice stopped with a time step too small on the clock nodes at ff and 105 C,
with trapezoidal and with gear integration. The bench now computes its operating point with the TSPC
nodes held at mid-rail and the supply at 0 V, then ramps the supply, and reads 3.36 uA.

Synchronizer settles slowly at ss_cold
--------------------------------------

With 0.5 um keeper devices the first TSPC stage took 1615 ps to settle at ss_cold for X at the
nearest 1 ps step to the switch-over point. The keeper's loop gain was too low to regenerate
quickly. Keeper length was cut to 0.25 um, which halved the tail (816 ps) and still loses to the
stage drivers.

TSPC clock-to-Q over budget at ss
---------------------------------

The first flip-flop sizes gave 215 to 270 ps clock-to-Q at ss. Wider stage-2 and stage-3 stacks and a
stronger output inverter brought Y rising to 145 ps. Q falling is still about 200 ps, and the
falling-edge flip-flop 240 to 280 ps, because its PMOS-clocked evaluation starts late. This only adds
a fixed amount to the synchronizer delay, which the Nutt method cancels, so it is left open.

Doubler A's input narrower than the residue
-------------------------------------------

An ``and3`` gating R with SEN, RSTB and HOLD made AIN 50 ps narrower than R, because the rise and fall
paths through a three-input stack differ. SEN, RSTB and HOLD are now combined first, and R is gated in
an ``and2``, which cut the difference to 25 ps at tt.

EN sampled by a regenerating flip-flop
--------------------------------------

A plain latch, transparent while CLK is low, leaves the latched EN at mid-rail when EN falls at the
rising CLK edge, and the gated clock pulse is then shortened. EN is sampled instead by a falling-edge
TSPC flip-flop clocked by the CLK pin, whose keepers resolve a late EN well inside the low half.
This came from analysis of the latch, not from a failed simulation.

Runt read during the supply ramp
--------------------------------

The clock_gate script read the bump on CKG during the supply ramp as a runt pulse. It now skips
the data until VDD has reached 99 % of its final value.

Included decks and title lines
------------------------------

A deck that is included into a run deck loses its title line's special meaning, so a plain title was
parsed as an element. Every bench title now starts with ``*``.

ngspice control blocks
----------------------

In a ``.control`` block, ``>`` inside ``let`` is read as output redirection, which silently broke the
sync bench's bisection. The benches use ``gt``, ``lt`` and ``le``. Loop variables were also lost when
``destroy all`` dropped each run's plot, so loop state is kept in the const plot.

Logic library name
------------------

ngspice's vlnggen script names its output after the first ``.v`` source, so with only ``.sv``
sources it wrote a hidden file named ``.so``. The build now runs vlnggen in a folder of its own and
renames the library. vlnggen always exits 0, so the build checks that the library exists.

Gain sigma over the row at ss_hot
---------------------------------

The gain sigma row now holds at every corner. On the first cut, ``doubler_mc`` with 30 samples read
0.316 % at tt, 0.506 % at ss_hot, 0.439 % at ss_cold and 0.252 % at ff_cold (trapezoidal
integration, reltol = 1e-3), so ss_hot missed the 0.5 % row. Four changes were tried at ss_hot,
each against the first cut on the same seeds:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Seeds
     - First cut
     - Attempt
   * - enables twice as wide
     - 18
     - 0.524 %
     - 0.495 %
   * - data NMOS 0.5/0.5 um in place of 0.4/0.4 um
     - 12
     - 0.508 %
     - 0.395 %
   * - the gain as a line fit over eight widths in place of two
     - 10
     - 0.559 %
     - 0.431 %
   * - DIR and DIRB sharing their charge when the front turns round (kept)
     - 30
     - 0.506 %
     - 0.246 %

The enables hardly matter, and the two-point slope reads part of the periodic error as gain. The
charge sharing, made for energy (below), gave the largest cut. We think the reason is that DIR and
DIRB now cross mid-rail together whatever the mismatch of their drivers, but no run has separated
that from the other effects of the new driver. The larger data NMOS with the charge sharing gave
0.240 %, but it raised the residual to 10.0 ps at tt and 11.5 ps at ss_cold, so it was not kept. The
bench still takes the gain from two widths, as the plan has it.

Doubling energy
---------------

A doubling cost 0.744 pJ fixed and 0.117 pJ per ns of residue at tt on the first cut, from the
doubler bench's line fit of each pulse's energy against its width. The fixed part is mostly DIR and
DIRB, about 0.25 pF each. The changes below were measured on the doubler bench at tt, and the
charge sharing also at the crossed corners (1.08 V, 105 C and -40 C, sf and fs).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cells
     - Fixed at tt (pJ)
     - Residual at tt (ps)
     - Residual at sf and fs (ps)
   * - first cut
     - 68
     - 0.744
     - 6.3
     - 16.2 and 9.5 at 105 C, on 64 cells
   * - enable PMOS 0.6 um in place of 0.9 um
     - 68
     - 0.661
     - 13.5
     -
   * - DIR drivers halved
     - 68
     - 0.684
     - 7.1
     -
   * - sharing at both edges of IN for about 230 ps, drivers halved
     - 64
     - 0.537
     - 4.2
     - 21.1 to 30.2
   * - the same with a window twice as long
     - 68
     - 0.511
     - 7.3
     -
   * - sharing at the rising edge of IN only
     - 64
     -
     -
     - 24.9 and 22.8 at 105 C
   * - sharing when IN falls, drivers switched at once when it rises
     - 64
     - 0.757
     - 18.6
     - 14.2 to 27.1
   * - sharing for about 140 ps when IN falls (kept)
     - 64
     - 0.616
     - 4.7
     - 12.0 to 15.4

A narrower enable PMOS slows every rising edge, and the rise and fall delays no longer match, which
doubles the error of period 2 tau. Sharing at both edges saved the most, but a window of 230 ps at
the rising edge of IN, when the line is at rest, made the error at the skewed corners two to three
times larger. The attempt that switched the forward drivers at once made DIR fall 29 ps before DIRB
rose at the reversal, and the residual rose to 18.6 ps at tt. In the kept driver the delay from a to
ad is two small inverters. When IN falls, eq opens for about 140 ps and DIR and DIRB cross mid-rail
within 1 ps of each other. When IN rises, eq stays under 0.3 V, so the launch is driven as in the
first cut. Its residual is 4.7, 6.7, 6.1 and 4.9 ps at tt, ss_hot, ss_cold and ff_cold. At the
crossed corners it is 15.4 ps at sf, 1.08 V, 105 C and 15.1 ps at fs, 1.08 V, -40 C, over the 15 ps
of the row, where the first cut read 16.2 ps at sf, 1.08 V, 105 C. The 68-cell figures are from the
68-cell line, before it was shortened (below).

Line shortened to 64 cells
--------------------------

With 68 cells the line held 9.26 ns at ff_cold, where the longest residue is about 7.6 ns. With 64
cells it holds 8.74 ns, still over the 8.4 ns that the plan asks for, and the DIR load and the CPU
time of each run fall by 6 %.
