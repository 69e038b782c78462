Device tables
=============

The sizer's first step looks devices up in its own gm/ID tables of ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``. ``make tables`` sweeps both devices with batch ngspice at every process and temperature and writes one table per device and corner; ``bohgainstepsizer.lookup`` reads them and interpolates. Both are in ``bohgainstepsizer/tables.py`` and ``bohgainstepsizer/lookup.py``.

Corners and axes
----------------

=========== =========================================================== ======
Axis        Values                                                      Points
=========== =========================================================== ======
process     tt, ss, ff, sf, fs (sections of the combined model library) 5
temperature -40, 27, 125 C                                              3
geometry    W of 0.5, 1 and 2 um, each with L of 0.15, 0.5, 1 and 2 um  12
``vsb``     0 to 0.8 V in 0.1 V steps                                   9
``vds``     0, 2, 5, 10, 20, 50 mV, 0.1, 0.3, 0.6, 0.9, 1.2, 1.8 V      12
``vgs``     0 to 1.98 V in 20 mV steps                                  100
=========== =========================================================== ======

The VSB axis first stopped at 0.2 V, below the source that an off branch unit of the fine VGA floats to (0.56 V to 0.66 V at setting 0 in operating points of the schematic) and below the tail node of the coarse Gm's input pair, so it runs to 0.8 V. W and L are in um, as the kit's library sets ``scale`` to 1e-6. The voltages are those applied at the device's terminals; the kit's sub-circuit puts source and drain resistances inside, so the BSIM4 instance sees a little less.

A pfet's axes are magnitudes: ``vgs`` is VSG, ``vds`` is VSD and ``vsb`` is VBS. The deck drives the pfet's gate and drain negative and its body positive. ngspice 45 reports a pfet's ``id``, ``vth`` and ``vdsat`` as positive numbers for a conducting device, ``id`` flowing from source to drain, so they are stored as reported; the reader checks that they are positive with the device on, so a simulator that changes the sign stops the build instead of flipping the table.

Quantities
----------

Every quantity is an array of shape ``[geometry, vsb, vds, vgs]`` = (12, 9, 12, 100), in SI units (A, S, V, F).

============ ==========================================================================================
Quantity     Meaning
============ ==========================================================================================
``id``       drain current of the BSIM4 instance
``gm``       transconductance
``gds``      output conductance
``gmbs``     body transconductance
``vth``      threshold voltage as BSIM4 reports it at the bias
``vdsat``    saturation voltage
``cgg``      total gate capacitance: ngspice's ``cgg`` plus the overlaps ``cgso``, ``cgdo`` and ``cgbo``
``cgs``      gate-source capacitance: ``cgso`` minus ngspice's ``cgs``
``cgd``      gate-drain capacitance: ``cgdo`` minus ngspice's ``cgd``
``cdb``      drain-body capacitance: the junction ``capbd`` minus ngspice's ``cdb``
============ ==========================================================================================

ngspice's BSIM4 reports ``cgg``, ``cgs``, ``cgd`` and ``cdb`` as intrinsic derivatives dQx/dVy without the overlap or junction parts, so ``cgs`` and ``cgd`` come out negative. The tables store the capacitances an AC analysis sees instead. At W/L 1/0.15 um, ss, -40 C, VGS 1.01 V, VDS 0.6 V and VSB 0.2 V, ngspice's intrinsic ``cgg`` alone is 37% below the gate capacitance of an AC run, while the table's ``cgg`` is within 1% of it (see the checks below).

The look-up adds four derived quantities: ``gm_id`` (gm/ID, 1/V), ``id_w`` (ID/W, A/um), ``gain`` (gm/gds) and ``ft`` (gm/(2 pi cgg), Hz). ``gm_id`` is not a number at VDS = 0, where ID is 0.

Files
-----

==================================================== ==================================================================
Path                                                 Content
==================================================== ==================================================================
``build/tables/{nfet,pfet}_{process}_{temp}.npz``    the tables, e.g. ``nfet_ss_-40.npz``, 10.4 MB each
``build/tables/design/``                             the design tables of ``make design-tables`` (``doc/predict.rst``)
``build/tables/runs/{device}_{process}_{temp}/``     one deck's folder: ``deck.sp``, the ``run.sp`` that ran, ``models.spice``,
                                                     ``.spiceinit``, ``run.cmd``, ``run.log``, ``run.exe.log``, ``run.raw``
==================================================== ==================================================================

A table is an uncompressed NumPy ``.npz`` (the values barely compress). Besides the ten quantities it holds the axes ``vgs``, ``vds`` and ``vsb``, the geometry lists ``w`` and ``l`` (um, W-major in the order of the table above), and ``kit`` (``sky130``), ``device``, ``model``, ``process``, ``temperature`` (C), ``signs`` (the pfet convention in words) and ``format`` (1). A table is written to a temporary file beside it and renamed, so a table on disk is always whole, and a deck that fails leaves the old table in place.

Building
--------

``make tables`` runs ``bohgainstepsizer tables -o build/tables``; ``make tables PARALLEL=2`` limits the runs at once. The command takes ``--processes``, ``--temperatures``, ``--devices``, ``--parallel`` (default: the machine's cores) and ``--kit`` (only ``sky130`` is accepted).

Each deck holds the twelve geometries as separate instances on one gate, drain and body source, with the sources grounded. A single ``.dc`` sweeps a counting source ``vj`` through the gate voltages inside and a counting source ``vk`` through the 108 (VSB, VDS) pairs outside; B sources turn the counts into the gate, drain and body voltages with ``pwl``, which gives exact values at the integer counts (an E source ``table`` smooths its corners and misses them by up to 60 mV), so an axis need not be evenly spaced.

The design tables of switches use axes of their own, because a group switch has its gate on vdd and its source and body on vss and drops a few mV, or is off with its gate at 0 V under a floating source: VGS of 0 V and 1.58 V to 2.00 V in 20 mV steps, VDS of 0 V to 0.9 V (the ten lowest points of the main axis) and VSB of 0 and 0.1 V. No look-up falls between 0 V and 1.58 V of a switch's gate. The deck saves the ten BSIM4 operating-point parameters and ``cgso``, ``cgdo``, ``cgbo`` and ``capbd`` of every instance as ``@m.xN.msky130_fd_pr__nfet_01v8[gm]`` and so on.

The deck includes ``models.spice``, which holds the lines of the process's section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` with each ``.include`` written out as a full path, as sign-off writes its decks (``spice.models``). ngspice reads these in a fraction of the time that it takes over the same section through ``.lib``: the ``nfet_tt_27`` deck took 1.69 s and 29 MB with the includes against 5.35 s and 79 MB through ``.lib``, and both wrote the same raw data (run alone under ``/usr/bin/time`` on 2026-12-23). An earlier form of the deck cut the device's own sub-circuit out of ``continuous/models_fet.spice`` into ``models.spice``. It took 1.66 s on the same deck and gave the same tables to the last bit (``make tables`` of both forms compared array by array on 2026-12-23).

spicelib 1.6.4 runs the decks: a ``SimRunner`` with ``parallel_sims`` set to the parallel count and a subclass of its ``NGspiceSimulator`` that starts ngspice in the deck's folder, so that ngspice reads the ``.spiceinit`` there (``set ngbehavior=hsa``, ``set num_threads=1``), and that leaves the compatibility mode to it. spicelib's own time-outs are switched off. ``RawRead`` reads the raw files; the reader checks the swept gate, drain and body voltages against the axes and the point count, so a truncated or foreign raw file stops with its name.

A missing ``$PDK_ROOT`` or model library, another kit, a process the library lacks, an ngspice run that exits non-zero or prints an error, a missing or unreadable raw file each stop with a message that names the file. The tables of the decks that ran are written; the failures are listed together and the command exits with 1.

Looking up
----------

.. code-block:: python

    from bohgainstepsizer import lookup

    table = lookup.corner("build/tables", "nfet", "tt", 27)
    table("gm_id", w=1, l=1, vgs=0.8, vds=0.9)           # 8.90 1/V
    table("ft", 1, 1, 0.8, 0.9, vsb=0.2)                  # Hz
    table("gm_id", 1, 1, [0.6, 0.7, 0.8], 0.9)            # array: 19.2, 13.6, 8.90
    table.vds_at(6.7e-6, w=1, l=0.15, vgs=1.62)           # 6.14 mV, the switch drop

``lookup.load(path)`` reads a table by path. ``Table.value`` (also called as the table itself) takes the quantity, W and L, and ``vgs``, ``vds`` and ``vsb``, which broadcast against each other. W and L must be a geometry of the grid. The look-up is linear in VSB, VDS and VGS through SciPy's ``RegularGridInterpolator``. It is exact on the grid; halfway between two VGS points in weak inversion ``id`` and ``gm`` can be off by up to about 5% (estimated from the curvature of the tt, 27 C tables), by 2% or less above 0.7 V. ``Table.vds_at`` solves ``id`` against VDS for a current, as for a switch drop.

A query outside the grid raises ``lookup.OutsideGrid`` naming the axis, the value and the grid's span, for example ``build/tables/nfet_tt_27.npz: vds = -0.001 V is below the table's grid, which spans 0 to 1.8 V; the look-up never extrapolates``. A geometry off the grid, a missing, truncated or garbled file, a file without one of the arrays, a table of another kit (``kit=`` argument) or format each raise ``tables.TableError`` naming the file.

Checks
------

``tests/test_tables.py`` builds the ss, -40 C tables of both devices in a temporary folder and checks them against second simulations of a single device with the whole library section. The figures below are from the same tables built by ``make tables`` on 2026-12-21.

=========================================================== ============ ============ ======= =========
Check                                                       Table        Direct       Error   Tolerance
=========================================================== ============ ============ ======= =========
nfet 1/0.15, VGS 1.01, VDS 0.6, VSB 0.2 V: ``id``           29.26 uA     29.20 uA     +0.21%  1%
nfet ``gm``                                                 283.3 uS     283.6 uS     -0.12%  1%
nfet ``gds``                                                16.59 uS     16.59 uS     -0.01%  1%
nfet ``vdsat``                                              113.7 mV     113.7 mV     -0.03%  1%
nfet ``cgg`` against an AC run at 1 MHz                     1.275 fF     1.262 fF     +0.99%  10%
pfet 2/0.15, VSG 1.41, VSD 0.9, VBS 0.2 V: ``id``           89.59 uA     89.57 uA     +0.02%  1%
pfet ``gm``                                                 328.1 uS     328.2 uS     -0.02%  1%
pfet ``gds``                                                41.55 uS     41.54 uS     +0.01%  1%
pfet ``vdsat``                                              387.5 mV     387.5 mV     -0.00%  1%
pfet ``cgg`` against an AC run at 1 MHz                     2.282 fF     2.223 fF     +2.65%  10%
nfet switch 1/0.15 at 6.7 uA, ss, -40 C, gate 1.62 V: drop  5.600 mV     5.597 mV     +0.05%  10%
=========================================================== ============ ============ ======= =========

The VGS of both points lies halfway between grid points, so the checks include the interpolation. The direct ``id`` is the drain terminal's current; the AC capacitance is the imaginary part of the gate current over 2 pi f with 1 V on the gate. The switch drop is solved from the table's ``id`` against VDS at VGS = 1.62 V and agrees with the hand sizing's 5.6 mV. The tests also cover queries below and above the grid, missing, truncated, garbled and incomplete tables, the made-up kit ``nokit``, a missing ``$PDK_ROOT`` and model library, and a deck with a deliberate error, which leaves an existing good table byte for byte.

Run times
---------

``make tables`` on this machine (8 cores, ngspice 45, spicelib 1.6.4), run on 2026-12-21 under ``/usr/bin/time -v`` from an empty ``build/tables``, twice each, while other work kept a load of about 3 on the machine:

======================================= ============ ============ ============ ============ ===============
Command                                 ngspice runs Wall time    CPU time     CPU use      Peak memory
======================================= ============ ============ ============ ============ ===============
``make tables`` (8 parallel runs)       30           4.1, 4.6 s   13.3, 13.9 s 322%, 304%   114 MB
``make tables PARALLEL=2``              30           8.5, 8.8 s   14.8, 14.7 s 173%, 167%   113 MB
======================================= ============ ============ ============ ============ ===============

CPU time is user plus system time of make and all its children. Peak memory is the largest single process as ``time -v`` reports it, which is the Python process; each ngspice run peaks at 21 MB (its own ``Maximum ngspice program size``), so 8 runs at once add about 170 MB. A deck's ngspice run took 0.71 s on average in the 8-way run and 0.32 s alone; about 1 s of each build is Python start-up, model extraction and writing the tables.
