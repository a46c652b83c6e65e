Design notes
============

A hemistep channel finds where a stop falls in the 5 ns reference period and resolves it to 8 bits
by the cyclic Nutt method. The clock receiver gates the 200 MHz reference into CKG and retimes EN
into RSTB. The pulse former accepts the stop and forms the residue R = X xor Y, the synchronizer
makes Y from X on CKG, and two pulse-width doublers, each on a delay line of its own, stretch the
residue to twice its width. The logic counts the periods between edges of Y and builds the code.
Every bench that contains the delay line simulates it as Magic extracts it, and the logic runs on
transistors as the ORFS flow routes it, with its wiring. Today's figures are those of the CI run of
commit 0556127 in ``README.md``.

Delay line and doubler
----------------------

Each doubler (``cells/hs_doubler.spice``) drives one line of 50 bidirectional cells. A cell is two
tristate inverters, one from A to B while DIR is high and one from B to A while DIRB is high, with
the enable devices at the rails and the data devices on the output. The data NMOS is 0.3/0.5 um and
the data PMOS 0.75/0.24 um, and the enables are 0.45 um (NMOS) and 0.68 um (PMOS) wide at 0.13 um.
A far-end cell drives FAR back to its rest level while DIR is low, and a dummy stands at each end,
loading neither the line nor DIR and DIRB.

While IN is high, DIR is high and a half cell at START launches a front along the line. When IN
falls the line turns round, and the front comes back to START in the time it took to go out. START,
buffered to OUT, is therefore high for twice the width of IN, and a 3 ns residue comes out as a 6 ns
pulse. At the reversal the 2/4 um drivers of DIR and DIRB turn off, and a transmission gate shorts
the two nets for about 140 ps at tt, so that they cross mid-rail together before the drivers take
over. The extracted line holds 8.76 ns at ff_cold against the 7.5 ns span row (CI run of commit
25d729f).

Delay cell rise slower than fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal lengths (0.3 um) and PMOS twice the NMOS width, a stage rose in 354 ps and fell in 276 ps
at ss_cold, because the series PMOS pair is weak. The data PMOS was given L = 0.19 um against 0.4 um
for the data NMOS, which brought rise and fall within 1 to 5 % at every corner. The slower cell of
today keeps that balance with 0.24 um against 0.5 um (Line slowed for energy).

Line node load at the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Enable devices of 0.6/1.2 um put 12.0 fF on a line node before any wire, because their drains sit on
the node in the first cell. Trimming the enables to 0.6/0.9 um gave 11.4 fF plus the 0.5 fF wire
estimate. With the enables later moved to the rails (Doubler periodic error of period 2 tau), the
node reads 12.4 fF in mid-transition and 14.0 fF settled high at tt, and the settled figure misses
the 12 fF node budget. The node load has not been measured on the drawn cell, whose wiring
is given under Line nodes without crossing tracks.

Enable in series raised the fall-edge sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.4 um enable NMOS in series with the data NMOS raised the fall-edge sigma(tau)/tau to 2.8 % at
ss_cold. At 0.6 um it is 2.3 %, and 2.28 % in the final cell of the first cut over 16 seeds. This is
still above the 2 % budget per direction, while the rising edge is at 1.3 % and the gain sigma over
mean is 0.34 % (8 seeds at tt) against its 0.5 % row. The data NMOS of today's cell is longer
(0.3/0.5 um in place of 0.4/0.4 um), but sigma(tau)/tau has not been measured on it or on the drawn
cell.

Doubler periodic error of period 2 tau
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the enable devices next to the output in each tristate, the doubler's residual was 22.2 ps rms
at ss_hot and 15.6 ps at ss_cold, over the 15 ps row. The error repeats every 2 tau and depends on
whether the front node is rising or falling at the reversal. On a 24-cell line at ss_hot, half of it
came from DIR falling about 45 ps before DIRB rises (ideal complementary drive cut it from 27.7 to
13.4 ps), and half from the cell itself. Moving the enables to the rails, with the data devices on
the output, took the full bench to 4.6 ps at ss_hot and 8.7 ps at ss_cold. Three attempts were
recorded:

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
carries three times the DIR load, and DIR changes are judged on the full line only. A faster DIR
edge makes ss_hot worse, and the drivers stayed at 4/8 um then. They were halved to 2/4 um later,
when DIR and DIRB began to share their charge at the reversal (Doubling energy). With mismatch on,
the ss_cold residual was still about 20 ps (seeds 1 and 2). The row is judged on the nominal
circuit, but this is the error that the model will have to carry.

Gain sigma over the row at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first cut, ``doubler_mc`` with 30 samples read 0.316 % at tt, 0.506 % at ss_hot, 0.439 % at
ss_cold and 0.252 % at ff_cold (trapezoidal integration, reltol = 1e-3), and ss_hot missed the 0.5 %
row. Four changes were tried at ss_hot, each against the first cut on the same seeds:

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
charge sharing, made for energy (Doubling energy), gave the largest cut. We think the reason is that
DIR and DIRB now cross mid-rail together whatever the mismatch of their drivers, but no run has
separated that from the other effects of the new driver. The larger data NMOS with the charge
sharing gave 0.240 %, but it was not kept, because it raised the residual to 10.0 ps at tt and 11.5
ps at ss_cold. The bench still takes each sample's gain from a 2.5 ns and a 7.5 ns pulse. With the
charge sharing the row held at every corner, and it holds on the drawn line too (Line nodes without
crossing tracks).

Doubling energy
~~~~~~~~~~~~~~~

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
within 1 ps of each other. When IN rises, eq stays under 0.3 V, and the launch is driven as in the
first cut. Its residual is 4.7, 6.7, 6.1 and 4.9 ps at tt, ss_hot, ss_cold and ff_cold. At the
crossed corners it is 15.4 ps at sf, 1.08 V, 105 C and 15.1 ps at fs, 1.08 V, -40 C, over the 15 ps
of the row, where the first cut read 16.2 ps at sf, 1.08 V, 105 C. The 68-cell figures are from the
68-cell line, before it was shortened (Line length).

Line length
~~~~~~~~~~~

The first cut had 68 cells, which held 9.26 ns at ff_cold, where the longest residue is about
7.6 ns. With 64 cells the line held 8.74 ns, still over the 8.4 ns of row 9 of the design review,
and the DIR load and the CPU time of each run fell by 6 %. The slower cell made for energy then
needed only 48 cells (Line slowed for energy). Extraction made each stage slower, and the first
drawn line had 36 cells (Line shortened to 36 cells after extraction). The cell drawn now has
lighter nodes, and the line has 50 cells (Line nodes without crossing tracks).

Line slowed for energy
~~~~~~~~~~~~~~~~~~~~~~

With the logic on transistors the energy row was missed by 6 pJ, and the doublings were the largest
part of the channel's 25.5 pJ. The energy per ns of residue goes with the current of the data
devices, and the fixed part of a doubling with the enable gates on DIR and DIRB, so a slower cell
needs fewer cells and less of both. We tried two slower cells on the schematic, with ``signoff sim``
runs of the doubler bench on working copies of the cells, the first at tt and ff_cold and the kept
one at every corner (its cells are those of commit 89370aa). The cell column gives W/L in um of the
data NMOS and data PMOS, then the widths of the enable NMOS and PMOS (L = 0.13 um). The residual is
at tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cells
     - Fixed at tt (pJ)
     - Per ns at tt (pJ)
     - Residual (ps)
     - Span at ff_cold (ns)
   * - 0.4/0.4, 1.0/0.19, 0.6, 0.9
     - 64
     - 0.616
     - 0.117
     - 4.7, 6.7, 6.1, 4.9
     - 8.67
   * - 0.4/0.5, 1.0/0.24, 0.6, 0.9
     - 48
     - 0.510
     - 0.104
     - 6.7 at tt, 4.8 at ff_cold
     - 8.44
   * - 0.3/0.5, 0.75/0.24, 0.45, 0.68 (kept)
     - 48
     - 0.442
     - 0.079
     - 7.2, 8.5, 7.9, 4.2
     - 8.48

Longer data devices alone made tau 30 % longer but cut the energy per ns by only 11 %, because their
gates load the nodes more. Scaling every width by three quarters as well keeps the ratio of enable
to data device, and with it the balance of rise and fall. On 30 samples of doubler_mc in the CI run
of commit 13bd003 the kept cell's gain sigma over mean is 0.360 % at ss_cold and 0.339 % at ss_hot,
against 0.295 % and 0.246 % before. The worst stop of the channel bench at tt went from 25.5 to 19.5
pJ without the logic (``signoff sim`` of the channel at tt on commit 89370aa). The price is at the
crossed corners, where the residual reads 17.3 ps at sf, 1.08 V, 105 C and 21.3 ps at fs, 1.08 V,
-40 C, against 15.4 and 15.1 ps before.

Doubler bench read the wrong pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the supply ramp the line settles through reverse fronts, which can take up to N tau. With
mismatch, OUT was still high at 8.6 ns at tt. Every width index slipped by one, and the gain read
anywhere from -0.4 to 1.4. The first pulse now comes at 24 ns and every measure starts at 23 ns.

Drawn delay line
----------------

``layout/hs_delay_line.tcl`` draws the line in Magic from the kit's device generators (``make
layout``). Every device lies across the row, with its channel width along x, and the four stacks of
a cell stand in one column, 1.96 um wide and 10.96 um tall. The forward inverter fills the lower
half, the well tap and VDD the middle, and the reverse inverter the upper half, which is the lower
half turned by 180 degrees. Each data gate is contacted at the edge of its own node and each data
drain row runs across to the other edge, so A and B never cross. A line node is one Metal1 strap at
the left edge of a cell with the four B stubs of the cell before it jumpered on. DIR and DIRB each
run on two Metal2 tracks along the row, one per row of their enable gates, joined by a single Metal3
riser near the start of the line. The 50 cells, the far-end cell and a dummy at each end stand in
one row, every cell in the same orientation. Magic extracts capacitance only, and the wires carry no
resistance in any bench.

DIR and DIRB coupled on Metal2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn line ran DIR and DIRB as Metal2 tracks 0.21 um apart over the whole 238 um row.
The extraction gave 66.9 fF between them, and they swing in opposite directions at every reversal.
They were moved to Metal3 over the PMOS and NMOS rows, about 3 um apart, and reached the enable
gates through short Metal2 tracks and Metal3 risers. On the 36-cell line below each strap then
carried 56 fF (DIR) and 67 fF (DIRB) in all, 17 fF of it between them, against the 18 fF that the
schematic's 0.5 fF a cell had assumed. The cell drawn now runs them on Metal2 tracks far apart, and
over 50 cells they carry 43 fF and 45 fF (Line nodes without crossing tracks).

Line shortened to 36 cells after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted 48-cell line the doubler bench read a fixed energy of 0.545 pJ a doubling at tt
against 0.442 pJ on the schematic, which would have taken the channel past the 40 pJ row, and a span
of 11.52 ns at ff_cold against 8.48 ns. Each line node carried about 5.5 fF of wiring, 3.2 fF of it
to the two nodes beside it, which switch the other way, and the extracted stage was about 36 %
slower. The energy per ns of residue did not move (0.0785 against 0.079 pJ), because a slower stage
also switches fewer nodes a ns. The line then got 36 cells, which held 8.72 ns at ff_cold with that
wiring. On the second layout of that cell a doubling took 0.469 pJ fixed and 0.078 pJ per ns at tt,
and the residual after gain removal was 5.1 ps at tt (``signoff sim`` of the doubler on the
extracted line).

Gain sigma over the row on the extracted line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first drawn line the doubler_mc bench read a gain sigma over mean of 0.630 % at ss_cold
against 0.5 %, where the same 36-cell schematic without wire loads reads 0.415 %. The A and B tracks
of a cell ran side by side and coupled 1.6 fF between neighbouring nodes. They were moved to the top
and bottom tracks with DIR and DIRB between them, and the gate bars moved 0.12 um further from the
drain straps, which cut that coupling to 0.67 fF and the node's wiring to 4.1 fF. The row still
missed at the slow corners. Each figure below is from ``signoff sim`` of doubler_mc with 30 samples,
or from the same 30 sample decks run again with the one change named.

.. list-table::
   :header-rows: 1

   * - Line
     - Gain sigma over mean at ss_cold
   * - 36-cell schematic, no wire loads
     - 0.415 % (0.418 % on a second seed)
   * - first layout, A and B tracks side by side
     - 0.630 %
   * - first layout, node-to-node coupling moved to ground
     - 0.516 %
   * - second layout
     - 0.537 % (0.512 % on a second seed), 0.565 % at ss_hot
   * - second layout, node-to-DIR coupling moved to ground
     - 0.529 %
   * - second layout, enable NMOS 0.6 um wide
     - 0.529 %
   * - second layout, DIR and DIRB drivers twice as wide
     - 0.558 %
   * - second layout, data PMOS 1.0 um wide
     - 0.576 %
   * - second layout, data PMOS 0.6 um wide
     - 0.554 %
   * - second layout, data NMOS 0.45/0.75 um
     - 0.511 %
   * - second layout, data NMOS 0.4 um wide
     - 0.482 %
   * - second layout, data NMOS 0.5 um wide
     - 0.457 %

Every fF of wiring on a line node raised the gain sigma over mean by about 0.018 percentage points,
and coupling to a node that switches the other way counted about twice. A wider data NMOS helps, but
at 0.4 um it raised the energy per ns at tt from 0.078 to 0.087 pJ, about 1 pJ a conversion, and the
residual at tt from 5.1 to 9.6 ps, because the fall then outruns the rise. With the data PMOS at
0.6 um to match, the residual at tt reached 16.1 ps. The remaining lever was the node's wiring
itself, about 2.5 fF to fixed nets and 1.3 fF to its neighbours.

Line nodes without crossing tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell that stood its devices along the row kept the data devices beside the drain straps, so
every line node crossed the cell twice on Metal2 to reach its own data gates. That gave each node
about 4.1 fF of wiring, 0.67 fF of it to each neighbouring node, and the gain sigma missed its row
at the slow corners (Gain sigma over the row on the extracted line). A cell whose data devices lie
across the row, with each gate contacted at the drain strap of its own node, needs no crossing
tracks at all, and that is the cell drawn now. We reached it in the steps below, each extracted on
the 36-cell line with ``signoff run --only lvs,pex``:

.. list-table::
   :header-rows: 1

   * - Layout
     - Node wiring (fF)
     - To each neighbour (fF)
     - DIR, DIRB (fF)
     - DIR to DIRB (fF)
   * - devices along the row
     - 4.10
     - 0.67
     - 56.5, 67.3
     - 17.4
   * - devices across the row, a strap at each edge, DIR and DIRB risers in every cell
     - 2.75
     - 0.33
     - 40.1, 40.0
     - 8.6
   * - one strap per node, B in stubs
     - 2.43
     - 0.33
     - 37.9, 39.7
     - 8.6
   * - data devices 0.2 um clear of the strap
     - 2.22
     - 0.23
     - 37.5, 39.3
     - 8.6
   * - two tracks per signal and one riser per line
     - 2.13
     - 0.21
     - 31.4, 33.1
     - 1.7
   * - XPR2 0.2 um further from the A strap (kept)
     - 2.04
     - 0.21
     - 31.3, 32.8
     - 1.9

Of the kept node's 2.04 fF, 1.00 fF is to VDD and VSS, 0.42 fF to the two neighbours, 0.28 fF to DIR
and DIRB, and the rest to the inner nodes of the stacks beside it. Two rules were met on the way.
The enable gate contacts with their via pads were under the Metal1 minimum area of 0.09 um2 (M1.d),
and each now has a longer pad. The first well tap ended inside the span of the PMOS diffusions above
and below it, and the pSD grown around them left slivers 0.02 um wide at the ends of the tap (pSD.a,
156 times). The tap's nSD now reaches past both diffusions.

The lighter node makes a faster stage, and the line needs more cells for its span. With the cell
before the kept one, the doubler bench read a span of 7.79 ns at ff_cold on 44 cells and 8.81 ns on
50 cells, and the line now has 50 cells. The fixed energy of a doubling still fell, because DIR and
DIRB carry 43 fF and 45 fF of wiring over 50 cells, against 56 fF and 67 fF over 36. The figures
below are from ``signoff sim`` of the doubler and of doubler_mc (30 samples) on the extracted line:

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous cell, 36 cells
     - New cell, 50 cells
   * - gain sigma over mean at ss_cold
     - 0.537 %
     - 0.375 %
   * - gain sigma over mean at ss_hot
     - 0.565 %
     - 0.366 %
   * - gain at tt
     - 2.0021
     - 2.0014
   * - residual at tt
     - 5.1 ps
     - 6.2 ps
   * - fixed energy at tt
     - 0.469 pJ
     - 0.433 pJ
   * - energy per ns at tt
     - 0.0781 pJ
     - 0.0786 pJ
   * - gain at ff_cold
     - 2.0018
     - 2.0021
   * - residual at ff_cold
     - 3.2 ps
     - 6.4 ps
   * - span at ff_cold
     - 7.64 ns
     - 8.75 ns
   * - residual at ss_cold
     - 10.6 ps
     - 9.2 ps
   * - residual at ss_hot
     - 13.9 ps
     - 8.4 ps

Note that the previous cell already read less than the 8.72 ns given under Line shortened to 36
cells after extraction, because its second layout had less wiring than the first. The energy per
ns of residue rose by 0.6 % at tt, while the fixed energy fell by 0.036 pJ a doubling. On the new
line the gain sigma over mean also reads 0.292 % at tt and 0.203 % at ff_cold.

Transistors too close to the taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell placed its tap strips 0.27 um from the NMOS and PMOS channels, and Magic's rules
flagged pSD.i and pSD.j, which ask 0.3 um and 0.33 um next to the implant edge. The NMOS row moved
up and the VDD rail up by 0.08 um each, which leaves 0.35 um on both sides.

Metal notches at the cell boundary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Metal1 jumper that joins B of one cell to A of the next sat 0.035 um above the via pad on the B
strap, and KLayout read the gap as an M1.b notch on the same net, 48 times. The jumper now spans
both via pads exactly, from the B track's pad to the A track's. The first dummy tie was one Metal2
plate over both enable tracks, 0.67 um tall, which the wide-metal rule M2.e then held 0.24 um from
the A track. It became two narrow tracks and a narrow riser.

Via pads on the wrong axis
~~~~~~~~~~~~~~~~~~~~~~~~~~

Via2 drawn with its Metal2 pad long along y reached within 0.17 um of the next track, against the
0.21 um of M2.b. Every Metal2 and Metal3 pad is now long along x, the way its track runs, and only
the Metal1 pad under via1 is long along y, along its stub. Lone via pads on Metal2 and Metal3 were
under the 0.144 um2 minimum area, and the dummies' stacks each get a short piece of track.

Magic read a stale cell
~~~~~~~~~~~~~~~~~~~~~~~

A second run of the layout script in the same folder loaded the ``hs_delay_cell.mag`` that the first
run had saved, and every device placement then failed on a copy of itself. ``make layout`` now
empties ``build/layout`` and runs Magic there.

Synchronizer
------------

``hs_sync`` is a falling-edge TSPC flip-flop (``hs_tspc_dff_n``) followed by a rising-edge one
(``hs_tspc_dff``), both on CKG and both cleared by SCLR while the channel is disabled or at rest. X
is taken at a falling edge and reaches Y at the next rising edge, so Y always moves just after a
rising CKG edge and the residue R = X xor Y lasts between half a period and one and a half periods.
Each flip-flop is two single-phase latches of two clocked stages each, with no precharged node, and
nothing inside toggles while D is steady. The first stage of the falling flip-flop has weak keepers
(0.15/0.25 um) that lose to the stage driver and make a late X regenerate. The master keepers of the
rising flip-flop are very weak (0.15/1 um), because its D only moves while CK is low. The sync bench
steps X across the falling edge in 1 ps steps, and the first stage settles within 1019 ps at ss_cold
against the 2300 ps row (CI run of commit 25d729f). The EN flip-flop of the clock receiver is also
an ``hs_tspc_dff_n``.

First stage slow to settle at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cells, with 0.5 um keeper devices, the first TSPC stage took 1615 ps to settle at
ss_cold for X at the nearest 1 ps step to the switch-over point. The keeper's loop gain was too low
to regenerate quickly. Keeper length was cut to 0.25 um, which halved the tail (816 ps) and still
loses to the stage drivers. The first stage of today's falling flip-flop has 0.25 um keepers as
well. With the logic's pins on CKG and Y in the sync bench, whose CKG comes from a kit ``buf_4``,
the first stage settled in 1019 ps at ss_cold in the CI run of commit 9b86886, against 852 ps
before, still inside its 2300 ps.

TSPC clock-to-Q over budget at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flip-flop sizes gave 215 to 270 ps clock-to-Q at ss. Wider stage-2 and stage-3 stacks and
a stronger output inverter brought Y rising to 145 ps. Q falling was still about 200 ps, and the
falling-edge flip-flop 240 to 280 ps, because its PMOS-clocked evaluation starts late. This only
adds a fixed amount to the synchronizer delay, which the Nutt method cancels, and it was left open.
These figures are of the first cells, which were replaced for energy (Clocked energy in precharged
nodes and keepers).

Clocked energy in precharged nodes and keepers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first TSPC flip-flops precharged a node every period whatever their data. With X low the rising
flip-flop's b was discharged each period, with X high the falling one's, and the EN flip-flop's b
toggled every period while enabled. Each edge also fought that node's keeper. A split-supply run of
the clocked_energy bench at tt, armed, put 31 fJ a period in the EN flip-flop, 44 fJ in the rising
synchronizer flip-flop, 28 fJ in the hold flip-flop and its clock inverter, 23 fJ in the clock gate
and 59 fJ in the CKG driver, 183 fJ in all. Narrower precharged stages only took the rising
flip-flop from 44 to 31 fJ and the falling one from 30 to 21 fJ, at a slower clock-to-Q, because the
keepers on b cost about 8 fJ a period however weak. Both flip-flops are now two single-phase latches
of two clocked stages each with no precharged node. Nothing inside moves while D is steady, and
the keepers only fight real transitions. The armed energy is now 45.5 fJ a period, and a conversion
of 31.7 periods takes 3.56 pJ at tt against 7.53 pJ before.

Master stage lost to its keeper at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a run of the synchronizer alone, the new rising flip-flop's master, with two 0.5 um PMOS in
series and 0.15/0.25 um keepers, charged b to only 0.31 V at ss_cold, and Y fell a period late. D
only moves while CK is low in both uses of that flip-flop, which lets its master keepers be 0.15/1
um, and the 0.6 um stacks win at every corner. In the same runs the falling flip-flop's 0.4 um input
stage let a follow X only 450 ps later at ss_cold, and b then missed the falling edge. Its stages
are now 0.6 to 0.8 um.

Pulse former
------------

``hs_pulse_former`` accepts the stop, toggles X and forms the doublers' inputs, all from kit cells.
STOP clocks an accept flip-flop, which takes only the first STOP edge after SEN rises, through an
``and2`` with RSTB, and a disabled channel therefore does not switch on avalanches. A second
flip-flop toggles on each fall of TB, X is the XOR of the two, and R = X xor Y. AIN is R gated by
SEN, RSTB and the cycle-9 hold, and BIN is TA and not R. The hold is a NOR latch, set while CKG is
low with LAST high and Y low, which keeps the ninth residue from being doubled. SCLR, low only while
SEN and RSTB are both high, clears both flip-flops, the hold latch and the synchronizer. BUSY is TA
or TB.

Doubler A's input narrower than the residue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An ``and3`` gating R with SEN, RSTB and HOLD made AIN 50 ps narrower than R, because the rise and
fall paths through a three-input stack differ. SEN, RSTB and HOLD are now combined first, and R is
gated in an ``and2``, which cut the difference to 25 ps at tt.

Hold flip-flop clocked every period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit flip-flop that held back the ninth residue was clocked by inverted CKG and cost 28 fJ a
period in every state. Gating its clock with LAST still left about seven periods of a conversion at
roughly 40 fJ each. It is now a NOR latch set by a pulse that is CKG low with LAST high and Y low.
LAST and Y only move just after a rising CKG edge, so the pulse has no runt. The pulse former's
share of a conversion went from 1.54 to 1.37 pJ at tt, and AIN still pulses exactly eight times.

STOP clocked the accept flip-flop while disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every avalanche clocked the accept flip-flop while the channel was disabled, which cost 15.3 fC per
stop at tt in the clocked_energy bench and 1.39 uA of the 3.36 uA disabled current. STOP now reaches
the clock through an and2 with RSTB, which stays high across a re-arm, with STOP on the lower NMOS
so that the node inside stays at VSS. A disabled stop now draws no charge that the run can resolve
(0.0007 fC with a 10 ps time step), and the disabled current of the receiver, synchronizer and pulse
former at ff, 1.32 V, 105 C fell from 1389 to 388 nA.

Clock receiver and clock gate
-----------------------------

``hs_clock_rx`` takes EN on the falling edge of the CLK pin in an ``hs_tspc_dff_n``. The gate's
enable then settles while CLK is low and never moves while it is high. A NAND of CLK and the retimed
enable, with CLK on the device next to the output, drives the 1.6/3.2 um CKG driver. CKG carries
about 30 fF, the channel's clock pins and the routed logic's CKG pin and wire. ``hs_reset_dff``, a
resized TSPC flip-flop, releases RSTB on the first rising CKG edge after the retimed enable rises,
and clears it at once when the enable falls. The clock_gate bench toggles EN at 16 phases of the
period and judges the narrowest CKG pulse, which reads 2.459 ns at worst against the 2 ns row (CI
run of commit 25d729f). It runs gear integration at reltol = 1e-4 for the reason given under Clock
gate bench stopped on a small time step.

EN sampled by a regenerating flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain latch, transparent while CLK is low, leaves the latched EN at mid-rail when EN falls at the
rising CLK edge, and the gated clock pulse is then shortened. EN is sampled instead by a
falling-edge TSPC flip-flop clocked by the CLK pin, whose keepers resolve a late EN well inside the
low half. This came from analysis of the latch, not from a failed simulation.

CKG driver for the routed load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the routed logic's 18 fF on CKG the clocked_energy bench reads 30 fF in all, against the 16 fF
that the 1.2/2.4 um driver was sized for, and CKG rose in 165 ps at ss_hot. The ``signoff sim``
runs of clocked_energy below show the trade between edge and energy:

.. list-table::
   :header-rows: 1

   * - Driver, NMOS/PMOS (um)
     - Gate NMOS/PMOS (um)
     - Rise at tt (ps)
     - Rise at ss_hot (ps)
     - Receiver armed at tt (fJ a period)
   * - 1.2/2.4
     - 1.2/1.0
     - 112
     - 165
     - 68.6
   * - 2.0/4.0
     - 1.7/1.4
     - 77
     - 113
     - 81.8
   * - 1.6/3.2 (kept)
     - 1.2/1.0
     - 92
     - 136
     - 73.6

The larger driver costs 13 fJ a period, about 0.45 pJ a conversion, in its own gate charge. The kept
one costs 5 fJ, and the clock_gate and sync rows hold at every corner with it (First stage slow to
settle at ss_cold).

Clock gate bench stopped on a small time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cells that cut the clocked energy (Clocked energy in precharged nodes and keepers), the
clock_gate bench stopped with "time step too small" at the CLK
falling edge 158.5 ns in, at tt with trapezoidal integration and at ss_hot and ss_cold with gear at
reltol = 1e-3. Every node was inside its rails at the time. The bench now runs with gear at
reltol = 1e-4 and passes at every corner.

Runt read during the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock_gate script read the bump on CKG during the supply ramp as a runt pulse. It now skips
the data until VDD has reached 99 % of its final value.

Logic and its flow
------------------

The logic (``rtl/``) runs in ngspice's d_cosim for the channel's function, and on transistors,
placed and routed on the kit's cells, for its energy and leakage. ``hs_sequencer`` steps through
WAIT, ARMED, CONVERT and REST. Only the Y sampler, a falling-edge flip-flop, runs on every CKG edge,
and the rising-edge registers see only its copy of Y. Five kit clock gates clock the rest by need.
The convert gate clocks the Gray-coded period counter while converting and at the edge that starts a
conversion. The event gate opens on each Y edge, on a timeout and while resting or waiting, and
clocks the Gray edge count. The status gate for the state and outputs, and the code and RAW gates,
sit below the event gate and open only at the edges that can change their registers. RAW_VALID is
decoded from the two counts, BUSY is sampled on the status gate's falling edge, and a cycle of eight
periods abandons the conversion. ``hs_counter`` loads the code register with 2 CODE + N in odd
cycles and 2 CODE - N in even ones, and N reaches only its low three bits.

``make flow`` places and routes the logic with the stock ORFS flow (``flow/config.mk``). Synthesis
maps for area, placement is not timing driven, and the core utilization is 60 %. The flow builds no
clock tree on CKG and gives no branch an insertion delay, and a gated clock gets a tree only where
its sinks pass the cells' fanout limit of 8, which none does today. No port is buffered, because
every port buffer toggles with its net. ``make routed`` converts the routed netlist to SPICE with
each net's SPEF capacitance lumped to ground. In the CI run of commit 25d729f the routed logic has
152 cells and 408 fF of wiring and meets setup and hold at the kit's slow and fast corners.

Logic clocked on every edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All 29 flip-flops of the first logic ran on CKG. Synthesized onto the kit's cells and replayed on
transistors over a channel run at tt, the logic took 40.7 pJ of the worst stop's 72.0 pJ, against
the 40 pJ row, and 0.76 pJ a period while armed, when only the clock moves. The 8 pJ that the
channel bench used to add for the logic was five times too low. Only the Y sampler now runs on every
edge. The first gated logic put the period counter and RAW_VALID behind a latch clock gate that was
open while converting, the state and outputs behind one that opened on Y edges and transitions, and
RAW and the code register behind one that opened on Y edges alone. The code register takes 2 CODE +
N in odd cycles and 2 CODE - N in even ones in place of counting every period. A replay of one case
of the logic bench on the synthesized netlist at tt read 26.0 pJ a conversion for the first logic
and 15.7 pJ for the gated one, still over the 10 pJ budget of that time, because the CKG net and the
latch gates cost about 0.2 pJ a period. Today's gates are those given above, reached in the steps
under Logic energy at the Y edges.

BUSY sampled through every conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gated logic took BUSY on the convert gate's clock, and its flip-flop ran through every
conversion although BUSY is only read while waiting to arm. It was moved to the event gate's clock,
which is open while resting and waiting. The same replay went from 16.13 to 15.71 pJ a conversion
and from 0.238 to 0.215 pJ a period armed, and the logic bench showed no change at the pins. Today
it sits on the status gate's falling edge and is masked while armed and converting (Logic energy at
the Y edges).

Logic energy at the Y edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A replay of stop1 of the CI run at tt through the synthesized logic, with each cell on its own
supply, put 20.68 pJ in the logic from the stop to DONE (33.3 periods, nine Y edges) and 111 fJ a
period while armed. About 1.5 pJ of it came at each Y edge. Every edge clocked the state, LAST,
DONE, ended and the BUSY sampler, although they only change at four of the nine. The count gate sat
on CKG and cost 14 fJ a period while shut, and the Y sampler and its clock inverter took 28 fJ a
period. After each load the adder also worked out 2 CODE + 1 or 2 CODE - 1, because its sign and the
shifted code moved at the same edge.

The count gate and a new status gate for the state and outputs then took their clock from the event
gate instead of CKG, so neither latch moves while the event gate is shut. The status gate opened on
the arming edge, on the second, seventh and ninth edges, on a timeout and while resting or waiting.
N now reaches only the low three code bits and is zero between loads, so the sum is then just the
shifted code and the upper five bits take at most one carry or borrow. Each step was replayed on
its own netlist:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Logic (pJ)
     - Armed (fJ a period)
     - Cells
   * - first gated logic
     - 20.68
     - 111.4
     - 124
   * - count gate under the event gate
     - 19.40
     - 90.1
     - 121
   * - and the status gate
     - 18.71
     - 90.1
     - 127
   * - and N into the low code bits only (kept)
     - 18.47
     - 90.1
     - 126
   * - same, binary period counter
     - 18.29
     - 90.0
     - 119
   * - same, Gray counter with its count isolated by kit and2 cells
     - 18.77
     - 90.1
     - 129
   * - same, binary counter with kit and2 cells
     - 19.78
     - 90.1
     - 125
   * - Gray counter, kit and2 cells and a Y latch
     - 17.53
     - 75.6
     - 120
   * - binary counter and the Y latch
     - 18.05
     - 75.5
     - 118
   * - Gray counter and the Y latch, no kit and2 cells
     - 17.86
     - 75.5
     - 124

Each replay raised DONE with the channel and held code 85, and the logic bench's pin trace was the
same as the first logic's in every case. The rows with and without the latch show how much synthesis
alone moves the figure. Their netlists differ only in the Y sampler, yet the logic cells other than
the sampler went from 4.02 to 4.40 pJ with the binary counter and from 5.52 to 4.77 pJ with the Gray
counter and kit and2 cells. Differences under about 0.7 pJ between netlists therefore do not rank
the counters or the kit and2 cells.

The Y latch (a ``dllrq`` open while CKG is low) took 0.67 pJ of a conversion against 1.19 pJ for the
falling-edge flip-flop and clock inverter, and 14 fJ a period armed against 28 fJ. It was not kept.
The latch shuts at the rising edge, just when Y moves, and only the synchronizer's clock-to-Q keeps
the new Y out. Once the flow's clock tree delays the logic's CKG by more than that, Y passes the
open latch straight into the setup and hold window of the rising-edge registers, which is the hazard
that the falling-edge flip-flop was placed to avoid. The binary counter was not kept either, because
the Gray count lets RAW_VALID be decoded without a glitch and the difference is inside the noise.

In the CI run of commit 465272b the kept logic read 19.3 pJ over stop 1 of the 48-cell line, a
conversion of 34.3 periods, to its own DONE. That missed its 10 pJ budget. The Y sampler, the
convert gate and its three flip-flops, the shut event gate and the CKG buffer took about 0.21 pJ a
period, and each Y edge still cost about 1.2 pJ, most of it in the fifteen flip-flops that every
edge must load.

A second replay of stop 1 at tt with each cell on its own supply, on the synthesized netlist, put
19.95 pJ in the logic from the stop to re-arming, 208 fJ a converting period and 1.36 pJ over the
two periods around each Y edge. Four changes took it to 18.27 pJ with the logic bench's pin trace
unchanged. The period counter's gate now opens on the edge that starts a conversion instead of
while resting. The edge count runs in Gray code and stays at 0 after the ninth edge until the
channel rests, so RAW_VALID is decoded from the two counts and the ended register goes, along with
the status gate's opening on the second edge. The period counter holds N itself, starting at 1.
BUSY is masked while armed and converting. Each replay below is of stop 1 of the channel run at tt
on commit 9bcc6c4, with the synthesized netlist of that attempt's RTL.

.. list-table::
   :header-rows: 1

   * - Change
     - Logic (pJ)
     - Cells
   * - logic as it stood
     - 19.95
     - 126
   * - period counter's gate opened on the arming edge, not while resting
     - 19.57
     - 124
   * - and the shifted code held off the adder outside a load
     - 20.29
     - 128
   * - and the down step from Y's level in a flip-flop of its own
     - 20.34
     - 130
   * - and the edge count in Gray code
     - 20.08
     - 131
   * - and RAW_VALID decoded from the counts without the ended register, the shifted code not held
     - 18.60
     - 128
   * - and the period counter holding N, without the down step's flip-flop
     - 18.49
     - 123
   * - and BUSY masked while armed and converting (kept)
     - 18.27
     - 123

Holding the shifted code off the adder between loads cost 0.7 pJ, because the adder then settles
from zero and back at every edge. The down step taken from Y's level saved nothing against the
parity of the edge count and cost a flip-flop. Differences under about 0.3 pJ between netlists are
within what synthesis alone moves. ``binary(edges)[0]`` passed Verilator, but Icarus refuses a bit
select on a function call, and the reset test did not compile. It is now the reduction ``~^edges``.
On the routed netlist, with its wiring, this logic takes 22.10 pJ over stop 1 (Energy to re-arming
on the routed logic).

Logic bench stops on an LSB boundary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweep of the logic bench placed each stop in the middle of an LSB, which puts the eighth
doubled residue exactly on a falling clock edge. The reference code then hung on floating-point
rounding, and 248 of 256 stops changed code with the number of whole periods waited before the stop.
The stops now sit a quarter of an LSB into each step, and each sweep gives every code once.

Logic library name
~~~~~~~~~~~~~~~~~~

ngspice's vlnggen script names its output after the first ``.v`` source, so with only ``.sv``
sources it wrote a hidden file named ``.so``. The build now runs vlnggen in a folder of its own and
renames the library. vlnggen always exits 0, so the build checks that the library exists.

Clock inverters duplicated by synthesis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Yosys's dfflibmap gives each falling-edge flip-flop and each latch that is transparent while CKG is
low an inverter of its own, and CKG drove five inverters. An ``opt_merge`` after dfflibmap leaves
one (136 cells become 132), and the same replay went from 15.71 to 15.03 pJ a conversion and from
0.215 to 0.181 pJ a period armed.

Synthesized outputs copied through buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Yosys kept four internal names (sen, last, done, raw_valid) and joined them to output bits by
assignments, and insbuf added four buffers. Splitting the port vectors with ``splitnets -ports``
lets ``opt_clean`` merge those nets into the ports, and the first logic's netlist went from 157 to
153 cells.

Routed logic
~~~~~~~~~~~~

The flow bench times the routed netlist with its SPEF at the kit's slow and fast Liberty corners,
one at a time, with a 5 % derate. These came up on the way:

- ``make flow`` did nothing at first, because the folder ``flow/`` satisfied the target. The target
  is phony now.
- Synthesis merged CODE0 and RAW0, which are always equal, and one net drives two ports. The
  converter joins them with a 0 V source, and accepts such an assignment only in the routed netlist.
- The SPEF names pins of a mapped instance as ``*246:B``, and the reader splits off the pin before
  it looks up the name.
- An output delay written with ``-min`` and without ``-add_delay`` replaced the ``-max`` delay on the
  falling edge, and SEN and LAST went unchecked for setup.
- An empty ``-clk_nets`` builds a tree on every clock, CKG included, so the tree step is replaced by
  a stub when no gated net needs one.
- The detailed router writes an empty report when the design is clean, and the bench also reads the
  router's last count of violations in its log.

The first routed netlist of the logic as it then stood (163 cells, 535 fF of wiring) took 26.36 pJ
over stop 1 of a channel run at tt, where its synthesized netlist took 20.00 pJ over the same
record. A replay with each cell class on its own supply, and one without the wire capacitances, put
2.6 pJ in the wiring, 1.2 pJ in five hold cells and 1.8 pJ in buffers. The code register and RAW
were ten flip-flops on one gated net, so the flow built a tree of three ``buf_4`` there, and the
tree's delay brought hold cells onto the period counter, which toggles in every converting period.
The code register now takes two gates with one enable, five and six flip-flops, and needs no tree.
Synthesis was set to map for area and placement not to be timing driven, since the slack is about
0.7 ns at slow, and the stock step that clones clock inverters is left out. A denser floorplan with
a grid of our own on Metal1 and Metal4 shrank the die from 97 to 61 um but left the wiring at 403 fF
and added two hold cells, and the platform's grid stayed.

Setup of SEN and LAST at the pulse former
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow requires SEN and LAST settled 0.3 ns before the falling CKG edge. The port_setup bench
(``benches/port_setup.sp``, run by ``make setup`` outside CI with its rows in ``sweeps/setup.toml``,
because its 12 CPU minutes over the four corners do not fit CI's budget) finds how late each of them can reach the pulse former and the
synchronizer, both from their schematics. The clock receiver makes CKG and RSTB, SEN and LAST come
through the ``buf_1`` cells of the channel bench, TA and TB through ``buf_2`` cells, and STOP
through the SPAD comparator's two inverters, fed from a source in place of the anode. The doublers'
input stages load AIN and BIN, and the routed logic's pins and the channel's wire estimates load the
other nets. Each port is stepped in whole picoseconds by a bisection of ten steps. The figure is the
arrival of the latest step that passes, taken at the pulse former's pin in ns after the falling CKG
edge, both at half the supply. A negative figure means that the port must come before the edge, so
both rows ask for at least -0.3 ns.

For LAST, the hold must be set before the ninth residue reaches AIN. The pulse former counts no
edges, and its second edge of Y leaves it in the state that the eighth edge does (accept and toggle
flip-flops set, X and Y low), so the bench runs two cycles. TB then falls 4 ns after that edge of Y.
A residue lasts at least half a period, so a doubled one ends about 5 ns after its edge, and the
4 ns leave a nanosecond for the doublers' offsets. A step passes when AIN stays below half the
supply to the end of the run. LAST can come about 2 ns after the falling edge, because the hold's
set pulse lasts while CKG is low, and LAST only has to come before the fall of TB reaches R.

For SEN, a stop reaches STOP 50 ps after the falling edge. A step passes when X, Y and AIN stay low
until the stop, each of them then rises once, X rises within 20 ps (about one LSB) of its delay from
STOP with SEN early, and Y rises within 1 ns after the second rising CKG edge. A late SEN first
delays X, because the accept flip-flop leaves its reset just as STOP clocks it, and later loses the
stop altogether. The figures below are from ``signoff sim`` runs of the bench on commit 10d1fc3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Latest LAST after the falling edge (ns)
     - 1.926
     - 2.186
     - 2.194
     - 1.777
   * - Latest SEN after the falling edge (ns)
     - -0.151
     - -0.296
     - -0.313, missed
     - -0.079
   * - Fall of TB after the second edge of Y (ns)
     - 4.000
     - 4.000
     - 4.001
     - 4.000
   * - STOP after the falling edge in the SEN runs (ps)
     - 48.5
     - 47.8
     - 50.2
     - 49.8
   * - Delay from STOP to X with SEN early (ps)
     - 429
     - 679
     - 685
     - 282
   * - CPU time of the bench (s)
     - 159
     - 149
     - 189
     - 203

The SEN row is missed at ss_cold by 13 ps and met at ss_hot by 4 ps. With SEN 0.300 ns before the
edge at ss_cold, a run with a 10 ps time step put X 22 ps late (ngspice by hand on commit 10d1fc3),
so the miss does not come from the bench's time step. With SEN 0.292 ns before the edge the stop was
still taken, with X 30 ps late, and with SEN 0.219 ns before it the stop was lost. The flow times
SEN against the same 0.3 ns, and its worst setup slack at slow was 0.758 ns in the CI run named in
``README.md``, so the routed logic's SEN comes at least 1.06 ns before the falling edge. The miss is
against the margin that the constraint promises and not against today's logic.

The bench runs with trtol = 1. At the default of 7 the delay from STOP to X read 484 ps at tt
against 423 ps in a run with a 10 ps step, and trtol = 1 gave 428 ps for less CPU time than a 20 ps
step. The SPAD model switches its avalanche current at a threshold of GATE, which moved STOP by
about 20 ps from run to run, so the bench drives the comparator directly. A bench run is 23
transients of 9.5 to 27 ns, and each ngspice iteration over its 420 PSP devices costs about 3 ms.

Channel benches and CPU time
----------------------------

The channel bench (``hemistep.channel``) converts four stops at each corner, one ngspice run a stop,
one after another. Each run's deck is ``benches/channel.sp`` with the run's EN and avalanche sources
and its length and tail written in by the script. EN rises at 37.5 ns and each stop comes at least
three periods later. A run ends 6.5 periods after DONE, and at the latest 52.5 periods after its
stop, with its time step capped at 100 ps and KLU as its solver. At tt the routed logic then runs on transistors over
each stop's record, driven with the channel's own CKG, RSTB, Y and BUSY replayed within 15 mV, from
two periods before EN and with a 50 ps step cap, beside the next stop's channel run. Every bench
takes ``method=trap reltol=1e-3`` from ``signoff/hemistep.toml`` except the clock_gate bench (Clock
gate bench stopped on a small time step). In the CI run of commit 25d729f the channel bench took 121
of the run's 195 CPU minutes.

Channel bench too slow
~~~~~~~~~~~~~~~~~~~~~~

Every bench first ran gear integration at reltol = 1e-4. One 45 ns stretch of the channel took 6.4
CPU minutes that way, with 28 % of time points rejected, so a four-stop run would have taken over
two CPU hours. A faster matrix solver does not help, because the device evaluation is 87 % of the
time.
Trapezoidal integration at reltol = 1e-3 took the same stretch to 1.9 minutes, and moved the
doubler's gain by 0.035 % and its residual by under 1 ps at tt and ss_hot. Every bench then moved to
it, and the four stops ran in four parallel processes until they were put one after another (CPU
time of CI).

Channel run length
~~~~~~~~~~~~~~~~~~

The first channel runs ended a fixed number of periods after the conversion that the cycle model
predicted. The transistor channel's residues are longer by the synchronizer and gate delays, so one
conversion took 28 periods against 20 predicted and never reached DONE. A run could then last 48
periods after its stop and ended eight periods after DONE, but never later than the ``.tran`` end. A
conversion of more than about 41 periods from its stop to DONE, which N = 5 cycles at ss_cold make
possible, therefore left fewer than the five CKG periods after SEN returns that the armed window
needs, and the bench raised instead of measuring. The 45-period bound in the docstring of
``hemistep.channel.plan`` had not been checked against the run length. A run may now last LONGEST +
TAIL + 1 periods after its stop, and the deck takes its tail after DONE from the same constant.
TAIL was 8 periods and is now 6.5 (CPU time of CI), which still holds SEN's return two periods after
DONE and three whole armed periods after it. A pytest case judges a 45-period conversion in each of the four runs, cut where the deck
would end it, and the same record cut 48 periods after its stop fails.

Channel runs went on without the logic library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When build/logic/hs_logic.so was missing, d_cosim failed to load, yet ngspice ran all four channel
runs to the end (16 minutes) and exited 0. Only the log check caught it. The channel bench now
checks for the library before it starts any run.

Included decks and title lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck that is included into a run deck loses its title line's special meaning, and a plain title
was parsed as an element. Every bench title now starts with ``*``.

ngspice control blocks
~~~~~~~~~~~~~~~~~~~~~~

In a ``.control`` block, ``>`` inside ``let`` is read as output redirection, which silently broke
the sync bench's bisection. The benches use ``gt``, ``lt`` and ``le``. Loop variables were also lost
when ``destroy all`` dropped each run's plot, and loop state is now kept in the const plot.

Time step cap of the channel and logic runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both the channel run and the logic's run capped the time step at 50 ps. Stop 1 at tt of the CI run
of commit 9b86886 was run again by hand with a 200 ps cap. The channel run took 374 CPU seconds,
against 436 s in the ``signoff sim`` run of commit df500c4, but its eighth count came out 3 in place
of 4 and the code 87 in place of 86, and the logic's run stopped on a time step too small at 222 ns.
Both runs kept the 50 ps cap then.

Moving EN from 57.5 to 37.5 ns, which leaves the circuit in the same settled state at EN, moved stop
1 at tt from code 86 to 85 (CI runs of commits ea5af89 and 6cbe4fc). The last counts of a
conversion carry the first residue amplified 64 and 128 times, so the code's last LSB follows the
simulator's time points. With a 100 ps cap on the channel run alone, stop 1 at tt read 86 against
85, stop 0 at ss_hot 252 against 252 and stop 3 at ss_cold 32 against 33, in 20 %, 15 % and 13 %
less CPU time (three pairs run side by side on commit 6cbe4fc). That is the same size of change, so
the channel run now caps its step at 100 ps and the logic's run keeps 50 ps.

CPU time of CI
~~~~~~~~~~~~~~

The CI run of commit ea5af89 took 226 CPU minutes, 150 of them in the channel bench, whose 16 runs
went side by side among the other benches. The CPU time of a run grows with the machine's load. The
channel run of stop 1 at tt took 387 CPU seconds with eight runs on the 8 cores and 485 s in that CI
run, and the logic's run of the same stop 298 s with six runs against 583 s in CI. A doubler_mc
sample took 10.9 s alone and 11.9 s with eight at once. These were tried, each on stop 1 at tt
unless named, in ngspice runs by hand or ``signoff sim`` runs on the extracted line and the routed
logic of commits 225a632 to 6cbe4fc, all of the same circuit:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU time
     - Outcome
   * - trtol = 7 in place of the 1 that ngspice sets in a deck with XSPICE devices
     - 299 against 387 s, eight runs at once
     - eighth count 3 in place of 4 and code 87 in place of 86, also 83 against 82 at ff_cold, so not taken
   * - trtol = 7 at reltol = 1e-4
     - 317 s with five runs at once, and 364 to 406 s on four other runs with eight at once
     - code 86 as before, but at ss_hot 252, 191 and 33 on stops 0, 2 and 3 against 251, 191 and 32, and no clear saving at equal load, so not taken
   * - EN at 32.5 ns in place of 57.5 ns
     - 370 against 387 s
     - same code and counts, EN taken to 37.5 ns (Stops missed after power-up)
   * - logic's inputs replayed within 6 and 15 mV in place of 2 mV
     - 265 and 237 against 298 s
     - 22.151 and 22.088 pJ against 22.118 pJ and the same code, 15 mV taken
   * - doubler_mc from an operating point at full supply, first pulse at 3 ns in place of 24 ns
     - 218 s for the 30 samples at tt, against 437 s in a CI run under a heavier load, each sample's gain within 0.0006 of the ramped run's
     - the operating point failed on 6 of 30 samples at ss_cold, so the supply still ramps
   * - clock_gate windows 3 1/16 periods apart in place of 6 1/16, EN high one to two periods
     - 266 ns of run in place of 501 ns
     - narrowest pulse 2.4754 ns against 2.4747 ns at tt, taken
   * - 100 ps step cap on the channel run in place of 50 ps, the logic's run at 50 ps
     - 418 against 522 s, 299 against 353 s at ss_hot and 340 against 394 s at ss_cold
     - codes moved by at most 1 LSB (Time step cap of the channel and logic runs), taken
   * - doubler_mc from an operating point that holds the line at rest, first pulse at 3 ns
     - 14.2 against 16.6 s on one sample at ss_cold, both at once
     - sigma over mean 0.372 % against 0.375 % at ss_cold, but each gain 0.001 higher on average, so not taken
   * - fault_delay_cell aimed at a row of its own on the doubler_mc deck with nominal devices, in place of the doubler bench's gain
     - four runs of 50 ns in place of four of 344 ns
     - the planted cell reads a gain of 1.8601 there at tt against 2.003 unpatched, taken

The channel bench now runs its four stops one after another, with a finished stop's logic run beside
the next channel run, so it keeps to the one core that signoff gives it. The first ``make mismatch``
and ``make crossed`` runs after that change ran 16 channel and idle runs on the 8 cores at once, and
signoff stopped the channel bench at its 50-minute limit in all eight samples and at fs_cold, each
with three stops done. The configurations outside CI now give it 100 minutes, as CI's does. A logic
run that starts at the stop cannot be had without the logic's state there, and the replay already
starts two periods before EN, five periods before the stop in three of the four runs.

The CI run of commit 25d729f took 195 CPU minutes on a clean clone, 121 of them in the channel bench
(26 in the logic's runs) and 34 in doubler_mc, in 39 minutes of wall time. Its codes at tt are those
of the CI run of commit ea5af89, and stop 1 reads 41.61 pJ against 41.77 pJ (19.51 against 19.65 pJ
in the channel and 22.10 against 22.12 pJ in the logic), from the step cap and the replay's
tolerance. That left 5 minutes for the model bench, which needs about 25.

For the model's benches these were tried on commit 9318ca1, each by ``signoff sim`` side by side
with the unchanged bench at equal load:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU time
     - Outcome
   * - sync bench stepped 15 ps either side of its switch-over point in place of 30 ps
     - 79 to 92 s a corner, against 123 to 146 s in the CI run of commit 25d729f
     - settle_ps the same to the last digit at all four corners (583, 818, 1019 and 269 ps), taken
   * - KLU in the channel run
     - 1366 against 1488 s for the four stops at ss_hot
     - the same four codes and fine-code error, taken, also in the logic's run and the idle bench
   * - doubler_mc ending at 48 ns in place of 50 ns, the long pulse's output falling 46.7 ns in at ss_cold
     - 455 against 430 s and 487 against 559 s for the 30 samples at ss_cold and tt, the machine's load moving both
     - sigma over mean 0.3745 % at ss_cold in both, taken
   * - a channel run ending 6.5 periods after DONE in place of 8, the armed energy over three periods in place of four
     - about 3 % of each channel and logic run
     - taken, and judged in the CI run that follows
   * - the model bench's own channel runs ending 2 periods after DONE, where only the code and counts are read
     - about an eighth of each run
     - taken

The port_setup bench, which times SEN and LAST at the pulse former, takes 2.5 to 3.4 CPU minutes a
corner and runs outside CI (Setup of SEN and LAST at the pulse former).

The CI run of commit 0556127, the first with the model's benches, took 220 CPU minutes and 46 minutes
of wall time, with another job of three to four ngspice runs on the machine beside it. Its figures
are those of the CI run of commit 25d729f to the last digit, energy included, so KLU, the shorter
tail and three armed periods moved nothing. The channel bench still took 120 CPU minutes against
121, because the runs slowed with the load by about what KLU and the tail saved, and the model bench
added 24 and model_blocks with its fault about 5. Two more cuts failed on trial: doubler_mc with a
200 ps step cap stopped on a time step too small in 3 of 30 samples at tt, and the logic's run with
a 100 ps cap did not finish its record. The CI run of commit 232628f, with the same code and two other runs beside it for part of the time,
took 209 CPU minutes, and that of commit 52eee97, alone on the machine, 194 CPU minutes in 36
minutes of wall time, both with every figure the same. The margin is small, and what is left is to run a corner's four stops in one
channel run, which pays the supply ramp, EN and the line's power-up once in place of four times.

Energy
------

The energy row (at most 40 pJ at tt, worst of four stops) counts the whole channel from the stop
until SEN rises again after DONE, when the channel is armed for the next stop. It adds the channel's
supply in the channel run to the routed logic's supply in its run on transistors, over one window
that ends when the later of the two SENs rises. The routed logic's input cells and port wiring
(``hs_logic_pins``) load CKG, RSTB, Y and BUSY in the channel run, and the logic's run is driven
with those nets' own waveforms, so each charge is counted once. The clocked_energy bench measures
the clock receiver, the synchronizer and the pulse former alone, each on its own supply, with the
doublers' outputs and the logic's SEN and LAST from sources. In the CI run of commit 25d729f the
worst stop (stop 1) reads 41.61 pJ, of which 19.51 pJ in the channel and 22.10 pJ in the logic. The
row is missed and stands in ``signoff/pending``. The design aims at 37.5 pJ, with 17.5 pJ for the
routed logic (row E1 of the design review).

Supply current rings with trapezoidal integration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``method=trap`` the channel's supply current reverses slope on 62 % of the time steps of a
channel run at tt, and the synthesized logic's on 41 %. The channel shows bursts of point-to-point
ringing about 2 ns long after DONE and after SEN rises, and the logic a tall spike on both CKG edges
with a short ring after the falling ones. Averaged over each step, which is what the trapezoidal
integral of the energy uses, the pulses are clean. A 100 ps moving average moved the worst stop's
figures by 0.000 pJ (channel) and 0.003 pJ (logic), and the energy figures stand. Plots of supply
current need gear integration or such an average.

Energy row with the logic on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the logic synthesized onto the kit's cells and replayed on transistors over each stop's
conversion, the energy row (then counted to DONE) was missed at first. Four attempts were recorded,
each from a channel run at tt with trapezoidal integration at reltol = 1e-3:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Channel (pJ)
     - Logic (pJ)
     - Whole (pJ)
   * - first cut, all 29 flip-flops on CKG
     - 31.3
     - 40.7
     - 72.0
   * - 1. logic clocked by need behind latch clock gates
     - 31.3
     - 25.7
     - 57.0
   * - 2. kit clock gates, Gray period counter, decoded RAW_VALID, isolated adder
     - 26.2
     - 20.3
     - 46.5
   * - 3. DIR charge sharing, latch-pair clocked blocks, 64 cells
     - 25.5
     - 20.7
     - 46.2
   * - 4. slower cell on 48 cells, state and code gates under the event gate
     - 19.5
     - 19.3
     - 38.8

The logic of attempt 1 is from a replay of stop1 of the first channel run with CKG through a
``buf_4``, and the channel of attempt 2 had the first cut's clocked blocks and the doubler driver
that shared charge at both edges.
The whole channel of attempt 3 is from the CI run of commit 9f10e22. After it, a replay with each
logic cell on its own supply put 9.3 pJ of 21.3 pJ in the flip-flops, 6.2 pJ in the other cells,
3.7 pJ in the three clock gates and their nets and about 2.2 pJ in the input buffers, with about
2 pJ at each of the nine Y edges. Attempt 4 took both routes that were left, the slower cell (Line
slowed for energy) and the logic's gates (Logic energy at the Y edges). Its figures are from the CI
run of commit 465272b, with the logic's window ending at its own DONE (next subsection), and the row
was met with 1.2 pJ to spare. The design then aimed at 36.5 pJ and missed it, because the logic took
19.3 pJ against its 10 pJ share. The window was later carried on to re-arming, and the logic was
routed, which took the row past its limit again (Energy to re-arming on the routed logic).

Logic energy cut off at the channel's DONE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic's share of a conversion was integrated from the stop to the channel's DONE. That DONE
comes from the logic in d_cosim, one bridge delay after the CKG edge, while the synthesized logic
raises its own DONE about 0.58 ns later, behind the input buffer, two clock gates and a flip-flop.
The load that raises DONE was therefore cut off. Reading the supply current of the CI run of commit
13bd003 period by period showed it: each stop's logic drew 0.6 to 0.7 pJ between the two DONE edges
(stop 1 read 18.69 pJ to the channel's DONE and 19.31 pJ to its own). The logic's window was then
made to end at its own DONE, which the logic run's check already finds.

Energy counted to re-arming
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The energy row now runs from the stop until SEN rises again after DONE, when the channel is armed
for the next stop. On stop 1 of the CI run of commit f0c5255, read period by period, the logic drew
2.08 pJ and the channel 0.19 pJ between the logic's DONE and that SEN edge, which the window that
ended at DONE left out. Two charges were also counted twice. The replay drove the logic's CKG from a
kit buffer on the logic's supply, while the channel bench's own buffer on that net sat on the
channel's supply (about 0.4 pJ a conversion), and SEN and LAST were driven from the channel's
supply in the channel run as well as by the logic's output cells in the replay.

The channel bench now loads CKG, RSTB, Y and BUSY with ``hs_logic_pins`` on a supply that is not
measured, and the d_cosim bridges read those nets directly. The replay drives the logic's pins with
the channel's own waveforms, so the charge of the pins and their wiring is counted once, in the
channel. SEN and LAST reach the channel through buffers off the measured supply, and in the replay
they drive the pulse former's nand2 inputs. The logic's cells raise SEN about 0.6 ns after d_cosim
does, so both energies end when the later of the two SENs rises. A replay now starts two periods
before EN rises, because the logic is held in reset until then.

Energy to re-arming on the routed logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Counted to re-arming on the routed netlist, the energy row (40 pJ at tt, worst of four stops) is
missed. Four attempts were recorded, all on stop 1 at tt, with the logic's figure from the routed
netlist and its wiring. The channel's figure of the first three is from the channel run of the
first attempt, with the 1.2/2.4 um CKG driver.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cells
     - Wiring (fF)
     - Channel (pJ)
     - Logic (pJ)
     - Whole (pJ)
   * - 1. first routed flow, 35 % utilization, tree on the code register's gate
     - 163
     - 535
     - 19.46
     - 26.36
     - 45.82
   * - 2. 70 % utilization, derate in the constraints, hold margin 0.03 ns, no cloned inverters
     - 159
     - 512
     - 19.46
     - 25.08
     - 44.54
   * - 3. two code gates and no tree, synthesis for area, no timing-driven placement
     - 156
     - 396
     - 19.46
     - 23.75
     - 43.21
   * - 4. the same with the logic reworked (below), 1.6/3.2 um CKG driver
     - 152
     - 408
     - 19.65
     - 22.12
     - 41.77

Attempt 1 is the ``signoff sim`` run of the channel at tt on commit 11e21f0. Attempts 2 and 3 are
``hemistep.replay`` runs of that run's stop 1 on the routed netlists of commits 298b093 and b678a8e,
and attempt 4 is the ``signoff sim`` run of the channel at tt on commit df500c4. The logic's part is
4.6 pJ over its 17.5 pJ budget, and at each Y edge its flip-flops and clock gates alone take about
0.88 pJ, so a logic that meets its budget must clock fewer registers at each edge. With the 100 ps
step cap of the channel run and the replay's 15 mV tolerance, the same circuit reads 41.61 pJ in the
CI run of commit 25d729f (CPU time of CI), and the row stays open in ``signoff/pending`` with that
figure.

Disabled current
----------------

The idle bench judges the disabled current (at most 5 uA at ff, 1.32 V, 105 C). The channel is
disabled with the clock running and an avalanche every 20 ns, the routed logic sits in reset on its
own supply, and the TSPC nodes start at mid-rail, as after a long stop of the clock. The bench caps
its time step at 20 ps, runs for 80 ns and takes its figure over 60 to 80 ns, and a row of its own
requires that figure to agree with the 20 ns before within 1 %. In the CI run of commit 25d729f it
read 3.48 uA, 2.04 uA of it in the logic, with a change of 0.47 %.

Idle bench stopped in the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``uic``, the idle bench started every node at 0 V but the TSPC nodes at mid-rail, above the
ramping supply, and ngspice stopped with a time step too small on the clock nodes at ff and 105 C,
with trapezoidal and with gear integration. The bench now computes its operating point with the TSPC
nodes held at mid-rail and the supply at 0 V, then ramps the supply, and read 3.36 uA.

With either the clock receiver or the flip-flops that cut the clocked energy, the bench at ff_cold
and 105 C stopped again, 0.605 ns into its 1 ns ramp, with a time step too small on CLK or on the
clock buffer's inner node. It also stopped with no ``.ic`` lines and with gear. With a 3 ns ramp the
old cells stopped as well, at 2.39 ns. A 20 ps maximum time step ran both designs (3.01 uA before
and 1.74 uA after, without the logic), so the bench now limits its step to 20 ps. With the 200 ps
step the old design read 3.36 uA.

Disabled current over the row with the logic in reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first logic synthesized onto kit cells on vdda and held in reset by RSTB, the idle bench
read 5.55 uA at ff, 1.32 V and 105 C, against 5 uA. The logic leaked 2.18 uA of that and the channel
3.36 uA. SEN and LAST stayed below 40 uV, which shows that the logic was really in reset. Clock
gating does not help here, because CKG is stopped. The gated logic leaks 1.93 uA, and STOP gated by
RSTB took the analog blocks under 2 uA (STOP clocked the accept flip-flop while disabled).

Idle bench over its time limit in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its time step held to 20 ps and the synthesized logic on transistors, the idle bench takes
396 CPU seconds at ff_cold and 105 C (447 s of wall time alone on a clean clone of commit ae76dbe,
3.60 uA). In the CI run of commit 9f10e22 it shared the machine with the channel runs of every
corner and with the mismatch samples, at a load of about 30 on 8 cores, and it had not finished
after its 20 minutes, and the disabled current had no value there. Its limit is now 60 minutes.

Idle current of the logic settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a supply ramp the floating nodes inside the logic's stacks settle through leakage. A plain
ngspice run of the synthesized logic alone in reset at ff, 1.32 V, 105 C read 1.732 uA at 60 ns and
1.7045 uA from 0.5 us on. A 60 ns run therefore reads the logic 1.6 % high. The logic's supply in
the idle bench is now up from the operating point on, with the channel's outputs at 0 V, so the
logic starts in reset at its settled leakage while the channel ramps. A 100 ns run of the idle bench
with its waveforms written out showed a second disturbance. The lines' power-up fronts pulse BUSY
until about 30 ns, and the channel drew 7.5 uA from 20 to 40 ns against 1.43 uA after. The logic
read 2.46 uA over that window, 2.19 uA from 40 to 60 ns and 2.17 uA from 60 ns on. The bench now
runs for 80 ns and takes its figure over 60 to 80 ns, with the change from the 20 ns before as a row
of its own (0.47 % at ff_cold and 105 C in ``signoff sim`` on commit 7ddb53b).

Power-up
--------

After the supply ramp each delay line settles through fronts that can take two passes of the line
to die out (41.5 ns at ss_hot), and BUSY holds SEN low until then. The channel bench raises EN at
37.5 ns, and SEN can first rise two periods later. The EN flip-flop of the clock receiver has no
reset and can come up set, with RSTB released, and it then passes CKG until the first falling CLK
edge. The powerup bench starts the receiver in that worst state and checks that the first falling
edge ends it.

Stops missed after power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With EN rising 12 ns after the supply ramp, two of the four stops at tt and at ss_hot were never
converted in a channel run with trapezoidal integration at reltol = 1e-3. After power-up each line
settles through fronts that start in its middle and take up to two passes of N tau to die out, so TA
and TB were still pulsing at 26 ns. BUSY held SEN low, as it should after a re-enable, and the stop
3 periods after EN came before SEN. The bench then raised EN 57 ns after the ramp, longer than two
passes of the line at ss_hot.

A 30 ns pulse into the doubler on the extracted line reached FAR 13.1 ns after IN rose at tt, 20.7
ns at ss_hot and 17.1 ns at ss_cold (ngspice by hand on commit 225a632), so two passes end by 42.5
ns after the 1 ns ramp at the slowest corner. In the CI run of commit ea5af89 the last power-up
pulse of BUSY ended at 22.7 ns at tt, 16.2 ns at ss_hot and ff_cold and 6.9 ns at ss_cold. EN now
rises at 37.5 ns, so SEN can rise two periods later at 47.5 ns, after the two passes at ss_hot, and
each run is 20 ns shorter. Run by hand with EN at 32.5 ns, stop 1 at tt read the same code and
counts as with EN at 57.5 ns and a stop phase 0.7 ps later, in 4 % less CPU time.

EN flip-flop at power-up
~~~~~~~~~~~~~~~~~~~~~~~~

To stop an EN flip-flop that powers up enabled from passing a CKG pulse, we tried clearing it while
EN and CKG were both low. In clock_gate, EN falling 70 ps after a CLK rising edge cleared the
flip-flop before CKG had risen, which left a 0.15 ns CKG pulse at ff_cold and 0.41 ns at ss_hot. A
clear that cannot race CLK needs CLK itself, and a gate on CLK toggles while disabled, which we
estimate at about 0.7 uA at ff, 1.32 V, 105 C. The clear was removed.

We measure the worst case instead. The powerup bench starts from an operating point that holds the
EN flip-flop set and RSTB released, with EN low and the CLK pin high, and CKG is high from the
start. Its own rows require RSTB low within 2 ns of the first falling CLK edge, half a nanosecond
before the next rising one, and CKG and RSTB under 100 mV for the four periods after. A CKG pulse
that rises during the supply ramp can clock the logic once out of reset, and the reset test shows
its outputs defined 1 ns after RSTB falls, whatever its registers held.

Power-up rows read as unit slips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run with the powerup bench (commit 6cbe4fc) failed its two quiet rows, because signoff
takes a figure of 1.8 mV against a 100 mV limit for one printed without its prefix. The bench now
lists both figures in ``as_printed``. The ``signoff sim`` runs before it had been read only for the
first row, and that CI run stopped before the drawn line's configuration.

Model of errors and noise
-------------------------

``hemistep/model.py`` runs the channel's cycle equations. A stop toggles X, and Y follows at the
first rising CKG edge at least half a period later. In each cycle AIN (R gated) is doubled by A to
G w + o + e(w), where e is the line's periodic error of period 2 tau in its first two harmonics, BIN
runs from the fall of R until A's pulse ends and is doubled by B the same way, and the fall of TB
toggles X again. Every edge carries the delay of the gate that makes it and each doubler its delay
from IN to OUT, and each doubling collects the jitter of the cells that its front crosses. The
counts and the code then follow as in the logic.

The model bench (``hemistep.model_bench``) takes every parameter at tt from block runs of its own:

- ``benches/delay_cell_noise.sp`` holds one schematic delay cell at its switching point for
  ``.noise``, and times a chain of six for tau and the slopes of the edges,
- ``benches/loop_delays.sp`` takes one cycle through the clock receiver, the pulse former and the
  synchronizer, loaded as in the channel, for the gates' delays,
- the doubler deck on the extracted line gives gain, offset, periodic error and the delay from IN
  to OUT.

It then converts the channel bench's four stop phases on the transistors (plain runs, the logic in
d_cosim) and compares. A and B are the same drawn line, so one fit serves both, and the correlation
of their errors follows from B's input, which is A's output less the residue and the gates' delays.
The model_blocks bench is the same without the channel runs. It holds the project's own DNL row,
which the planted ``fault_model`` fails.

Periodic error searched in seconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit took the period from scipy's bounded search in seconds, whose absolute tolerance of
1e-5 stopped it at once. A synthetic record of known period 0.5 ns came back as 0.4996 ns with its
first cosine 7 % low. The search now runs in units of the period's guess, and the pytest case with
known gain, offset and harmonics holds each within 0.3 ps.

The schematic cell with the extracted line's 2.04 fF of node wiring gives tau = 283 ps at tt, while
the fit of the extracted line's doubler record puts the period at 503 ps (tau = 251 ps), and the line
span of 13.1 ns over 50 cells gives 262 ps. At every corner the best period lay at 0.95 to 0.96 of
twice the span over 50 cells (doubler records of the CI run of commit 9318ca1, fitted by hand), with
two harmonics leaving 1.0 to 2.4 ps rms against 5.1 to 9.3 ps for the line fit alone. The model
takes tau from the fit, and the schematic cell's tau only as the centre of a search 30 % wide.

Model without the loop's delays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model doubled the residue Y - X and started B at the edge of Y, with no gate delays. Its
codes came within 1 LSB of the transistors' after one offset of 34 LSB, but its counts differed in
most cycles (stop 1 at tt: 3 2 3 4 3 2 3 2 against 4 4 4 4 4 3 3 4), and its fine-code rms error read
0.795 LSB against the transistors' 0.434, an agreement of 0.721 (``signoff sim`` of the model bench
on commit dcee9a6). A doubler's output rises 0.74 ns after its input, and an edge of Y reaches the
next toggle of X 1.25 ns later than B's output width, so the model's residues fell on other parts of
the periodic error. The loop_delays deck and a delay measure in the doubler deck now give those
delays from block runs, and the model's counts and codes agree with the transistors' as listed in
the datasheet.

A slip that only the model sees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the data NMOS at 0.24 um in place of 0.5 um, in the schematic and the layout script alike, a
stage falls much faster than it rises. On the doubler bench at tt the gain read 2.0013, the residual
10.7 ps and the span 9.79 ns, so every doubler row still passes. In the model the periodic error
grows from 7.1 to 10.0 ps rms and the worst DNL from 0.44 to 2.31 LSB (``signoff sim`` of
model_blocks at tt on a patched copy of commit bde8f49). That is the planted ``fault_model``, aimed at
the own row ``model_dnl`` of at most 1 LSB.

Jitter as an estimate
~~~~~~~~~~~~~~~~~~~~~

A stage held at its switching point has its highest gain there, and its output noise from 1 kHz to
100 GHz reads 4.83 mV rms at tt. Over the edge's slope of about 3.3 V/ns that is 1.47 ps a cell
crossing, and the model adds it in quadrature over the cells that a front crosses out and back.
Most of that noise lies below the bandwidth that a 70 ps edge follows, so we take it as an upper
estimate. The pair's precision reads 22.09 ps with it and 14.04 ps without it (CI run of commit
0556127).
