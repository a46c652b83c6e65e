Runs outside CI
===============

These runs are too long for CI or go beyond the locked corners. They use trapezoidal integration
at reltol = 1e-3 and were made with ``signoff sim`` by the make target named, on the commit named.
Each section says whether the delay line was its schematic or its extracted layout.

Channel mismatch samples
------------------------

``make mismatch`` (``sweeps/mismatch.toml``) runs the channel bench at tt on eight fixed-seed
mismatch samples, four stops each, with one common offset per sample. The logic runs in d_cosim
only, because the energy row is judged on the nominal circuit. The run below is that command on
2026-12-21 on commit a227862, on the extracted 50-cell line with the routed logic's pins and the
1.6/3.2 um CKG driver, eight samples at a time on 8 cores, in 39 minutes of wall time. A stop took
402 to 626 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes of the four stops
     - Fine-code error (LSB)
     - First stop's error (LSB)
     - Good conversions
   * - 1
     - 243, 86, 184, 25
     - 0.718
     - 0.957
     - 4 of 4
   * - 2
     - 243, 85, 183, 24
     - 0.411
     - 0.058
     - 4 of 4
   * - 3
     - 240, 84, 180, 25
     - 2.121
     - 1.932
     - 4 of 4
   * - 4
     - 242, 86, 183, 25
     - 1.203
     - 1.604
     - 4 of 4
   * - 5
     - 242, 86, 181, 25
     - 1.336
     - 0.993
     - 4 of 4
   * - 6
     - 242, 84, 182, 23
     - 0.405
     - 0.047
     - 4 of 4
   * - 7
     - 244, 88, 182, 28
     - 2.313
     - 1.048
     - 4 of 4
   * - 8
     - 243, 86, 183, 26
     - 0.876
     - 0.952
     - 4 of 4

Every sample converted its four stops, with no stray conversion. The worst fine-code error is
2.313 LSB (sample 7) and the worst first stop 1.932 LSB (sample 3), against the 6 LSB rows. The run
of 2026-12-20 on the 48-cell schematic read at most 2.125 and 2.611 LSB.

Stop-time sweep
---------------

``make sweep`` (``sweeps/sweep.toml``) converts 32 stops at tt, in stop groups 1 to 8 of four stops
each. The stops step through the period by the golden ratio as in the channel bench, whose own four
stops are group 0. ``signoff sim`` runs the sweep bench once for each group, a group a core, and
each group's four stops are four ngspice runs one after another. The run below was made before
that, with two groups at a time and each group's stops side by side. The logic runs in d_cosim only,
because the energy is not judged here. The fine-code error that a group prints, and that the row
``fine_code_sweep`` judges at each group, has that group's own offset removed.

A group's own offset would hide a shift of the whole group, so the sweep's figure is taken after
all groups have run. ``python3 -m hemistep.sweep --collect build/sweep`` reads each stop's code and
measured phase from the groups' logs, unwraps the codes against the ideal code of each phase, and
removes one common offset, the mean deviation over all 32 stops. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``fine_code_error_lsb``
     - largest error of the 32 stops after the common offset, in LSB
   * - ``worst_group``, ``worst_stop``
     - the stop group and the stop within it that carry that error
   * - ``good_conversions``
     - conversions whose code agrees with their raw counts, of 32

A group whose run failed, or a stop with no code or phase in its group's log, makes the collection
name the failed groups and exit non-zero, and no figure is printed then. ``make sweep`` fails in that
case too.

``make sweep`` ran on 2026-12-21 on the extracted 50-cell line of commit 2e1851b, two groups at a
time on 8 cores, in 41 minutes of wall time. All 32 stops converted, with codes that agree with
their raw counts, and the largest error after one common offset is 1.643 LSB (group 1, stop 3),
against the 3 LSB of the stretch row ``fine_code_sweep``. The errors of the 32 stops, in LSB:

.. list-table::
   :header-rows: 1

   * - Group
     - Stop 0
     - Stop 1
     - Stop 2
     - Stop 3
   * - 1
     - -0.060
     - -0.001
     - -0.575
     - +1.643
   * - 2
     - -0.233
     - -0.174
     - -0.707
     - +0.511
   * - 3
     - +0.657
     - -0.291
     - -0.840
     - -0.626
   * - 4
     - -0.408
     - +0.531
     - +0.028
     - +0.241
   * - 5
     - -0.540
     - -0.629
     - -0.109
     - -0.891
   * - 6
     - +1.327
     - +0.203
     - -0.241
     - -0.023
   * - 7
     - +0.195
     - +0.247
     - +0.627
     - -1.155
   * - 8
     - +0.058
     - +1.033
     - -0.505
     - +0.708

Each group's own offset gives 0.433 to 1.391 LSB, which is what ``signoff sim`` prints for the row
at each group. A stop took 450 to 646 s of CPU time with two groups sharing the machine.

Crossed corners
---------------

``make crossed`` (``sweeps/crossed.toml``) runs each block's shortest bench at corners that cross
process, supply, temperature and passives beyond the locked ones. The channel contains no kit
resistor or capacitor, so the passive corners change nothing, and ss with bcs reads the same as
ss_cold, and ff with wcs the same as ff_cold, to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Doubler gain
     - Doubler residual (ps)
     - Synchronizer settle (ps)
     - Narrowest CKG pulse (ns)
   * - ss_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 2.0021
     - 7.6
     - 414
     - 2.475
   * - ss_bcs
     - ss, 1.08 V, -40 C, bcs
     - 2.0030
     - 9.3
     - 852
     - 2.462
   * - ff_hot_low
     - ff, 1.08 V, 105 C, bcs
     - 2.0036
     - 5.5
     - 453
     - 2.481
   * - ff_wcs
     - ff, 1.32 V, -40 C, wcs
     - 2.0022
     - 5.1
     - 271
     - 2.487
   * - sf_hot
     - sf, 1.08 V, 105 C
     - 2.0017
     - 17.0
     - 516
     - 2.470
   * - sf_cold
     - sf, 1.08 V, -40 C
     - 2.0022
     - 11.1
     - 676
     - 2.470
   * - fs_hot
     - fs, 1.08 V, 105 C
     - 2.0020
     - 18.9
     - 593
     - 2.476
   * - fs_cold
     - fs, 1.08 V, -40 C
     - 2.0051
     - 23.5
     - 852
     - 2.473

The doubler's residual misses the 15 ps of its row at sf, 1.08 V, 105 C, at fs, 1.08 V, 105 C and
at fs, 1.08 V, -40 C, where the rise and fall delays of a stage differ most. The doubler figures are
from one ``signoff sim sweeps/crossed.toml doubler`` run at all eight corners on 2026-12-21 on the
extracted 50-cell line of commit 2e1851b. The extracted 36-cell line of the previous cell read 27.9,
10.9 and 16.6 ps at those corners and 16.8 ps at sf, 1.08 V, -40 C, and the 48-cell schematic 17.3,
17.8 and 21.3 ps.
``signoff/pending`` lists that miss. The gain, the synchronizer and the clock gate hold at every
crossed corner. The synchronizer and clock gate columns are from the earlier ``make crossed`` run,
on clocked blocks that have not changed since.

The idle and channel benches ran at the four corners with sf and fs at 1.08 V, by ``signoff sim
sweeps/crossed.toml idle channel --corner NAME``, one corner a command and all four at once, on
2026-12-21 on commit 43d3cc2. The channel bench at fs_cold reached its time limit in that run with
three stops done, and was run again alone at fs_cold on commit a227862. The circuit is the same in
both, the extracted 50-cell line with the routed logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Codes of the four stops
     - Fine-code error (LSB)
     - First stop's error (LSB)
     - Good conversions
     - Disabled current (uA)
     - Change from the 20 ns before
   * - sf_hot
     - sf, 1.08 V, 105 C
     - 249, 92, 192, 32
     - 1.954
     - 2.063
     - 4 of 4
     - 0.875 (0.591 logic)
     - 1.98 %
   * - sf_cold
     - sf, 1.08 V, -40 C
     - 251, 91, 188, 30
     - 1.841
     - 2.455
     - 4 of 4
     - 0.0259 (0.0097 logic)
     - 17.3 %
   * - fs_hot
     - fs, 1.08 V, 105 C
     - 248, 89, 185, 30
     - 1.801
     - 0.979
     - 4 of 4
     - 0.647 (0.284 logic)
     - 2.9 %
   * - fs_cold
     - fs, 1.08 V, -40 C
     - 245, 89, 187, 25
     - 2.138
     - 1.001
     - 4 of 4
     - 0.0244 (0.0078 logic)
     - 14.4 %

Every stop converted at all four corners, with no stray conversion, and the worst fine-code error is
2.138 LSB at fs_cold against the 6 LSB row. The disabled current is at most 0.875 uA against 5 uA.
It was still falling at the end of the 80 ns run, by 2 to 3 % at 105 C and by 14 to 17 % at -40 C,
where it is only 25 nA, so these figures are upper bounds of the settled current. The project's
own 1 % row on that change is judged only at ff, 1.32 V, 105 C, where the current is largest.
