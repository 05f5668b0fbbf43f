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
