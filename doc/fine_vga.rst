Fine-gain VGA
=============

The fine-gain VGA is a differential current-mode stage. Each half is an NMOS current mirror whose input side holds the diode M1 of ``nm`` unit devices in parallel with six switched shunt branches Mc0 to Mc5 of ``n0`` to ``n5`` units. The output device M2 holds ``nm`` units. A branch that is switched on takes its share of the input current, so the gain of setting s is ``nm / (nm + n0 + ... + n(s-1))``. A PMOS source MB biases each input node from the reference mirror MR. Every group of units has one source switch whose width is its unit count times the unit switch width, so every conducting unit sees the same switch drop.

The block is described by ``designs/fine_vga.toml``, rendered into ``netlist/fine_vga.spice`` by ``make netlist`` and drawn by ``make layout``.

Ports
-----

================== ========= ==============================================================
Pin                Direction Description
================== ========= ==============================================================
``inp``, ``inn``   input     signal current into the two input nodes, no DC current
``outp``, ``outn`` output    signal and bias current sunk from a low-impedance load
``c0`` ... ``c5``  input     thermometer gain code, setting s asserts ``c0`` to ``c(s-1)``
``iref``           input     reference current drawn out of the block, 10 uA nominal
``vdd``, ``vss``   supply    1.62 V to 1.98 V
================== ========= ==============================================================

Subcircuits
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Fault
     - Patch
     - Row
     - Result
   * - ``mc2_half_width``
     - Mc2 with 2 of its 5 units, in the design file and the committed netlist, so schematic and layout alike
     - ``spec:step``
     - caught, with a step of 0.852 dB at ss_low_hot
   * - ``output_drain_open``
     - the drain straps of M2 in the positive half left out of the mirror cell
     - ``spec:headroom``
     - caught, with a margin of -278.6 mV at ss_low_hot
   * - ``controls_shorted``
     - a met2 bar joining ``c4`` and ``c5`` in the branch array, between the switch gates and the pins
     - ``spec:step``
     - not caught, because sign-off refuses to extract a cell whose ports are shorted, so the row gets no value

The extracted netlists of the first two faulty copies were read once with every row run on them (``signoff run signoff/fine_vga.toml --only spec`` in each copy, 2026-12-21). Every bench gave values on both: with Mc2 halved the mismatch row also fails, and with the drain straps cut ``gain0`` falls to -6.15 dB, while THD and noise stay measured. The last fault stays open on ``signoff/pending`` as a fault of the tool. In its place, ``tests/test_faults.py`` runs the gain bench on the schematic with ``c4`` and ``c5`` joined inside the block. The two 1 kohm drivers then fight at setting 5, and the last step leaves the 1.8 dB to 2.2 dB band while the first four stay in it. Every inner net that the headroom bench matches (the group source nets) carries a met1 label in the top cell under its flattened schematic name, such as ``xmirror_s2p``, so the extracted netlist of a faulty copy keeps those names.

Crossing run
------------

The shortest bench (``mc``, six AC points at 1 MHz) and the gain bench were run once outside CI on the extracted netlist at the two range crossings of the limits file, with ``signoff sim signoff/fine_vga.toml mc --corner NAME --samples 0`` and ``signoff sim signoff/fine_vga.toml gain --corner NAME`` (2026-12-21).

============= ======================= ============== ============== =============
Corner        Worst step error        Steps          Bandwidth      Supply
============= ======================= ============== ============== =============
ss_low_cold   0.088 dB                1.912 to 2.034 357.7 MHz      0.1680 mA
ff_low_hot    0.091 dB                1.909 to 2.028 274.6 MHz      0.1694 mA
============= ======================= ============== ============== =============

Both meet every row. The kit's passive corners (resistor and capacitor low and high) do not apply, because the block holds no kit resistor or capacitor, only ``nfet_01v8`` and ``pfet_01v8`` devices and the extracted wiring capacitance, which the kit's passive corners do not move.

Verification
------------

Sign-off runs the kit's KLayout deck and Magic's full rules on every laid-out cell, extracts it with Magic, compares it with its subcircuit in netgen and runs the benches on the extracted netlist. The project adds three checks of its own.

======================== ============================================================================================
Check                    Fails where
======================== ============================================================================================
``make check-layout``    an NMOS diffusion lies in no closed P+ ring, a PMOS diffusion in no closed N-well ring, or
                         a row of matched units ends in a device that is not a shorted dummy
``make check-extracted`` a unit is merged with another or has another W or L, a unit or switch is missing, or the
                         cell holds more than 180 devices
headroom bench           a signal device of the schematic has no extracted match, or ngspice fails
======================== ============================================================================================

The layout check reads the GDS with KLayout's Python module, extracts the transistors with a small layer stack of its own (diffusion, poly, li1, met1 and met2 with their contacts) and groups the units of the unit size into rows. Its tests plant a gap in the P+ ring, a missing ring and a missing dummy at each end of a row in copies of the generated layout.

The headroom bench (``bohgainstepsizer.headroom``) reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, flattens the schematic and the netlist under test, and matches every signal device of the schematic to a device of the same type and gate net. A device whose two diffusions equal the schematic's, in either order, is matched first, and a device with one diffusion on an expected net is matched after that. It runs the six settings in one ngspice process and prints ``sat_margin_mv`` = abs(vds) - vdsat for each signal device of each setting.

================================= ===================================================================
Devices                           Status in the headroom bench
================================= ===================================================================
MR, MB, M1, M2                    signal devices at every setting
units of branch k                 signal devices at settings above k
units of branch k, setting <= k   excluded, because they carry no current and their sources float
group switches                    excluded, because they run in triode by design
================================= ===================================================================

The definition is kept in ``bohgainstepsizer/signals.py``, for the bench and the sizer alike.
