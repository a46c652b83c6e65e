Runs outside CI
===============

These runs are too long for CI or go beyond the locked corners. They use trapezoidal integration
at reltol = 1e-3 and were made with ``signoff sim`` by the make target named, on the commit named.
Each section says whether the delay line was its schematic or its extracted layout.

Channel mismatch samples
------------------------

``make mismatch`` (``sweeps/mismatch.toml``) runs the channel bench at tt on eight fixed-seed
mismatch samples, four stops each, with one common offset per sample. The logic runs in d_cosim
only, because the energy row is judged on the nominal circuit. The run below is that command with
``-j 1``, on 2026-12-20 on commit 54411c8, with the 48-cell line as a schematic. The logic's gates
were reworked after it, with the same behaviour at its pins in the logic bench, and the line was
drawn, and it has not been run again on the extracted 50-cell line.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes of the four stops
     - Fine-code error (LSB)
     - First stop's error (LSB)
     - Good conversions
   * - 1
     - 244, 84, 184, 23
     - 1.439
     - 1.296
     - 4 of 4
   * - 2
     - 240, 83, 180, 22
     - 0.526
     - 0.701
     - 4 of 4
   * - 3
     - 242, 84, 183, 23
     - 1.162
     - 0.292
     - 4 of 4
   * - 4
     - 240, 84, 182, 25
     - 1.958
     - 2.611
     - 4 of 4
   * - 5
     - 238, 82, 179, 20
     - 0.940
     - 1.254
     - 4 of 4
   * - 6
     - 239, 82, 180, 23
     - 1.392
     - 1.677
     - 4 of 4
   * - 7
     - 244, 88, 183, 28
     - 1.665
     - 1.405
     - 4 of 4
   * - 8
     - 239, 83, 179, 24
     - 2.125
     - 1.931
     - 4 of 4

Every sample converted its four stops, with no stray conversion. The worst fine-code error was
2.125 LSB and the worst first stop 2.611 LSB, against the 6 LSB rows. On the 64-cell line, four
samples of an earlier run read at most 0.894 LSB, so the smaller devices of the slower cell show
here as they do in the gain sigma.

Stop-time sweep
---------------

``make sweep`` (``sweeps/sweep.toml``) converts 32 stops at tt, in stop groups 1 to 8 of four stops
each. The stops step through the period by the golden ratio as in the channel bench, whose own four
stops are group 0. ``signoff sim`` runs the sweep bench once for each group, two groups at a time,
and each group's four stops are four ngspice runs side by side. The logic runs in d_cosim only,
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
on clocked blocks that have not changed since. The idle bench was started at the crossed corners and
stopped unfinished, and the channel bench was not run at them, both for lack of CPU time, so the
pulse former and the disabled current are not checked there.
