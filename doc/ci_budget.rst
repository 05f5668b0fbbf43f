CI budget
=========

CI has 60 minutes on a machine that may have only two cores. We time the whole ``.ci/run`` from a fresh clone on two cores, with ``CI=true`` and an empty HOME, as ``taskset -c 0,1 bash .ci/run``.

Shifted-source mirror
---------------------

With the shifted-source mirror as the only cell, the whole run took 45.8 s of wall time (45.0 s user, 4.7 s system) and ended with SIGNOFF OPEN and exit 0. Its steps, timed again one by one on the same two cores:

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - virtual environment and packages, with an empty pip cache
     - 26.7
   * - ``make test`` (builds the cells, 103 unit tests)
     - 17.2
   * - ``signoff run signoff/smidgen.toml``
     - 5.8

The package install depends on the registry's speed and varies from run to run, which is why the steps add up to more than the whole run.

The checks of the sign-off inside the whole run, from its report.json. signoff runs them side by side, so their times add up to more than a run's wall time.

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0.0
   * - drc
     - pass
     - 4.4
   * - lvs
     - pass
     - 0.7
   * - pex
     - pass
     - 0.7
   * - spec (mirror_dc at 18 points)
     - open
     - 6.0
   * - lef, rebuilt, goals, faults
     - not applicable
     - 0.0

The mirror_dc bench runs two sweeps of 13 and 17 points in one ngspice process per corner, temperature and supply. Each run takes well under a second, so its ``minutes = 2`` is a generous ceiling. Most of the unit tests' time goes to tests/test_mirror_op.py, which runs four ngspice decks. The budget of the plan still has room for the front-end benches, which are not built yet.

Primitives
----------

With the four primitives (shifted_mirror_p, matched_pair, mim_array and splitter_ladder) beside the nMOS mirror, the whole run on a fresh clone, on two cores with ``CI=true``, an empty HOME and the plain PATH ``/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``, took 58.1 s of wall time (59.0 s user, 6.3 s system) and ended with SIGNOFF OPEN and exit 0. This was commit 3c7b2d0, the four primitives merged with their note. Its steps were timed again one by one on the same two cores, the virtual environment and ``make test`` in a fresh clone of commit f46e6bb (which adds only the study targets) and ``signoff run`` in the clone of the whole run:

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - virtual environment and packages, with an empty pip cache
     - 23.9
   * - ``make test`` (builds the five cells, 392 unit tests)
     - 25.1
   * - ``signoff run signoff/smidgen.toml``
     - 12.4

The checks of the sign-off inside the whole run, from its log:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0
   * - drc (five cells)
     - pass
     - 6
   * - lvs (five cells)
     - pass
     - 5
   * - pex (five cells)
     - pass
     - 5
   * - spec (mirror_dc and splitter_dc at nine points each, plus the supply ends of mirror_dc)
     - open
     - 10

Of the unit tests, the two decks of tests/test_mirror_op.py take 17 s and the MiM extraction test (``signoff extract`` and one ngspice run) 6 s. The splitter_dc bench is one operating point per run, so its ``minutes = 1`` is a generous ceiling. The whole run stays far inside the hour, with the front-end benches still to come.

Guard ring and the mirror in its island
---------------------------------------

With the guard ring, mirror_island, its island_dc bench and rows, the guard-ring check and its two faults, the whole ``.ci/run`` on a fresh clone of commit 27e5157 took 76.6 s of wall time (79.2 s user, 9.8 s system) on two cores with ``CI=true`` and an empty HOME, and 81.6 s with the plain PATH as well. The two runs went at the same time on different pairs of cores. Both ended with SIGNOFF OPEN and exit 0, with 440 unit tests passing and ``guard ring: PASS mirror_island``.

The checks of the sign-off in the first run, from its log:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0
   * - drc (7 cells)
     - pass
     - 5
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 4
   * - pex
     - pass
     - 4
   * - spec (mirror_dc and island_dc at 18 points each, splitter_dc at 9)
     - open
     - 12
   * - faults (ring_segment_deleted, gate_jumper_unlabelled)
     - pass
     - 9

Each fault copies the project, rebuilds it and runs ``make guard-ring``, about 9 s for both side by side. The run stays far inside the 60 minutes.

Mirror repairs
--------------

The repairs add the benches mirror_ac (18 runs) and mirror_recovery (9 runs), and two rows on 40 mismatch samples at three temperatures (mirror_cell_flatness and mirror_cell_sigma share 120 runs of mirror_dc). On a fresh clone of commit 0fabded, ``.ci/run`` took 122.8 s of wall time on two cores with ``CI=true`` and an empty HOME, and 105.7 s with the plain PATH as well, each run alone on its pair of cores. Both ended with SIGNOFF OPEN and exit 0, with 528 unit tests passing and ``guard ring: PASS mirror_island``.

The checks of the sign-off in the first run, from its log:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0
   * - drc (7 cells)
     - pass
     - 6
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 6
   * - pex
     - pass
     - 6
   * - spec (mirror_dc at 18 points and 120 samples, island_dc at 18 points, mirror_ac at 18, mirror_recovery at 9, splitter_dc at 9)
     - open (mirror_cell_recovery at 85 C, and the front end's rows)
     - 43
   * - faults (ring_segment_deleted, gate_jumper_unlabelled)
     - pass
     - 10

The unit tests took 34 s, of which the deck of tests/test_mirror_poles.py adds about 4 s. The mismatch samples are the largest new item. The run stays far inside the 60 minutes.

Bias block
----------

The bias block adds the benches bias_dc and bias_startup on its schematic, six rows and the fault shift_cap_removed, and the mirror's own rows that take mirror_dc now run at VSN of 0.10, 0.30 and 0.33 V (mirror_dc from 138 to 423 runs, island_dc from 18 to 54). On fresh clones of commit d6a98b6, ``bash .ci/run`` took 25.2 min of wall time on two cores with ``CI=true`` and an empty HOME, and 25.1 min with the plain PATH as well, the two runs side by side on different pairs of cores. Both ended with SIGNOFF OPEN and exit 0, with 757 unit tests passing and ``guard ring: PASS mirror_island``.

The checks of the sign-off in the first run, from its report.json:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0
   * - drc (7 cells, bias has no layout)
     - pass
     - 6
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 5
   * - pex
     - pass
     - 5
   * - spec (mirror_dc 423 runs with 360 samples, island_dc 54, mirror_ac 18, mirror_recovery 9, splitter_dc 9, bias_dc 46 with 40 samples, bias_startup 18)
     - open (mirror_cell_recovery at 85 C, the bias block's rows for want of a layout, and the front end's rows)
     - 610
   * - faults (ring_segment_deleted, gate_jumper_unlabelled, shift_cap_removed)
     - pass
     - 830

A bias_dc run takes about 20 s inside the loaded run: 52 operating points and three transients of 60 us at steps of at most 20 ns. A bias_startup run takes about 7 s. bias_dc's ``minutes = 8`` is set by the fault shift_cap_removed, whose oscillating follower takes 110 s for one run alone on an idle core and ran past the first ceiling of 2 minutes in CI. That fault is now the largest item of the run, and it stays far inside the 60 minutes. In an earlier run on commit c90dc7a, with both mismatch rows of the bias block at 1.62 V and 1.98 V, spec took 977 s and the fault ran past its ceiling, so the samples now run at 1.62 V only, where the drift is worst.

Converter
---------

The converter adds the front end's schematic with the benches fe_linearity and fe_reset, four rows (three at nine points each, and reset_residual_samples on 40 samples), and the faults cap_halved and cap_halved_slope. On fresh clones of commit 2e72b14, ``bash .ci/run`` took 34.0 min of wall time on two cores with ``CI=true`` and an empty HOME (2038.8 s, 3862 s user), and 33.9 min with the plain PATH as well (2035.2 s), the two runs side by side on different pairs of cores. Both ended with SIGNOFF OPEN and exit 0, with 817 unit tests passing and ``guard ring: PASS mirror_island``. An earlier pair of runs on commit 3fb59e5, without the sampled row, took 29.7 min each.

The checks of the sign-off in the first run, from its report.json:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - not applicable (no ../shared/lock beside the clone)
     - 0
   * - drc (7 cells, bias and frontend have no layout)
     - pass
     - 8
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 5
   * - pex
     - pass
     - 5
   * - spec (the runs of the bias block's section, and fe_linearity 9, fe_reset 49 with 40 samples)
     - open (mirror_cell_recovery at 85 C, reset_residual_samples, the bias block's and the converter's rows for want of a layout, and the front end's other rows)
     - 1186
   * - faults (ring_segment_deleted, gate_jumper_unlabelled, shift_cap_removed, cap_halved, cap_halved_slope)
     - open (cap_halved, which row 2 is not expected to catch)
     - 777

Inside the loaded run an fe_linearity run took 28 s to 39 s (five transients, the one at 100 pA over 5.5 ms) and an fe_reset run 13 s to 22 s (a short transient and one of 560 us at each of three supplies), by the times of their files. No run was run again for a jump of V_lo (retried_points and retried_supplies were 0 in every run). The ceilings are ``minutes = 3`` and ``minutes = 2``. The 40 samples of fe_reset add about 5 minutes, and the two new faults each rerun fe_linearity at nine points. The whole run stays about 26 minutes inside the hour.

Power-up and static current
---------------------------

The power-up issue adds the benches fe_startup and fe_static on the front end's schematic and the rows startup, startup_hot_supply and static_current (nine, three and nine points). On a fresh clone of commit d3f005b, ``bash .ci/run`` took 38.1 min of wall time on two cores (``taskset -c 0,1``) with ``CI=true`` and an empty HOME (2286 s), and ended with SIGNOFF OPEN and exit 0, with 864 unit tests passing and ``guard ring: PASS mirror_island``. Other runs of the study targets shared the machine's other cores at the time.

The checks of the sign-off in that run, from its report.json:

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - not applicable (no ../shared/lock beside the clone)
     - 0
   * - drc (7 cells, bias and frontend have no layout)
     - pass
     - 5
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 4
   * - pex
     - pass
     - 4
   * - spec (the runs of the converter's section, and fe_startup 12, fe_static 9)
     - open (mirror_cell_recovery at 85 C, reset_residual_samples, startup_hot_supply, the rows of the bias block and the front end for want of a layout, and the front end's other rows)
     - 1493
   * - faults (ring_segment_deleted, gate_jumper_unlabelled, shift_cap_removed, cap_halved, cap_halved_slope)
     - open (cap_halved, which row 2 is not expected to catch)
     - 732

Inside the loaded run an fe_startup run took 69 s to 82 s (six transients, the two at 100 pA over about 19 ms) and an fe_static run 2 s to 3 s, by the times of their files. The ceilings are ``minutes = 5`` and ``minutes = 1``. The two benches add about 8 minutes to the spec check, which took 1493 s against 1186 s on commit 2e72b14. The whole run stays about 22 minutes inside the hour.

Power-up repair
---------------

The power-up repair adds the bench fe_startup_mc (80 runs, the own row startup_samples at tt by -40 and 85 C), gives fe_startup the sensor's capacitance and device bypass, widens the reference amplifier's tail and fits every nodeset of the bias block's and the front end's benches again. On a fresh clone of commit 7ef45e7, ``bash .ci/run`` took 48.9 min of wall time (2931 s) on two cores (``taskset -c 0,1``) with ``CI=true`` and an empty HOME, and ended with SIGNOFF OPEN and exit 0, with 905 unit tests passing and ``guard ring: PASS mirror_island``. Other studies ran on the machine's other six cores at the time.

.. list-table::
   :header-rows: 1

   * - check
     - status
     - time (s)
   * - lock
     - pass
     - 0
   * - drc (7 cells, bias and frontend have no layout)
     - pass
     - 6
   * - lvs
     - open (dnw_guard_ring, a 'tool:' row)
     - 5
   * - pex
     - pass
     - 5
   * - spec
     - open (mirror_cell_recovery at 85 C, the rows of the bias block and the front end for want of a layout, and the front end's other rows)
     - 2361
   * - faults (ring_segment_deleted, gate_jumper_unlabelled, shift_cap_removed, cap_halved, cap_halved_slope)
     - open (cap_halved, which row 2 is not expected to catch)
     - 499

The spec's runs, each from the writing of its deck to its last output file in the same run. Two runs shared the two cores at every moment and ngspice runs one thread, so a run's time is close to its CPU time, and the column adds up to the spec's 2361 s on two cores.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - core-minutes
     - mean run (s)
     - longest run (s)
   * - fe_startup_mc
     - 80
     - 31.1
     - 23.4
     - 30.9
   * - fe_startup
     - 12
     - 15.4
     - 77.0
     - 88.8
   * - bias_dc
     - 46
     - 13.0
     - 16.9
     - 26.6
   * - fe_reset
     - 49
     - 8.1
     - 9.9
     - 14.1
   * - fe_linearity
     - 9
     - 3.7
     - 24.6
     - 28.2
   * - mirror_dc
     - 423
     - 2.4
     - 0.3
     - 4.5
   * - bias_startup
     - 18
     - 1.6
     - 5.4
     - 10.8
   * - island_dc
     - 54
     - 0.6
     - 0.6
     - 2.5
   * - fe_static
     - 9
     - 0.3
     - 1.8
     - 2.6
   * - mirror_ac
     - 18
     - 0.1
     - 0.3
     - 0.3
   * - mirror_recovery
     - 9
     - 0.1
     - 0.5
     - 0.6
   * - splitter_dc
     - 9
     - 0.1
     - 0.4
     - 0.6
   * - total
     - 756
     - 76.4
     -
     -

fe_startup_mc takes 31 core-minutes, about 23 s a sample, about 4,500 time points a run, of which the step limit of a two-thousandth of the run accounts for 2,000 and the converter's resets for most of the rest. In trials on four samples at 85 C, a step limit four times larger saved 15 % of the time and a reltol of 1e-4 10 %, and neither is taken. fe_reset's nodeset, fitted to the front end's own operating point, took its runs from about 15 s to 10 s. The faults took 499 s against 732 s on commit d3f005b, which we have not split by fault. The spec's 76 core-minutes are over the plan's line of 60 for release 2 before any bench of rows 1, 3, 4 and 5 has been added, so the benches' cost is the next work (the plan's Budgets). The whole run stays 11 minutes inside the hour.
