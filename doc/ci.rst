CI budget
=========

CI must end within 60 minutes with every block signed off whole. The project's own steps (environment, tables, tests and checks, everything before the first ``signoff run``) must fit in 10 minutes on 8 cores, and each block's sign-off is lean in runs, never in rows, corners, samples or faults (``architecture.md``, section "CI time"). ``.ci/run`` prints each part's wall time and ngspice run count as it ends, and at the end the parts again, the project's own time, the whole run count and the wall time.

A part's runs are counted by the command files (``*.cmd``) that its ngspice runs wrote or rewrote under ``build/``, so a run is counted once even where an earlier part left a file of the same name. Each block's worst-step sweep runs in a folder of its own, and sign-off leaves a command file in the folder of each of its runs.

Loading the kit
---------------

Every deck of the project's own steps includes the kit's section of a process with its files written out in full (``spice.models``), as sign-off's decks do. Through ``.lib .../combined/sky130.lib.spice SECTION`` ngspice reads the same files several times slower. Each pair below was run alone, one thread each, on 2026-12-23; the ``.lib`` column is the earlier form of each deck.

=============================================================== ============ ============ ===================================================
Deck                                                            ``.lib``     Includes     Figures
=============================================================== ============ ============ ===================================================
operating point of one ``nfet_01v8``, 1/0.15 um, 0.5 V, tt       4.28 s       0.23 s       -3.70736e-08 A in both
device table ``nfet_tt_27``, 12 geometries, 10800 points         5.35 s       1.69 s       the same raw data; the tables of ``make tables``
                                                                                           equal array by array
mismatch fit point ``nfet_0.5_0.15``, 200 instances, ``tt_mm``   4.91 s       1.23 s       the same raw data, sigma(VT) 44.1354 mV in both
Monte Carlo sample of the fine VGA's schematic, tt_low_cold,     4.58 s,      0.84 s,      the same six steps (1.89055 dB to 2.13316 dB) and
seed 1001, ``montecarlo.sample``                                 4.73 s       0.87 s       setting-0 gain (-0.164854 dB) in both
=============================================================== ============ ============ ===================================================

The device tables and the mismatch fit had loaded a cut of the section before (the device's sub-circuit alone), which took about as long as the includes and gave the same figures. The worst-step sweep, the Monte Carlo runner, the tests' decks and ``make op-points`` had loaded the section through ``.lib``; the hand sizing's operating points of ``doc/fine_vga.rst`` come out the same to the last printed digit.

THD bench
---------

The THD benches of both blocks integrated each harmonic over five periods at a 0.02 ns step, and the ends of the integrals, which fall between time points, leaked the fundamental into the harmonics at about -100 dB. They now run 300 ns at a 0.1 ns step and analyse the last two periods under a Hann window, which scales every harmonic alike and takes the integrands to zero at the ends. Both forms were run once on the extracted netlists of the sign-off run of 2026-12-23 at tt (the times with other runs on the machine):

=================== ========================== ==========================
Block               Five periods, 0.02 ns      Two windowed periods, 0.1 ns
=================== ========================== ==========================
fine VGA            -108.167 dB, 94.9 s        -108.181 dB, 10.5 s
coarse Gm           -41.5763 dB, 47.2 s        -41.5753 dB, 6.8 s
=================== ========================== ==========================

On the fine VGA's schematic a 0.1 ns step over two periods read -98.8 dB without the window and -111.69 dB with it, against -111.72 dB of the old bench; with the window even a 0.2 ns step read -111.71 dB.

Runs of CI
----------

Both runs below are ``.ci/run`` on a fresh clone of commit d36052a with an empty HOME, on 2026-12-23: once on all 8 cores of this machine with no other work on it, and once pinned to 2 cores with ``taskset -c 0,1`` while other work ran on the six other cores. Both ended with exit 0: 609 tests passed, every worst-step, prediction and optimum check passed, both blocks signed off with SIGNOFF PASS (the fine VGA's four faults and the coarse Gm's three caught), and the extraction check of both passed. On 8 cores the two sign-offs ran side by side; on 2 cores one after the other.

================================== ============= ============= ============ ============================================
Part                               8 cores       2 cores       ngspice runs Notes
================================== ============= ============= ============ ============================================
environment                        22 s          25 s          0            a new venv, pytest-xdist with it
device tables                      10 s          31 s          30
mismatch fit                       7 s           18 s          24
design tables, fine VGA            5 s           11 s          30           the design, its copies and neighbours only
design tables, coarse Gm           41 s          115 s         30           19 of the space's 24 geometries
tests                              71 s          198 s         204          609 tests side by side, with the small spaces'
                                                                            tables that they build once
worst-step check, fine VGA         8 s           18 s          21
prediction check, fine VGA         2 s           2 s           0
optimum check, fine VGA            30 s          109 s         0            worker processes, one a core
worst-step check, coarse Gm        5 s           10 s          21
prediction check, coarse Gm        2 s           3 s           0
optimum check, coarse Gm           25 s          65 s          0
netlist and layout, both blocks    14 s          12 s          0
project's own steps                242 s         617 s         360          everything before the first sign-off
sign-off, fine VGA                 424 s         1122 s        931          spec 122 s and faults 301 s on 8 cores
sign-off, coarse Gm                230 s         589 s         910          spec 74 s and faults 155 s on 8 cores
whole run                          670 s         2332 s        2201
================================== ============= ============= ============ ============================================

The whole run count is that of every command file written or rewritten under ``build/`` during the run; each part's count is of the files it wrote or rewrote. The runs of both worst-step sweeps are now counted (42, where earlier records gave 21), and the tests count 204 runs where they counted 105 before, because they now build the design tables of the small search spaces and the designs that they check.

Run with the TIA
----------------

``.ci/run`` on a fresh clone of commit d40793a with an empty HOME on all 8 cores, on 2026-12-23, ended with exit 0: 690 tests passed, every check of the two sized blocks passed, the fine VGA and the coarse Gm signed off with SIGNOFF PASS, and the TIA's run ended in SIGNOFF OPEN with every open item on ``signoff/pending`` (the whole block is not laid out). The three sign-offs ran side by side.

================================== ============= ============ ============================================
Part                               8 cores       ngspice runs Notes
================================== ============= ============ ============================================
environment                        30 s          0
device tables                      15 s          30
mismatch fit                       10 s          24
design tables, both sized blocks   56 s          60
tests                              98 s          234          690 tests, the TIA's benches on stand-ins and
                                                              its hand calculation among them
worst-step, prediction and         91 s          42           the fine VGA and the coarse Gm; the TIA is not
optimum checks                                                sized by the tool yet
netlist and layout, three blocks   17 s          0
project's own steps                317 s         390          everything before the first sign-off
sign-off, fine VGA                 498 s         931
sign-off, coarse Gm                300 s         910
sign-off, TIA                      69 s          288          the drawn cells' DRC, LVS and extraction and
                                                              every row on the schematic at its corners
whole run                          820 s         2519
================================== ============= ============ ============================================

The TIA's sign-off takes 69 s beside the others; its decks print both DC currents and both loops of a corner in one run. The two sized blocks' sign-offs took 17% and 30% longer than in the earlier run, sharing the cores with the TIA's.

Run with the TIA laid out
-------------------------

``.ci/run`` on a fresh clone of commit 62cc325 with an empty HOME on all 8 cores, on 2026-12-23, ended with exit 0: 758 tests passed, every check of the two sized blocks passed, the fine VGA and the coarse Gm signed off with SIGNOFF PASS, and the TIA, now laid out whole, ended in SIGNOFF OPEN with its bandwidth and peaking rows on ``signoff/pending`` and its three faults caught. The extraction check of all three blocks passed.

================================== ============= ============ ============================================
Part                               8 cores       ngspice runs Notes
================================== ============= ============ ============================================
environment                        27 s          0
device tables                      15 s          30
mismatch fit                       9 s           24
design tables, both sized blocks   57 s          60
tests                              84 s          246          758 tests, the TIA's block built once among
                                                              them (about 40 s on one worker)
worst-step, prediction and         70 s          42           the fine VGA and the coarse Gm
optimum checks
netlist and layout, three blocks   46 s          0            the TIA's 36 s, most of it its wiring
project's own steps                308 s         390          everything before the first sign-off
sign-off, fine VGA                 476 s         931          faults 307 s
sign-off, coarse Gm                298 s         910          faults 197 s
sign-off, TIA                      266 s         818          faults 196 s, each rebuilding the block's
                                                              layout
whole run                          789 s         3061
================================== ============= ============ ============================================

The TIA's sign-off grew from 69 s to 266 s with its layout: DRC, LVS and extraction of the block, its spec on the extracted netlist and three faults, each of which rebuilds and extracts a copy. It runs beside the other two, so the whole run is 789 s, about 13 minutes of the hour, with the project's own steps at 5.1 minutes of their 10.

Budget
------

The budget of ``architecture.md`` (section "CI time") against the run on 8 cores:

================================================ ================== ==============
Part                                             Budget's figure    This run
================================================ ================== ==============
environment, device tables, mismatch fit         about 3 minutes    39 s
design tables of both blocks                     about 6 minutes    46 s
``make test``                                    877 s              71 s
worst-step, prediction and optimum checks        about 6.5 minutes  72 s
fine VGA sign-off                                about 18.5 minutes 424 s, side by side
coarse Gm sign-off                               about 10 minutes   230 s, side by side
project's own steps, rule                        at most 10 minutes 242 s
whole run, this issue's aim                      at most 35 minutes 670 s
================================================ ================== ==============

On 8 cores the project's own steps take 4 minutes of the 10 that the rule allows, and the whole run 11 minutes, so about 49 minutes of the hour remain for the TIA, the filter and the chain. On 2 cores the own steps take 10.3 minutes and the whole run 39 minutes, which leaves 21 minutes; there the sign-offs run one after the other and take 28 minutes. The faults still rerun each block's whole spec on a clean copy, and the THD transients, which took over 80 s each on the extracted fine VGA, now take seconds (section THD bench). No row, corner, sample count, fault or check was removed to make room.
