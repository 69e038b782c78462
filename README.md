# bohgainstepsizer

bohgainstepsizer sizes the gain stages of a SKY130 receiver baseband for step accuracy, mismatch yield and their shares of the I/Q gain budget at 1.62 V, writes their netlists and layouts, and takes each block through sign-off. Three blocks are built, each in a folder of its own under `bohgainstepsizer/blocks/`. The device tables, mismatch fit, ngspice and Monte Carlo runners, study driver, prediction and worst-step checks, layout primitives, layout and extraction checks and plots are shared and know no block.

| Block | Circuit | Status | Document |
|---|---|---|---|
| `fine_vga` | current-mode fine-gain VGA, settings 0 dB to -12 dB in 2 dB steps | sized by the tool, laid out, SIGNOFF PASS | `doc/fine_vga.rst` |
| `coarse_gm` | coarse Gm stage of eight units grouped 1:1:2:4, steps of 6.02 dB | sized by the tool, laid out, SIGNOFF PASS | `doc/coarse_gm.rst` |
| `tia` | TIA with two common-mode loops, about 12 kohm of differential transimpedance | sized by hand, laid out, SIGNOFF OPEN (bandwidth and peaking missed after extraction) | `doc/tia.rst` |

The fine VGA's halves are NMOS current mirrors. The input side is a diode M1 of `nm` unit devices in parallel with six switched shunt branches of `n0` to `n5` units, and the output device M2 holds `nm` units. A 3-bit gain code on `g2 g1 g0` is decoded inside the block, by CMOS gates of the tool's own, into the thermometer lines that switch the branches in. The coarse Gm stage holds eight identical units, each an NMOS differential pair on an NMOS tail with two PMOS loads, switched off at their gates through the tool's own transmission gates by a thermometer code on `c1 c2 c3`; its load gates are pin `vbp`, which the benches feed from the bias cell `coarse_gm_bias`. The TIA is an NMOS pair on a split tail with PMOS loads, Rf and Cf from each output to its own input, PMOS sources Mp that feed the fine VGA's DC output current, and two loop amplifiers of its own that hold the output common mode at `vocm` through the tail and the input common mode at `vicm` through Mp. The review findings are in `doc/design_review.rst`.

## Set-up and use

On a fresh machine of the project's kind, two commands do all the set-up:

| Command | Does |
|---|---|
| `make` | the main job: builds the Python environment, the device tables and the mismatch fit, renders each block's netlist, draws its layout and runs its sign-off (`make signoff-all`) |
| `make test` | builds the Python environment and runs the tests |

Every target below takes `BLOCK=NAME` (default `fine_vga`). `.ci/run` installs what it needs, builds the tables, the mismatch fit and each block's neighbour tables, runs `make test`, the worst-step, prediction and optimum checks of each block that the tool sizes, builds every block's netlist and layout from source, runs `signoff run signoff/NAME.toml` whole for each block (side by side where the machine has four cores or more) and the extraction check, prints `signoff/pending`, and ends with each part's time and ngspice run count, the project's own time before the first sign-off, the whole run count and the wall time (`doc/ci.rst`).

| Target | Writes |
|---|---|
| `make tables` | `build/tables/{nfet,pfet}_{process}_{temp}.npz`, the sizer's device tables (`doc/tables.rst`) |
| `make pelgrom` | `build/pelgrom.json` and `build/pelgrom.txt`, the Pelgrom fit (`doc/pelgrom.rst`) |
| `make design-tables` | tables of every geometry of the block's search space and of the design that the main tables lack, under `build/tables/design/` (the coarse Gm's in `coarse_gm/`, on its own axes), for `make size` |
| `make neighbour-tables` | the same tables of the committed design, its prediction copies and its neighbours only, which the checks read; they build them once for each design file |
| `make predict` | the sizer's prediction of every row for `designs/NAME.toml` (`doc/predict.rst`) |
| `make check-worst-step` | the predicted step deviations against a direct sweep of the schematic at 21 corners |
| `make mc500 CORNER=name` | 500 single-block Monte Carlo samples on the extracted netlist, with step histograms, under `build/mc500/`; `SEED=n` sets the first seed (1001) |
| `make size` | the sizer's optimum, written to `designs/NAME.toml` with its predicted figures (`doc/size.rst`), its report under `build/size/NAME/` |
| `make check-optimum` | every neighbour of the design predicted; fails where a smaller one meets every constraint |
| `make prediction-mc` | 200 Monte Carlo samples each of the design and its half- and double-area copies, in `tests/cases/NAME_prediction_mc.csv` |
| `make check-prediction` | the predicted step and gain sigmas and the Pelgrom law against that record and the fit |
| `make netlist` | `build/netlist/NAME.spice`, equal to the committed `netlist/NAME.spice` |
| `make layout` | a GDS of each of the block's cells under `build/gds/`: for the fine VGA the top cell, the mirror, the branch array, the bias, the decoder and the six gates; for the coarse Gm the top cell, the tail, input pair and load arrays, the reference, the switch, the transmission gate and the bias cell; for the TIA the top cell, the pair, tail, load and source arrays, the bias and start-up cells, the two loop amplifiers, the Rf and sense resistor rows and the two MiM capacitor cells |
| `make check-layout` | the guard ring and dummy report of every GDS of the block under `build/gds/` |
| `make signoff` | `build/signoff/NAME/report.json`; `make signoff-all` runs every block |
| `make check-extracted` | the unit and device count report of each extracted cell of the block, after `make signoff` |
| `make op-points` | the operating points of the block's hand sizing at the block's corners, one ngspice run a corner, under `build/op_points/NAME/`; `bohgainstepsizer op-points --block NAME --deck FILE` runs another deck of the hand sizing the same way (the TIA's loop gains, poles and the run into the fine VGA) |
| `make plots` | `doc/figures/NAME_gain.svg`, `NAME_steps.svg` and `NAME_bandwidth.svg` from the block's last sign-off run's `values.csv`: the gain or transconductance against setting at every corner, each step's deviation with the band, and the bandwidth against setting; `STAMP="..."` names the run in them |
| `make test` | the test report; the tests run side by side with pytest-xdist, one worker a core (`TEST_JOBS=n` sets the count), each in a folder of its own |

`bohgainstepsizer layout designs/NAME.toml --bbox` prints the bounding box of each cell and writes no GDS.

## Tools

The project needs the sign-off command `signoff`, with ngspice 45, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`. Only a sign-off whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending` with its reason, and the block is not signed off.

The Python package needs numpy, scipy, optuna, jinja2, gdstk, pytest, pytest-xdist (for the tests side by side), spicelib, klayout (for the layout check) and matplotlib (for the figures), all installed from PyPI by `make`. Every deck of the project's own steps includes the kit's library section with its files written out in full, as sign-off's decks do, rather than through `.lib`, which ngspice reads about twenty times slower. The tests stop before the first case, with a message naming what is missing, when ngspice, `signoff`, Magic or netgen is not on PATH, the KLayout module can't be imported or the kit is not under `$PDK_ROOT`.

## Status

The fine VGA carries the sizer's optimum in `designs/fine_vga.toml`: units of 2/1 um, `nm` = 16, branches 4, 5, 7, 8, 10 and 13, and 26 MB units, 3932.3 um2. It takes the binary gain code through its own decoder, gives settings 0 to 6 (0 dB to -12 dB), and holds its share of the I/Q gain budget at every setting, which costs three times the area and current of the block without it. It is laid out and meets every row of its limits file after extraction, the stretch rows too, at every corner that the file names, and `signoff run signoff/fine_vga.toml` ends in SIGNOFF PASS with all four planted faults caught (`doc/fine_vga.rst`, from the sign-off run of 2026-12-22). The coarse Gm stage carries the sizer's optimum in `designs/coarse_gm.toml`: units of a 40/2 um tail, 8/0.5 um input devices and 8/2 um loads, each split into two instances, 45 uA a tail, and a reference of one MR and nine MB units of 16/4 um into four MD instances, 5514.7 um2 against the hand sizing's 5338.1 um2. It is laid out and meets every row of its limits file after extraction at every corner that the file names, and `signoff run signoff/coarse_gm.toml` ends in SIGNOFF PASS with all three planted faults caught (`doc/coarse_gm.rst`, from the sign-off run of 2026-12-22). Its stretch row for the share of the I/Q gain budget is met at five of the ten mismatch corners and missed at the others (0.62% against 0.46% at ff_low_cold, 1.38% for the hand sizing); no trial of the study met the share within the area row, so it stands on `signoff/pending` with its figure. The TIA carries its hand sizing in `designs/tia.toml`: a pair of four 20/0.25 um instances a side, Rf of 12.61 kohm at tt in two `res_high_po` segments, Cf of 30 fF and Mp of six 40/3.5 um instances a side. It is laid out whole in 5814.4 um2, wired over its cells on met3 and met4, DRC, LVS and extraction clean, with all three planted faults caught; after extraction it meets every row but bandwidth (133.7 MHz against 150 MHz) and peaking (1.47 dB against 1 dB), which the drains and wiring that the schematic did not hold push past their limits, so `signoff run signoff/tia.toml` ends in SIGNOFF OPEN with both rows on `signoff/pending` (`doc/tia.rst`, from the sign-off run of 2026-12-23). Its sizing by the tool is still to come. The filter and I/Q matching are not built yet either, so their rows stand on `signoff/pending`, and no release is cut.
