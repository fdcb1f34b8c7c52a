# EMTAL

EMTAL is a standard-cell library for SKY130 (sky130A, devices from sky130_fd_pr) on a row of 2.38 um, seven tracks of 0.34 um, against the 2.72 um of the kit's sky130_fd_sc_hd. It holds static CMOS complex gates and the threshold gates from which NCL and MTNCL pipelines are built. Every layout is generated in Python from one rule table, `emtal/template.py`, and Magic 8.3 writes its GDS and LEF.

## 1 Cells

The cells drawn so far are listed below with the kit's cell of the same function. Widths and areas are those that `signoff run signoff/central.toml` measured on the drawn layouts.

| Cell | Function | Sites | Width (um) | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|
| emtal_nand2_1 | Y = !(A & B) | 3 | 1.38 | 3.2844 | nand2_1 | 3.7536 |
| emtal_aoi21_1 | Y = !((A1 & A2) \| B1) | 5 | 2.30 | 5.474 | a21oi_1 | 5.0048 |
| emtal_oai21_1 | Y = !((A1 \| A2) & B1) | 4 | 1.84 | 4.3792 | o21ai_1 | 5.0048 |
| emtal_th23w2_1 | NCL TH23w2: Z sets on A \| (B & C), resets when A, B and C are low, else holds | 11 | 5.06 | 12.043 | or2_1 and maj3_1 | 16.2656 |
| emtal_th23w2s_1 | Z = !S & (A \| (B & C)) | 7 | 3.22 | 7.6636 | a21oi_1 and nor2_1 | 8.7584 |
| emtal_tap | VPWR to nwell, VGND to substrate | 1 | 0.46 | 1.0948 | tapvpwrvgnd_1 | 1.2512 |
| emtal_fill_1 | filler | 1 | 0.46 | 1.0948 | fill_1 | 1.2512 |

aoi21_1 takes 5 sites, not the 4 of its area goal, because its B1 nMOS is drawn at L = 0.50 um to keep its rise and fall delays within a ratio of 2.0. The goal stands open in `signoff/pending`. th23w2_1 takes 11 sites, one more than its target, and routes inside the cell on met1 (design review finding T7). The threshold gates are drawn by `emtal/slots.py` from a column list and a routing table, and th23w2_1 labels its internal node X for the benches.

## 2 Build and Test

A machine with the chip toolchain (Magic, Netgen, KLayout, ngspice, OpenSTA, Yosys, Icarus Verilog, Python 3.11 and the sky130A kit under `$PDK_ROOT`) needs two commands.

| Command | Does |
|---|---|
| `make` | builds the cells (`.mag`, GDS, LEF), characterises them, writes the Liberty and Verilog views and runs the sign-off |
| `make test` | runs the project tests with pytest, then everything that `make` does |

Both create a virtual environment in `build/venv` and install `requirements.txt` into it. Build output goes to `build/`, which git ignores. `make views` copies the LEF, Liberty and Verilog just built into `lef/`, `lib/` and `verilog/`, whose files are committed and which the sign-off compares with a fresh build.

The characterisation simulates the netlists that `signoff extract` writes, with the kit's combined models, at the two corners of the specification. Each corner runs as one ngspice session in its own folder under `build/char/`, and both run at once.

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | `lib/emtal_tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 V | 100 C | `lib/emtal_ss_100C_1v60.lib` |

Tables have the 7 input transitions and 7 loads of the kit's nand2_1, with delays at 50 % and transitions from 20 % to 80 %. The characteriser adds an index point wherever linear interpolation misses a fresh simulation by more than 4 %. `verilog/emtal.v` holds a model of every cell, with th23w2_1 as a user-defined primitive that holds its state and starts unknown.

## 3 Sign-off

The project needs the sign-off command `signoff`, which judges the layouts, netlists and views and builds nothing. `make signoff` runs it on each configuration under `signoff/` in turn and stops at the first that fails. The last line of every run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with its reason. The files `signoff/*.limits.toml` are copies of the specification's locked limits and are never edited here.

## 4 Repository

The folders hold the following.

| Path | Holds |
|---|---|
| `emtal/` | rule table, `.mag` writer, Magic driver, cell generators, characteriser, Liberty and Verilog writers |
| `cells/` | schematics, written by hand |
| `lef/` | site and cell LEF, generated and committed |
| `lib/` | Liberty at each corner, generated and committed |
| `verilog/` | cell models, generated and committed |
| `signoff/` | configurations, locked limits, pending list |
| `benches/` | ngspice decks run on extracted netlists |
| `tests/` | pytest suite |
| `doc/` | design review table |
