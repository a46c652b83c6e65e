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
each group's four stops are four ngspice runs one after another. The logic runs in d_cosim only,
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

``make sweep`` ran on 2026-12-21 on commit 9318ca1, on the extracted 50-cell line with the routed
logic's pins, the 1.6/3.2 um CKG driver and the channel run's 100 ps step cap, eight groups at a
time on 8 cores shared with other runs, in 42 minutes of wall time and 196 CPU minutes. All 32
stops converted, with codes that agree with their raw counts, and the largest error after one
common offset is 1.489 LSB (group 8, stop 0), against the 3 LSB of the stretch row
``fine_code_sweep``. Each group's own offset gives 0.699 to 1.259 LSB, which is what ``signoff sim``
prints for the row at each group, and a stop took 308 to 434 s of CPU time. The errors of the 32
stops, in LSB:

.. list-table::
   :header-rows: 1

   * - Group
     - Stop 0
     - Stop 1
     - Stop 2
     - Stop 3
   * - 1
     - -0.454
     - -0.556
     - -0.123
     - +1.096
   * - 2
     - +0.286
     - +0.253
     - -1.255
     - -0.037
   * - 3
     - +1.110
     - +0.175
     - -0.387
     - -1.174
   * - 4
     - +0.044
     - +0.960
     - -0.519
     - -0.306
   * - 5
     - +0.912
     - +0.033
     - +0.344
     - -0.438
   * - 6
     - +0.780
     - -0.184
     - +0.211
     - -0.570
   * - 7
     - +0.648
     - +0.700
     - +0.079
     - -0.703
   * - 8
     - -1.489
     - +0.457
     - -0.053
     - +0.160

The run before it, on commit 2e1851b before the logic was routed, read at most 1.643 LSB.

The sweep against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m hemistep.model_bench --sweep PARAMETERS build/sweep`` converts each stop of the sweep in
the model, at the phase that the sweep measured, and sets the model's code beside the recorded one.
PARAMETERS is the ``model_parameters.json`` that the model bench writes. The comparison below takes
the model of a ``signoff sim`` run of the model bench at tt on commit bde8f49, on the same circuit as
the sweep, and was made on 2026-12-21.

Every model code lies 1 or 2 LSB above the recorded one (1.34 LSB on average), an offset that the
cycle equations do not carry and that Start and Stop cancel. With each side's own offset removed
over the 32 stops, the errors differ by at most 0.656 LSB. The largest error is 1.046 LSB in the
model against 1.489 LSB recorded, and the rms error 0.538 LSB against 0.651 LSB, an agreement of
0.225 on the model row's terms.

.. list-table::
   :header-rows: 1

   * - Group, stop
     - Phase
     - Code, transistors
     - Code, model
     - Error, transistors (LSB)
     - Error, model (LSB)
   * - 1, 0
     - 0.55908
     - 122
     - 123
     - -0.454
     - -0.798
   * - 1, 1
     - 0.17587
     - 220
     - 221
     - -0.556
     - -0.900
   * - 1, 2
     - 0.79475
     - 62
     - 64
     - -0.123
     - +0.534
   * - 1, 3
     - 0.41279
     - 161
     - 162
     - +1.096
     - +0.752
   * - 2, 0
     - 0.03072
     - 2
     - 3
     - +0.286
     - -0.058
   * - 2, 1
     - 0.64778
     - 100
     - 101
     - +0.253
     - -0.091
   * - 2, 2
     - 0.26689
     - 196
     - 198
     - -1.255
     - -0.599
   * - 2, 3
     - 0.88493
     - 39
     - 41
     - -0.037
     - +0.620
   * - 3, 0
     - 0.50269
     - 138
     - 139
     - +1.110
     - +0.766
   * - 3, 1
     - 0.12013
     - 235
     - 236
     - +0.175
     - -0.169
   * - 3, 2
     - 0.73903
     - 76
     - 78
     - -0.387
     - +0.269
   * - 3, 3
     - 0.35705
     - 173
     - 175
     - -1.174
     - -0.518
   * - 4, 0
     - 0.97509
     - 16
     - 17
     - +0.044
     - -0.299
   * - 4, 1
     - 0.59195
     - 115
     - 116
     - +0.960
     - +0.617
   * - 4, 2
     - 0.21117
     - 211
     - 213
     - -0.519
     - +0.137
   * - 4, 3
     - 0.82919
     - 53
     - 55
     - -0.306
     - +0.350
   * - 5, 0
     - 0.44723
     - 152
     - 153
     - +0.912
     - +0.568
   * - 5, 1
     - 0.06489
     - 249
     - 250
     - +0.033
     - -0.311
   * - 5, 2
     - 0.68329
     - 91
     - 92
     - +0.344
     - -0.000
   * - 5, 3
     - 0.30133
     - 188
     - 190
     - -0.438
     - +0.218
   * - 6, 0
     - 0.91937
     - 31
     - 32
     - +0.780
     - +0.436
   * - 6, 1
     - 0.53670
     - 128
     - 130
     - -0.184
     - +0.473
   * - 6, 2
     - 0.15543
     - 226
     - 227
     - +0.211
     - -0.132
   * - 6, 3
     - 0.77347
     - 67
     - 68
     - -0.570
     - -0.914
   * - 7, 0
     - 0.39151
     - 166
     - 167
     - +0.648
     - +0.304
   * - 7, 1
     - 0.00890
     - 8
     - 9
     - +0.700
     - +0.356
   * - 7, 2
     - 0.62757
     - 105
     - 106
     - +0.079
     - -0.265
   * - 7, 3
     - 0.24561
     - 202
     - 203
     - -0.703
     - -1.046
   * - 8, 0
     - 0.86363
     - 43
     - 45
     - -1.489
     - -0.833
   * - 8, 1
     - 0.48061
     - 143
     - 144
     - +0.457
     - +0.114
   * - 8, 2
     - 0.09971
     - 240
     - 241
     - -0.053
     - -0.397
   * - 8, 3
     - 0.71773
     - 82
     - 84
     - +0.160
     - +0.816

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
