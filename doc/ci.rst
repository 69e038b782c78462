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

The counts below are those of ``.ci/run`` on a fresh clone of the sized design, pinned to 2 cores with ``taskset`` (2026-12-21), counted by the command files that each run leaves.

============================================ ============ ==========================================
Part                                         ngspice runs Notes
============================================ ============ ==========================================
tests (``make test``)                        166          benches on the stand-in, headroom cases,
                                                          table and fit checks, the Monte Carlo runner
device tables (``make tables``)              30           5 processes, 3 temperatures, 2 devices
mismatch fit (``make pelgrom``)              24           one geometry of 200 instances a deck
design tables and worst-step sweep           51           30 tables of the design's own geometries
                                                          and 21 corners of the schematic
sign-off: gain and headroom, 21 corners each 42
sign-off: mismatch row, 10 corners x 40      400
sign-off: thd and noise, tt                  2
sign-off: faults, each on its own row        22           run in copies of the project
============================================ ============ ==========================================

That run reported 737 ngspice runs and 285 s of wall time on 2 cores; the same clone on 8 cores took 243 s. The plan budgeted about 560 runs; the tests and the sizer's own checks add the rest. ``make prediction-mc`` (180 runs), ``make size`` (no ngspice in the study, about 210 runs for the design tables of its candidates) and ``make mc500`` (500 runs) are run outside CI, and their records are committed.

Budget of the whole flow
------------------------

CI now holds every check of the fine VGA and ends in under 5 minutes on 2 cores, against the 60 minutes allowed. The later blocks each get their own limits file; at about 1 s an ngspice run they leave room for several times the present count.
