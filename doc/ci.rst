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
================================================ ========= =========

Loading the models takes a fraction of a run, so a deck that loads only the two FET models would save little. The plan's figure of 12 to 15 s a run (8 s of it on models) was not seen here.

Runs of the current CI
----------------------

============================================ ============ ==========================================
Part                                         ngspice runs Notes
============================================ ============ ==========================================
tests (``make test``)                        2            the gain bench on the ideal stand-in
gain bench, 21 corners                       21           schematic until the block is laid out
============================================ ============ ==========================================

``.ci/run`` on a fresh clone, pinned to 2 cores with ``taskset``, reported 23 ngspice runs and 34 s of wall time, most of it the Python set-up (run on 2026-12-21).

Budget of the whole flow
------------------------

====================================== ============ ================
Part                                   ngspice runs Core time
====================================== ============ ================
gain bench, 21 corners                 21           about 20 s
mismatch row, 10 corners x 40 samples  400          about 7 min
headroom, thd and noise rows           about 45     about 1 min
three faults, each with its row        about 70     about 2 min
own checks (tables, fits, sweeps)      about 30     to be measured
====================================== ============ ================

At about 1 s a run the whole flow needs about 10 core-minutes of ngspice, about 5 minutes on 2 cores, plus DRC, LVS and extraction. The mismatch row is not built yet, so this budget is checked only once it is (``fine_vga:spec:mismatch`` on the pending list).
