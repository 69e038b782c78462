CI budget
=========

CI must end within 60 minutes on 2 cores. ``.ci/run`` prints its ngspice run count and its wall time at the end, and the count is compared below with the plan's budget of about 560 runs.

Measured run times
------------------

The times below were measured on 2026-12-21 on this machine (ngspice 45, kit models from ``libs.tech/combined``), each run on one thread.

================================================ ========= =========
Run                                              Time      Memory
================================================ ========= =========
models of one corner, no device                  0.22 s    19 MB
gain bench, schematic block of 153 devices, tt   0.80 s    78 MB
gain bench, one mismatch sample at tt_low_cold   0.92 s    78 MB
device table deck, 12 geometries, own models     0.32 s    15 MB
================================================ ========= =========

Loading the models takes a fraction of a run. The plan's figure of 12 to 15 s a run (8 s of it on models) was not seen here, so the plan's condition of 4 cores is dropped and CI is budgeted for 2. The table decks load only the FET models (``doc/tables.rst``); the sign-off benches load what sign-off gives them.

Runs of CI
----------

============================================ ============ ==========================================
Part                                         ngspice runs Notes
============================================ ============ ==========================================
tests (``make test``)                        22           benches on the stand-in, headroom cases,
                                                          table checks, the shorted-controls case
device tables (``make tables``)              30           5 processes, 3 temperatures, 2 devices
gain bench, 21 corners                       21
headroom bench, 21 corners                   21           one process for all six settings
mismatch row, 10 corners x 40 samples        400
thd and noise benches, tt                    2
faults, each on its own row                  about 30     run in copies of the project
============================================ ============ ==========================================

``.ci/run`` on a fresh clone, before the device tables were added, reported 482 ngspice runs, 132 s of wall time on 8 cores and 242 s when pinned to 2 cores with ``taskset`` (runs of 2026-12-21). The mismatch row took 163 s of the 2-core run. The plan budgeted about 560 runs. The device tables add 30 runs and about 9 s on 2 cores.

Budget of the whole flow
------------------------

The sizer's later steps will add the Pelgrom fit (24 decks of 200 instances, about 8 s each by the plan's figure of 45 s for 1200 instances), the worst-step sweep (21 runs) and the prediction check, which reads a committed record and runs no ngspice. By that estimate CI stays near 6 minutes on 2 cores, well inside the 60 minutes. The 500-sample Monte Carlo of ``make mc500`` runs outside CI.
