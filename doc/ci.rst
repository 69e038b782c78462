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

The counts below are those of ``.ci/run`` on a fresh clone of commit 95c33cb (the coarse Gm sized by the tool), pinned to 2 cores with ``taskset`` and run with an empty HOME (2026-12-22), counted by the command files that each run leaves.

============================================ ============ ==========================================
Part                                         ngspice runs Notes
============================================ ============ ==========================================
tests (``make test``)                        105          benches on the stand-ins, headroom cases,
                                                          table and fit checks, the Monte Carlo runner
device tables (``make tables``)              30           5 processes, 3 temperatures, 2 devices
mismatch fit (``make pelgrom``)              24           one geometry of 200 instances a deck
design tables                                60           30 tables of each block's search space and
                                                          design, built once each
worst-step sweep                             21           21 corners of a schematic; both blocks write
                                                          the same folder, so the first block's 21
                                                          are not counted
fine VGA sign-off                            931          gain and headroom at 21 corners, 400
                                                          mismatch samples, thd, noise, the faults,
                                                          and sign-off's 444-run clean copy that the
                                                          faults are compared with
coarse Gm sign-off                           910          the same benches and clean copy, and the
                                                          coarse Gm's faults
============================================ ============ ==========================================

That run reported 2081 ngspice runs and 2800 s of wall time, and passed: 568 tests, both blocks' worst-step, prediction and optimum checks, SIGNOFF PASS for both blocks, and the extraction check of both. A test run of the whole suite ran on the machine's other cores at the same time. The coarse Gm's optimum check predicts the design and its 24 smaller neighbours from the tables and runs no ngspice. The design tables were built up to three times a block before, because the checks depended on a target that always runs; they are now built once for each design file, and the wall time stayed within that of the earlier runs with the optimum check added. The run of e19a11f reported the same 2081 runs and 2718 s, and that of 2a26b4f 2920 s with no other job on the machine, so the wall time varies by about 10% between runs. The run of commit bcc3574 ended in SIGNOFF FAIL for the fine VGA: its faulty copies, from a project over 3 GB, lacked the tables of the law_patch fault, which e19a11f names in its ``needs``. Earlier runs: commit 012508f 1153 runs and 1760 s, commit 8d2e377 1131 runs and 1661 s, and the fine VGA alone (2026-12-21) 737 runs and 285 s. ``make prediction-mc`` (600 runs for the coarse Gm), ``make size`` (no ngspice in the study, 30 runs for the design tables of its space) and ``make mc500`` (500 runs) are run outside CI, and their records are committed.

Budget of the whole flow
------------------------

CI holds every check of both blocks and ends in 45 to 49 minutes on 2 cores, against the 60 minutes allowed; the two sign-offs take most of it. The later blocks each get their own limits file, and CI has 11 to 15 minutes left for them.
