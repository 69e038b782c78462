# bohgainstepsizer

bohgainstepsizer sizes the current-mode fine-gain VGA of a SKY130 receiver baseband for 2 dB step accuracy, mismatch yield and its share of the I/Q gain budget at 1.62 V, writes its netlist and layout, and takes the block through sign-off.

Each half of the differential stage is an NMOS current mirror. Its input side is a diode-connected device M1 of `nm` unit devices in parallel with six switched shunt branches of `n0` to `n5` units, and its output device M2 holds `nm` units. A 3-bit gain code on `g2 g1 g0` is decoded inside the block, by CMOS gates of the tool's own, into the thermometer lines that switch the branches in, so settings 0 to 6 give 0 dB to -12 dB in 2 dB steps. PMOS sources mirror a 10 uA reference into each input node. The design, its hand sizing and its results are in `doc/fine_vga.rst`, and the review findings in `doc/design_review.rst`.

## Set-up and use

On a fresh machine of the project's kind, two commands do all the set-up:

| Command | Does |
|---|---|
| `make signoff` | builds the Python environment, the device tables and the mismatch fit, renders the netlist, draws the layout and runs the sign-off of the fine VGA |
| `make test` | builds the Python environment and runs the tests |

`.ci/run` installs what it needs, builds the tables and the mismatch fit, runs `make test`, the worst-step, prediction and optimum checks, builds every netlist and layout from source, runs `signoff run signoff/fine_vga.toml` whole, prints `signoff/pending`, and ends with the ngspice run count and its wall time.

| Target | Writes |
|---|---|
| `make tables` | `build/tables/{nfet,pfet}_{process}_{temp}.npz`, the sizer's device tables (`doc/tables.rst`) |
| `make pelgrom` | `build/pelgrom.json` and `build/pelgrom.txt`, the Pelgrom fit (`doc/pelgrom.rst`) |
| `make design-tables` | tables of every switch and bias geometry of the sizer's search space and of the design, under `build/tables/design/` |
| `make predict` | the sizer's prediction of every row for `designs/fine_vga.toml` (`doc/predict.rst`) |
| `make check-worst-step` | the predicted step deviations against a direct sweep of the schematic at 21 corners |
| `make mc500 CORNER=name` | 500 single-block Monte Carlo samples on the extracted netlist, with step histograms, under `build/mc500/`; `SEED=n` sets the first seed (1001) |
| `make size` | the sizer's optimum, written to `designs/fine_vga.toml` with its predicted figures (`doc/size.rst`) |
| `make check-optimum` | every neighbour of the design predicted; fails where a smaller one meets every constraint |
| `make prediction-mc` | 200 Monte Carlo samples each of the design and its half- and double-area copies, in `tests/cases/prediction_mc.csv` |
| `make check-prediction` | the predicted step and gain sigmas and the Pelgrom law against that record and the fit |
| `make netlist` | `build/netlist/fine_vga.spice`, equal to the committed `netlist/fine_vga.spice` |
| `make layout` | `build/gds/fine_vga.gds` and a GDS of each of its cells: the mirror, the branch array, the bias, the decoder and the six gates |
| `make check-layout` | the guard ring and dummy report of every GDS under `build/gds/` |
| `make signoff` | `build/signoff/fine_vga/report.json` |
| `make check-extracted` | the unit and device count report of each extracted cell, after `make signoff` |
| `make op-points` | the operating points of the hand sizing, under `build/op_points/` |
| `make plots` | the figures of `doc/figures/` from the last sign-off run's `values.csv`; `STAMP="..."` names the run in them |
| `make test` | the test report |

`bohgainstepsizer layout designs/fine_vga.toml --bbox` prints the bounding box of each cell and writes no GDS.

## Tools

The project needs the sign-off command `signoff`, with ngspice 45, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`. Only a sign-off whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending` with its reason, and the block is not signed off.

The Python package needs numpy, scipy, optuna, jinja2, gdstk, pytest, spicelib, klayout (for the layout check) and matplotlib (for the figures), all installed from PyPI by `make`. The tests stop before the first case, with a message naming what is missing, when ngspice, `signoff`, Magic or netgen is not on PATH, the KLayout module can't be imported or the kit is not under `$PDK_ROOT`.

## Status

The fine VGA carries the sizer's optimum in `designs/fine_vga.toml`: units of 2/1 um, `nm` = 16, branches 4, 5, 7, 8, 10 and 13, and 26 MB units, 3932.3 um2. It takes the binary gain code through its own decoder, gives settings 0 to 6 (0 dB to -12 dB), and holds its share of the I/Q gain budget at every setting, which costs three times the area and current of the block without it. It is laid out and meets every row of its limits file after extraction, the stretch rows too, at every corner that the file names, and `signoff run signoff/fine_vga.toml` ends in SIGNOFF PASS with all four planted faults caught (`doc/fine_vga.rst`, from the sign-off run of 2026-12-22). The later blocks (the coarse Gm stage, the TIA, the filter and I/Q matching) are not built yet, so their rows stand on `signoff/pending`, and no release is cut.
