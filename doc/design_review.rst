Design review
=============

The architecture was reviewed against the requirements alone before any design work. Concrete
cases were worked through it step by step, and only faults that a case could show were kept. A
second reading added five cases (S1 to S5), and the revision that put the logic on transistors was
read again against the measured figures (R1 to R5). The revision that routed the logic and counts
the energy until the channel is armed again was read the same way (E1 to E4), and so were the
benches of the drawn line and of power-up (D1 to D3). Where the covering
part is not built yet, the row says so and ``signoff/pending`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ninth fall of TB toggles X once more, and a conversion with no stop follows (about half
       of all stops at tt).
     - serious
     - LAST rises after the seventh edge of Y. A NOR latch in ``hs_pulse_former``, set on the first
       falling CKG edge after the eighth edge and cleared with SEN, then holds A's input low, so the
       ninth residue is never doubled and X toggles exactly nine times.
     - channel bench, ``good_conversions`` (a phantom DONE, or an edge of Y after DONE with no stop,
       makes it 5), every run going on for 6.5 periods after DONE
   * - 2
     - Gating STOP by level lets a second avalanche toggle X back, and a STOP already high at arming
       converts to a code near 250.
     - serious
     - STOP clocks an accept flip-flop that takes only the first rising edge after SEN rises. TB
       toggles X through its own stage.
     - channel bench run 0, with a second STOP inside the conversion and a STOP held high across the
       re-arm (``good_conversions``, ``fine_code_error_lsb``)
   * - 3
     - EN reaching both D and clock of the gate latch passes a 100 ps clock runt with the reset release.
     - serious
     - EN is taken by a TSPC flip-flop on the falling edge of the CLK pin, ahead of the receiver's
       gate, so the gate's enable settles during the low half and never moves while CLK is high.
       The flip-flop's keepers resolve an EN that changes near that edge well inside the low half.
       A plain latch transparent while CLK is low was rejected, because EN falling at a rising
       CLK edge leaves it at mid-rail. Reset and clears are released by EN retimed on one CKG edge.
     - clock_gate bench, ``min_pulse_ns`` over 16 EN phases at every corner
   * - 4
     - With the clock stopped, a TSPC node drifts to mid-rail at ff and 105 C, and the next stage
       draws crowbar current.
     - serious
     - The clear drives every inner TSPC node while the channel is disabled or at rest.
     - idle bench, TSPC nodes started at mid-rail (``disabled_current``)
   * - 5
     - X moving a few ps before the falling edge leaves the first TSPC stage at a mid level, and the
       XOR and the logic can read Y differently (up to 128 LSB).
     - moderate
     - A weak keeper on the first stage makes it regenerate.
     - sync bench, ``settle_ps`` with X stepped across the edge in 1 ps steps
   * - 6
     - Input widths in 0.5 ns steps sample one phase of the doubler's periodic error, so a 15 ps rms
       error reads zero and the gain can be 0.4 % off.
     - serious
     - 24 widths whose phases modulo 2 tau are spread by golden-ratio steps.
     - doubler bench, and a pytest case with a 250 ps periodic error that the fit must report
   * - 7
     - Stops a quarter period apart make cycles 3 to 8 alike, and the mean offset hides most of a
       loop gain error.
     - serious
     - Stop phases frac(0.1 + 0.618 k), one offset for the run.
     - pytest cases with a 3 % loop gain error on those phases. A low gain reads 4.1 LSB. A high gain
       reads only 1.6 LSB, which stays as a listed miss.
   * - 8
     - One conversion costs 4 to 12 CPU minutes, so four in one run pass the time-out and a 32-stop
       sweep can't run in CI.
     - serious
     - At most about 20 conversions in CI, each stop of a run in an ngspice process of its own, the
       32-stop sweep as ``make sweep``, N chosen with simulation time in mind.
     - CPU time table in ``README.md``, CI wall time
   * - 9
     - 96 cells of 85 ps hold only 8.16 ns, and a 12 ns pulse never reaches the far end at ss.
     - moderate
     - N tau of at least 8.4 ns at ff_cold, and the span row at ff_cold only.
     - doubler bench, ``span_ns`` at ff_cold
   * - 10
     - DIR and DIRB of each line carry about 0.4 pF, so the channel with its logic reaches 45 pJ.
     - moderate
     - No doubling in cycle 9, the counter's clock enabled only while it counts, and the energy given
       for the whole channel.
     - channel bench, ``energy_pj`` at tt
   * - 11
     - sqrt(5) times one doubler's sigma plus 0.9 % systematic error is 8.7 LSB at 3 sigma.
     - moderate
     - sigma(tau)/tau of at most 2 % per direction at ss_cold, and a systematic gain error of at most
       0.2 % per doubler.
     - doubler_mc, 30 fixed-seed samples. Channel mismatch samples as a make target are not built yet.
   * - 12
     - The precision budget weighted the error of TB(1) fully and ignored the correlation of A's and
       B's periodic errors.
     - minor
     - Weights of one half for cycle 1, halving for each later cycle, and the correlation carried by
       the model.
     - model bench, ``precision_ps`` (not built yet)
   * - S1
     - Y changes 0.05 to 0.15 ns after CKG rises. Behind a clock tree in the routed logic, an edge of
       Y can fall inside the setup and hold window, and N_1 comes out one high (128 LSB).
     - serious
     - The logic captures Y on the falling edge of CKG and counts with that copy only, so Y has half a
       period of margin either way. Input and output delays measured at each corner go into the
       flow's constraints.
     - the logic's self-checking bench and its flow (not built yet)
   * - S2
     - The logic runs in d_cosim and draws nothing from the simulated supply, so a channel at 45 pJ
       reads 37 pJ and passes.
     - moderate
     - The logic, placed and routed on the kit's cells, runs on transistors with its wiring over
       each stop's conversion at tt, fed by that run's CKG, RSTB, Y and BUSY, and its energy is
       added to ``channel.energy_pj``. The idle bench carries the same netlist in reset.
     - channel bench, ``energy_pj`` and ``energy_logic_pj``; idle bench, ``idd_ua``
   * - S3
     - A 5 ns disable while B's front is deep in its line leaves TB high. The re-enable releases the
       clears, TB falls, and X toggles with no stop.
     - serious
     - The logic keeps SEN low after reset until BUSY (TA or TB) is low, so the toggle stage and the
       accept flip-flop stay cleared until both doublers have returned.
     - channel bench run 1, a 5 ns disable during a 7.25 ns residue before its stop
   * - S4
     - The mean over all four stops includes the stop under test, so a first stop 7.8 LSB off reads
       5.85 LSB and passes.
     - moderate
     - ``ready_error_lsb`` takes its offset from the other three stops. The sweep will remove one
       common offset over all 32 stops.
     - pytest case with a 7.8 LSB first-stop error, channel bench
   * - S5
     - Four stops in one transient take about 48 CPU minutes, so CI can't meet its aim.
     - serious
     - The four stops run as four ngspice processes, one after another since D3, and their common
       offset is computed afterwards. CI aims at 30 minutes.
     - channel bench wall time, CI wall time in ``README.md``
   * - R1
     - RAW_VALID behind the Y-edge clock gate rises at Y2 and is not clocked again until Y3, so it
       stays high for a whole conversion and only one RAW count is read.
     - serious
     - RAW_VALID sits with the period counter behind the convert gate, which is open on every
       period while converting and for one period after, so it falls one period after it rises.
     - logic bench (one RAW_VALID pulse a cycle, checked on 256 codes), channel bench
       ``good_conversions`` at every corner
   * - R2
     - STOP gated by SEN: a STOP held high across a re-arm makes a clock edge when SEN rises, and a
       conversion with no stop reads about 250.
     - serious
     - STOP is gated ahead of the accept flip-flop's clock by the retimed enable RSTB, which stays
       high across re-arms. SEN stays on the flip-flop's reset only.
     - channel bench run 0 (STOP held high across the re-arm), idle bench with an avalanche every
       20 ns while disabled (``disabled_current``)
   * - R3
     - A 20 pJ budget for the doublings needs half the DIR load, and halving the enables' area raises
       the gain sigma at ss_cold past the 0.5 % row, which now holds at every corner.
     - serious
     - The enables keep their ratio to the data devices. DIR and DIRB share their charge when the
       front turns round, and the cell is slower, with longer data devices and every width at three
       quarters. The drawn cell stands its devices across the row, so no line node crosses the cell
       and a node carries about 2 fF of wiring, and 50 cells hold the span. On the extracted line a
       doubling's fixed energy is 0.433 pJ at tt, against 0.744 pJ on the first cut, and the gain
       sigma, run at every corner, reads 0.375 % at ss_cold (``signoff sim``).
     - channel bench ``energy_pj`` at tt, ``doubler_mc`` with 30 samples at every corner
   * - R4
     - The logic's 1.5 uA disabled budget had no means, because CKG is already stopped while
       disabled and only fewer cells cut the leakage.
     - moderate
     - Budgets of 2.5 uA for the logic on its synthesized netlist and 2.0 uA for the analog blocks
       with STOP gated, 4.5 uA in all.
     - idle bench with the routed logic on transistors (``idd_ua``, ``idd_logic_ua``)
   * - R5
     - A lost Y edge: the watchdog abandons the conversion with the period counter at 7, and every
       later conversion times out until EN is cycled.
     - moderate
     - The period counter is cleared on every Y edge, on the timeout and whenever the logic is not
       converting.
     - logic bench cases with a lost Y edge followed by a good conversion
   * - E1
     - The logic's energy targets sat below what its kit cells cost. Each converting period clocks
       the Y sampler and three counter flip-flops through an open gate (about 160 fJ), and each Y
       edge loads about fifteen flip-flops, so stop 1 costs at least 13.4 pJ of logic before wiring.
     - serious
     - Budget lines taken from the cells' sums: 180 fJ a period, 0.9 pJ a Y edge, 0.4 pJ a period
       from DONE to re-arming, 17.5 pJ routed, 37.5 pJ for the whole channel.
     - channel bench at tt on the routed netlist, ``energy_logic_pj`` and ``energy_pj``
   * - E2
     - The routed CKG pin (about 18 fF with its wire) was in no bench, while the replay drove the
       logic's clock from a buffer on the measured supply, and the channel's driver had been sized
       for 16 fF.
     - serious
     - The routed netlist's input cells and port wiring (``hs_logic_pins``) load CKG, RSTB, Y and
       BUSY in the channel, clocked_energy, sync and clock_gate benches. The replay drives the
       logic's pins with the channel's own waveforms, and the CKG driver is 1.6/3.2 um.
     - ``clock_gate_pulse`` and ``sync_settle`` at every corner, channel ``energy_pj``
   * - E3
     - BUSY is TA or TB and falls at any phase of the period, so an input delay from CKG is no
       bound on it.
     - moderate
     - BUSY is a false path in the flow's constraints. One flip-flop samples it and its output is
       used half a period later, only while waiting to arm.
     - flow bench ``setup_slack_ns``, channel run 1 (a disable while B's front is in its line)
   * - E4
     - Counting the energy to re-arming and on the routed netlist takes a met row past its limit.
     - moderate
     - The cuts were measured on replays with the new window first. A row still missed after three
       recorded attempts goes into ``signoff/pending`` with its best figure.
     - channel bench ``energy_pj`` at tt, ``doc/design_notes.rst`` (Energy to re-arming on the routed
       logic)
   * - D1
     - N = 5 cycles at ss_cold allow a conversion of up to 45 periods, but a run ended 48 periods
       after its stop, so a conversion of more than about 41 periods left too few armed periods
       for the judge and the bench raised instead of measuring.
     - moderate
     - A run may last 52.5 periods after its stop and ends 6.5 periods after DONE, both from the
       bench's constants.
     - pytest case of a 45-period conversion in each of the four runs, channel bench
   * - D2
     - The EN flip-flop has no reset, so after power-up it can pass one CKG pulse with RSTB released
       before the first falling CLK edge loads EN.
     - moderate
     - A clear that cannot race CLK needs CLK itself, so the worst case is measured and given in
       ``README.md``. The pulse and RSTB end with that edge, and the reset test shows the logic's
       outputs defined 1 ns after RSTB falls.
     - powerup bench rows ``powerup_rstb_clear``, ``powerup_ckg_quiet`` and ``powerup_rstb_held`` at
       every corner, reset test
   * - D3
     - CI took 226 CPU minutes, which on a 2-core machine is past its 120 minutes once the model
       bench is added, and the channel bench ran 16 runs side by side on cores that signoff gave to
       four commands.
     - serious
     - The channel bench runs its stops one after another, EN rises once the lines' power-up fronts
       can have died out, the logic's inputs are replayed within 15 mV, the clock gate bench's
       windows are shorter, and the delay-cell fault is aimed at a short doubler bench.
     - CPU time of ``.ci/run`` in ``README.md``
