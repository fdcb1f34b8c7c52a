# EMTAL

EMTAL is a standard-cell library for SKY130 (sky130A, devices from sky130_fd_pr) on a row of 2.38 um, seven tracks of 0.34 um, against the 2.72 um of the kit's sky130_fd_sc_hd. It holds static CMOS complex gates and the threshold gates from which NCL and MTNCL pipelines are built. Every layout is generated in Python from one rule table, `emtal/template.py`, and Magic 8.3 writes its GDS and LEF.

## 1 Cells

The cells drawn so far are listed below with the kit's cell of the same function. Widths and areas are those that `signoff run signoff/library.toml` measured on the drawn layouts.

| Cell | Function | Sites | Width (um) | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|
| emtal_inv_1 | Y = !A | 3 | 1.38 | 3.2844 | inv_1 | 3.7536 |
| emtal_buf_2 | X = A, drive 2 | 4 | 1.84 | 4.3792 | buf_2 | 5.0048 |
| emtal_nand2_1 | Y = !(A & B) | 3 | 1.38 | 3.2844 | nand2_1 | 3.7536 |
| emtal_nor2_1 | Y = !(A \| B) | 3 | 1.38 | 3.2844 | nor2_1 | 3.7536 |
| emtal_aoi21_1 | Y = !((A1 & A2) \| B1) | 5 | 2.30 | 5.474 | a21oi_1 | 5.0048 |
| emtal_oai21_1 | Y = !((A1 \| A2) & B1) | 4 | 1.84 | 4.3792 | o21ai_1 | 5.0048 |
| emtal_th12_1 | NCL TH12: Z = A \| B | 5 | 2.30 | 5.474 | or2_1 | 6.256 |
| emtal_th13_1 | NCL TH13: Z = A \| B \| C | 6 | 2.76 | 6.5688 | or3_1 | 6.256 |
| emtal_th22_1 | NCL C-element: Z sets on A & B, resets when A and B are low, else holds | 7 | 3.22 | 7.6636 | maj3_1 with Z fed back | 10.0096 |
| emtal_th23w2_1 | NCL TH23w2: Z sets on A \| (B & C), resets when A, B and C are low, else holds | 11 | 5.06 | 12.043 | or2_1 and maj3_1 | 16.2656 |
| emtal_th23w2s_1 | Z = !S & (A \| (B & C)) | 7 | 3.22 | 7.6636 | a21oi_1 and nor2_1 | 8.7584 |
| emtal_tie | HI = 1, LO = 0 | 3 | 1.38 | 3.2844 | conb_1 | 3.7536 |
| emtal_tap | VPWR to nwell, VGND to substrate | 1 | 0.46 | 1.0948 | tapvpwrvgnd_1 | 1.2512 |
| emtal_fill_1 | filler | 1 | 0.46 | 1.0948 | fill_1 | 1.2512 |

aoi21_1 takes 5 sites, not the 4 of its area goal, because its B1 nMOS is drawn at L = 0.50 um and its A1 and A2 nMOS at 0.18 um to keep its rise and fall delays within a ratio of 2.0 at 50 ps input transition and 5 fF load. The goal stands open in `signoff/pending`. th23w2_1 takes 11 sites, one more than its target, and routes inside the cell on met1 (design review finding T7). th22_1 takes 7 sites, with its X node routed on li1 and met1 inside the cell on tracks 1, 3, 4 and 5 (design review finding T12). The threshold gates are drawn by `emtal/slots.py` from a column list and a routing table, and th22_1 and th23w2_1 label their internal node X for the benches.

The NCL threshold gates are described once, in `emtal/gates.py`, by name, inputs and set function (for example th23w2 on A, B and C with A + BC), for all 27 gates of the set. Their Liberty statetables, characterisation arcs with their `when` conditions, leakage states and hold patterns are derived from that table, and the Verilog models from the Liberty, so a gate that gains a layout generator joins the characterisation and the hold bench without another list. TH12 and TH13 have no held pattern, because every input pattern either sets them or is NULL, so th12_1 and th13_1 are static ORs: a NOR of the inputs and an output inverter, with a plain Liberty function and a Verilog assign. th12_1 is 12 % smaller than the kit's or2_1. th13_1 takes 6 sites and is 5 % larger than or3_1. Every gate pad sits in the one gate-contact band, so pads of different nets need a pitch of 0.48 um against the 0.42 um of contacted gates, and the NOR devices share their supply column with the inverter, which leaves the inverter's gate beside Z at the row end. The output pin then misses its track crossing by 0.10 to 0.12 um in 5 sites (4 sites for th12_1), by the rule table's widths.

inv_1 takes 3 sites, because one gate between two contact columns needs 0.94 um and 2 sites give 0.92 um (design review finding T14). buf_2 joins its inner node to the gates of its output stage on a met1 strap along track 3, which its LEF lists as an obstruction, so its A pin is reached on track 2 (finding T15). nor2_1 draws its nMOS at the least width of 0.42 um, because 0.48 um sped the fall by 8 % and left the rise unchanged. The tie drives HI from a pMOS gated by LO and LO from an nMOS gated by HI, so no gate connects to a rail.

## 2 Build and Test

A machine with the chip toolchain (Magic, Netgen, KLayout, ngspice, OpenSTA, Yosys, Icarus Verilog, Python 3.11 and the sky130A kit under `$PDK_ROOT`) needs two commands.

| Command | Does |
|---|---|
| `make` | builds the cells (`.mag`, GDS, LEF), characterises them, writes the Liberty and Verilog views, builds the mult4 netlist, routes central and mult4, extracts mult4 and runs the sign-off |
| `make test` | characterises the cells, routes central and mult4 and runs the project tests side by side, then runs the sign-off once the Liberty is written |
| `make interpolation` | reads the committed Liberty between its index points and holds it against fresh simulations of every side state (section 2.1) |
| `make sides` | characterises every side state in full at both corners and holds the committed tables against it (part of `make`, kept out of CI) |
| `make benchmark` | runs the characteriser of commit 852cec0 and this one side by side at ss on the baseline's cells and prints both times (kept out of CI) |
| `make budget` | projects the characterisation time of a corner and of CI with every cell of the next release |
| `make scale` | characterises one copy and four copies of the cells side by side at ss, for the growth of the rate with the deck (kept out of CI) |

`make test`, which `.ci/run` calls, starts the two characterisation sessions and beside them the check between index points, the routing and extraction of the blocks, the settling runs and the other tests that need no block, each in its own folders and once (`make --output-sync=target`, so that each step's output is printed whole when it ends). On more than two cores up to six steps run at once. On two cores one step at a time runs beside the sessions, because with every step beside them a clean clone pinned to two cores took 985 s (commit 7a8f081) against 762 s with one (commit 5498aac), both on 2026-12-21. The tests of the routed blocks wait for the routing, and the sign-off waits for the Liberty and the blocks. `.ci/run` then prints `signoff/pending` and the start, end and length of each step.

Both create a virtual environment in `build/venv` and install `requirements.txt` into it. Build output goes to `build/`, which git ignores. `make views` copies the LEF, Liberty and Verilog just built into `lef/`, `lib/` and `verilog/`, whose files are committed and which the sign-off compares with a fresh build.

The characterisation simulates the netlists that `signoff extract` writes, with the kit's combined models and its ngspice set-up file (`spinit`, copied into the run folder as `.spiceinit`), at the two corners of the specification. Each corner is one single-thread ngspice process in pipe mode under `build/char/CORNER/`, which reads the models and a deck of every cell copy once. Each simulation then alters the input sources and loads in place and runs one transient, and `meas` and vector expressions inside ngspice return the figures, so no waveform is written. `make` runs the two corners side by side, and each writes `statistics.json` beside its deck with its count of sessions, transients and time points and its time spent loading, simulating and measuring.

Time steps follow the edges being measured. ngspice chooses each step by its truncation error (trapezoidal, `trtol` 0.025 up to 2.4 fF, growing with the load to 0.3 from 28.8 fF, `reltol` 1e-5), five time points are forced along each input ramp, and the longest step is a twentieth of the window. A run ends once every output lies within 0.1 % of VDD of its rail, and the window of a run is guessed from the settling of the same arc at the next smaller load, doubling where that guess falls short. Internal energy is VDD times the supply's charge up to that settling time, less the leakage of the starting state and, on a rising output, less the charge then on the load times VDD. Charge that floating inner stack nodes draw after that time, as they relax through leakage over microseconds (design review row E1), is left to the leakage tables. The bend probes of section 2.1 run at twice these steps, because they decide on a 4 % error.

Parallel fingers with the same terminals, device kind, W and L are simulated as one device of m fingers, ngspice's multiplier on the subcircuit line, and each merged line carries the mean area and perimeter of its side, so that the device sees their sums. W stays that of one finger, because the kit's models shift the threshold voltage with W, and a line of two fingers at twice the width and `nf` = 2 moved buf_2's delays by 1.2 % at ss and 100 C with a 20 fF load, in a deck run on 2026-12-21. Of today's cells only buf_2 has such fingers, and its output stage is simulated as 2 devices instead of 4. `tests/test_fingers.py` holds every delay, transition and energy of buf_2 within 0.1 % of the netlist as extracted, at the seven points of the settling test at ss. The sign-off check `arcs` simulates the netlists as extracted.

An arc whose pin switches the output in several side states runs every side state at ten probe points: every input transition at the least load, where the slowest side state changes with the input ramp, and the two transitions at the ends and the middle point at the largest loads. At the other 39 points of the kit's grid it runs only the fewest side states that stand for all of them at every probe point, with the slowest delay and the slowest transition within 0.02 % and the energy of the slowest delay within 0.02 % of the supply energy. The copies of the deck are planned for half of the further side states kept. CI characterises in this probed form. `make sides`, part of `make`, runs every side state at every index point of the probed tables at both corners (`--sides all`) and `python -m emtal.sides` holds each committed table against the slowest side state within 0.1 % at every point, with the energy against the point's supply energy, and lists every point past that. In its run of 2026-12-22, on the grids of section 2.1, the kept side states stood within 0.007 % of every side state at both corners and the committed tables within 0.070 % at ss, but three tt delays of a few picoseconds at 0.5 fF stood 0.10 % to 0.63 % off, on arcs of one side state (`signoff/pending`, design review section 9). `python -m emtal.budget` projects the time of a corner from the gate description and the drawn cells, and each issue that adds cells reports the measured time beside it. It counts each cell's cases, the devices of its extracted netlist (or of its networks in Library Architecture section 10.1 where it is not drawn, and k times drive 1 at drive k) and the device-cases after merging and probing, and takes the seconds a device-case of the last measured run of each corner from `doc/budget.toml` (or `--statistics build/char`). Every device of the deck is evaluated at every time point and the runs of one simulation share their time points, so the rate grows with the deck. `make scale` measures that growth on four renamed copies of every cell against one, and the budget applies it as a power of the device-cases.

`tests/test_settling.py` runs every arc and side state of every characterised cell with arcs at seven table points at ss, on the deck of the probed characterisation, once more with every step halved and once with the time after the edge doubled, and holds every delay and transition within 0.1 % and every internal energy within 0.1 % of the point's supply energy (internal energy plus the load's C VDD^2). `tests/test_energy_cycle.py` compares the rise and fall energies of nor2_1 B and th23w2s_1 A with one full input cycle of each cell at fixed steps of 1 ps. `make benchmark`, kept out of CI, reads the logic cells of commit 852cec0 (main before the one-session characteriser) from its own code, refuses before any run when a netlist is missing, the commit does not exist or this tree lacks one of those cells, and then runs that characteriser and this one at ss on those cells at the same time, each on its own core. It prints both times, the cases, the ratio, the seconds a case and a device-case of each side and the largest delay change.

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | `lib/emtal_tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 V | 100 C | `lib/emtal_ss_100C_1v60.lib` |

The same characterisation also gives `build/lib/central/` and `build/lib/core/`, Liberty files of the central cells and of the twelve core cells alone at each corner, because `signoff/central.toml` and `signoff/emtal.toml` judge every cell of the Liberty that they name. Tables start from the 7 input transitions and 7 loads of the kit's nand2_1, with delays at 50 % and transitions from 20 % to 80 %, and take the further index points of section 2.1. Every arc starts from the operating point of its side state, so the inputs that stand during the edge stand from the start. A threshold gate takes the held value of Z from a nodeset on its output, which settles the inner nodes of its set and reset stacks. An edge 0.2 ns after the side inputs moved read th23w2_1 C fall with A and B low 3.3 % fast at ss (0.0878 ns input transition, 6.3 fF, design review row T13), because those nodes settle through leakage. That is the only point measured, and the figure is no bound over the table. A delay is the output's 50 % crossing less the input's, so it is negative where a slow input switches a gate before it reaches 50 % itself (inv_1 fall at 1.5 ns input transition and the least load, as in the kit's own tables). Leakage is the supply current of an operating point in each leakage state at ngspice's default gmin of 1e-12 S, where the gmin conductances across the junctions carry more current than the off devices, most of all at tt, so a sum of the leakage tables overstates standby power. The tie has one leakage state and no arcs, and its HI and LO pins carry the functions 1 and 0. `verilog/emtal.v` holds a model of every cell, with th22_1 and th23w2_1 as user-defined primitives that hold their state and start unknown, and th12_1 and th13_1 as assigns.

The benches in `benches/` run on the extracted netlists under `signoff run`. `hold.sp` holds every partial input pattern of th22_1 and th23w2_1 for 100 us with each held value of Z, once for each input whose change reaches it: a rise from the pattern with one input fewer while Z is low, and a fall from the pattern with one input more while Z is high. It reports the droop of Z and of the internal node X of each gate. The charge left on the stack nodes depends on the last input that moved, so the earlier order of changes is not held again (design review row N1). The gates take 4 and 6 windows, against 4 and 12 when every order of monotonic changes was held, and the 24 gates with held patterns of the whole set take 609 windows against 2,169. `skew.sp` measures the rise and fall delays of nand2_1, aoi21_1 and oai21_1 from every pin under every side state, at 50 ps input transition and 5 fF load. `hold_central.sp` is the same bench on th23w2_1 alone, for `signoff/central.toml`. `python -m emtal.benches` writes the three decks, and `make complex-gates` runs the same skew measurement on nand2_1, aoi21_1, oai21_1, inv_1 and nor2_1 and on the kit's nand2_1, a21oi_1, o21ai_1, inv_1 and nor2_1 into `doc/complex_gates.rst`, with the kit's netlists from `signoff extract` on the installed models.

`tests/test_abc.py` maps a 4-bit ripple-carry adder (`tests/cases/adder4.v`) with Yosys and `abc -liberty` onto each committed Liberty file and simulates the result in Icarus Verilog against the RTL on all 512 inputs. ABC may use inv_1, buf_2, nand2_1, nor2_1, aoi21_1 and oai21_1, and on the adder it picks nor2_1, nand2_1, inv_1, aoi21_1 and oai21_1. The threshold gates are kept out of its mapping with `-dont_use`, as in `abc -liberty lib/emtal_tt_025C_1v80.lib -dont_use emtal_th12_1 -dont_use emtal_th13_1 -dont_use emtal_th22_1 -dont_use emtal_th23w2_1 -dont_use emtal_th23w2s_1`. th12_1, th13_1 and th23w2s_1 carry plain functions, which ABC would otherwise take as an OR or as a complex gate with a sleep input, and the threshold gates are meant for the dual-rail pass. Constants are tied with `hilomap -hicell emtal_tie HI -locell emtal_tie LO`.

### 2.1 Tables Between Index Points

STA reads a delay or a transition between index points by bilinear interpolation of the table, so the brief's tolerance of 5 % or 2 ps must hold between the points as well as on them. The fall delay of a slow input is convex in both the input transition and the load, and on the kit's 7 by 7 grid the two errors add. The tables of commit 85b0ef0 read inv_1 A fall at 0.988 ns and 5.63 fF as 146.3 ps, against 157.5 ps from the transistors.

The characteriser therefore adds index points once the table points are run. The points between index points are the centre of every cell of the grid and the midpoint of every edge, all geometric. A quadratic through each interval and the next index point on either side estimates the error of every delay and transition at each of them from the tables alone, and each point whose estimate reaches half of the allowance of 4 % or 1.6 ps is simulated with the kept side states at twice the steps. A probe that misses along an edge splits that interval, and one that misses at a centre splits the axis whose estimated part is the larger. The probes and splits repeat on the new grid, three times at most. A point that one timing group needs is added to every table of the corner, because each simulation evaluates every copy of the deck whether it switches or not, so the tables of a corner share one grid. Every side state runs at the added points, because the kept side states were chosen at the kit's transitions, and at 0.429 ns th23w2s_1 A fall took its slowest transition from a side state that was not kept, 0.37 % above the kept one (`make sides`, 2026-12-22). The allowance keeps a fifth back from the brief's, because a geometric midpoint sees about 95 % of the largest error of a quadratic bend and the probes run at coarser steps than the tables. The committed Liberty was characterised with the grids below, the two corners side by side on 2026-12-22, against 201 s (tt) and 202 s (ss) for the same run without the added points.

| Corner | Transitions added (ns) | Loads added (fF) | Grid | Probes | Time (s) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.186, 0.429, 0.988, 1.217 | 2.14, 5.63, 14.8, 39.0 | 11 x 11 | 1,567 in 3 rounds | 683 |
| ss_100C_1v60 | 0.0807, 0.429, 0.988 | 14.8 | 10 x 8 | 1,160 in 2 rounds | 471 |

`python -m emtal.interpolation CORNER` (`make interpolation`, which `make test` runs beside the characterisation) then holds the committed Liberty against fresh simulations between its index points. It reads each delay and transition table at the centre of every cell and the midpoint of every edge with the Liberty reader of `emtal/energy.py`, runs every side state of every arc at each of those points on the netlists as extracted, with the characteriser's bench and steps in ngspice sessions of its own, and fails on any figure that the table misses by more than 5 % of the simulated figure and by more than 2 ps. Each corner shares its cells over four sessions, because the time a device takes grows with the deck (section 2): on the committed tt tables one session took 2,175 s, two took 587 s and 16 min of a core, and four 233 s and 14 min of a core, each beside other runs on 2026-12-22. The check of the committed files with four sessions a corner gave the figures below. A figure nearest the limit is the one whose error comes closest to the larger of 5 % and 2 ps. The largest shares lie on delays of a few picoseconds, such as inv_1 A fall at 1.5 ns and 0.811 fF at tt, 11.77 ps in the table against 12.74 ps (-7.59 %, within 2 ps).

| Corner | Figures | Delay nearest the limit | Transition nearest the limit | Past the limit | Time (s) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 33,280 | inv_1 A fall, 0.802 ns, 0.811 fF, -3.28 % (0.74 ps within) | aoi21_1 B1 fall, 0.0807 ns, 0.811 fF, +3.28 % (0.77 ps within) | 0 | 233 |
| ss_100C_1v60 | 21,320 | inv_1 A fall, 0.186 ns, 2.14 fF, -3.47 % (1.49 ps within) | oai21_1 B1 rise, 0.186 ns, 0.5 fF, +3.56 % (1.14 ps within) | 0 | 116 |

The same check on the 7 by 7 tables of commit 85b0ef0 found 52 of 12,480 figures past the limit at tt and 1 at ss, every one a delay of a falling output at an input transition of 0.429 or 0.988 ns. `tests/test_interpolation.py` runs the check on inv_1's tables of that commit (`tests/cases/inv_1_tt_85b0ef0.lib`) at the centres at tt and finds the miss above, compares the check's delay and transition there with a second ngspice deck at fixed steps of 0.2 ps, reads a table by hand and holds each limit of the check and of the probes just inside and past it. The Verilog path delays are read from the tt tables at 0.122474 ns and 0.00912787 pF, which stay index points of every grid.

## 3 Central Block

`rtl/central.v` is a dual-rail block of 42 central cells. `make blocks` places and routes it on emtal7t rows with `flow/route.tcl` (OpenROAD, with taps, a met1 and met4 grid, fill and fixed seeds), writes its figures to `build/central/summary.txt` and streams its GDS with `flow/stream.py`, which reads the sky130hd platform's LEF/DEF layer map under `$FLOW_HOME`. The routed check of the sign-off runs DRC and LVS on that GDS, and `tests/test_central_sim.py` runs the Icarus testbench `tests/central_tb.v` on the routed netlist. The testbench starts with a NULL wave, because the threshold gates have no reset. Design review section 4 gives the block's figures.

## 4 Multiplier Block

`mult4` is a 4-bit dual-rail array multiplier with a 2-bit NCL register on product bits 1 and 0, a 1-bit MTNCL register on bit 2, and the monitors `p_done` and `p_null`. Its array, `rtl/mult4.v`, is the textbook carry-save array in single-rail form, with 16 partial products, carry-save rows of half and full adders and a ripple row. The chapters of Roark's thesis, Analysis of Parameter Tuning on Energy Efficiency in Asynchronous Circuits, that hold its multiplier figures are not in the project's copy, so the array is not taken from them. `make mult4` flattens the array with Yosys (`flow/mult4.ys`, without ABC) to 36 AND, 8 OR and 20 XOR gates. `flow/dual_rail.py` then replaces each gate by its dual-rail form on th22_1, th23w2_1, nor2_1 and inv_1 (architecture section 4.2), and `--mode minterm` gives the four-minterm reference. The registers and monitors are instantiated by hand in `rtl/mult4_top.v`, whose module `mult4` wraps the generated array, and the block netlist is written to `build/mult4/mult4.v`.

The following table gives the cells of the block in both modes, as `python -m emtal.netlist` counted them in the run of 2026-12-21.

| Cell | Weighted forms | Four-minterm forms |
|---|---|---|
| inv_1 | 46 | 2 |
| buf_2 | 1 | 1 |
| nand2_1 | 6 | 6 |
| nor2_1 | 59 | 15 |
| aoi21_1 | 4 | 4 |
| oai21_1 | 4 | 4 |
| th22_1 | 177 | 261 |
| th23w2_1 | 84 | 128 |
| th23w2s_1 | 2 | 2 |
| tie | 1 | 1 |
| Cells | 384 | 424 |
| Cell area (um2) | 2795.024 | 3679.623 |
| Devices | 3812 | 5216 |

`make blocks` places and routes the weighted block at 85 % utilisation of the core with `flow/route.tcl`, as it routes central, and streams `build/mult4/final.gds`. The routed check of `signoff/emtal.toml` runs DRC and LVS on it. `tests/test_dual_rail.py` explores every reachable state of each gate form and of the array's adders under unbounded gate delays. `tests/mult4_tb.v` runs the mapped netlist and the routed netlist in Icarus Verilog on all 256 operand pairs after an initial NULL wave, and checks the product, the monitors, the register rule of design review row R2.1 and every rail pair throughout. `tests/mult4_monitor_tb.v` drives the product rails through every state of the eight bits. Design review section 6 gives the block's figures.

### 4.1 Register Energy

After routing, `make blocks` extracts mult4 with OpenRCX and the sky130hd platform's `rcx_patterns.rules` (`flow/extract.tcl`, which writes `build/mult4/mult4.spef`), and `python -m emtal.registers` finds the two register paths in the routed netlist. A cell joins a path when its output drives one of the register's output ports (`ncl_*` or `mt_*`) or an input of a cell already on the path, and the walk stops at the block's input ports and at the product rails. The script writes each path as a subcircuit with the extracted capacitance of every net to `build/mult4/register_paths.sp`, with its gate count, area and device count beside it in `register_paths.json`, and stops with the net's name if the extraction lacks a net of a path. The NCL register path holds 5 th22_1 and 2 nor2_1, and the MTNCL register path 2 th23w2s_1, buf_2, nor2_1 and the tie.

The bench `energy` of `signoff/emtal.toml` is a command bench, `python -m emtal.energy bench`. It runs each register at each DATA value (four for NCL, two for MTNCL) on the extracted cells that signoff supplies, with ideal inputs of 50 ps transitions in the handshake order of the block, from the NULL operating point through a DATA and a NULL wave. Each copy is a single-thread ngspice run in its own folder, all at once, and the bench fails without `register_paths.sp`. It prints the energy drawn from VPWR over the cycle, leakage included, as the mean over the DATA values (`ncl_register_fj`, `mtncl_register_fj`, the stretch rows), the largest (`ncl_register_max_fj`, `mtncl_register_max_fj`), each half and the NULL-state leakage. A run of `signoff sim signoff/emtal.toml energy` on 2026-12-21 took 13 s for both corners on eight cores.

`make energy`, kept out of CI, runs the bench under `signoff sim`, repeats it with every wait doubled, compares it at tt with a second method (C VDD^2 of the switched nets plus the Liberty internal energy, `python -m emtal.energy second`), simulates the whole routed mult4 at tt over 8 operand pairs with a fixed seed (`python -m emtal.study study`, four runs at once, because each holds about 2.6 GB) and writes `doc/register_energy.rst`. `tests/test_energy.py` runs the bench at tt and the second-method comparison with its two planted cases in CI.

## 5 Sign-off

The project needs the sign-off command `signoff`, which judges the layouts, netlists and views and builds nothing. Three configurations are run, in the following order, by `make signoff` and `make test`, which stop at the first that fails.

| Configuration | Cells | Liberty | Routed block |
|---|---|---|---|
| `signoff/central.toml` | nand2_1, aoi21_1, oai21_1, th23w2_1, th23w2s_1, tap, fill_1 | `build/lib/central/` | central |
| `signoff/emtal.toml` | the cells above, inv_1, buf_2, nor2_1, th22_1 and tie | `build/lib/core/` | mult4 |
| `signoff/library.toml` | the cells above, th12_1 and th13_1 | `lib/` | mult8, not built yet |

`signoff/library.toml` includes the locked `library.limits.toml`, which holds the rows of the whole next release: hold rows for every gate with held patterns, skew rows and area goals of aoi22 and oai22 at three drives, and the recorded area of every threshold gate. Its routed block, mult8, is not built yet, so its routed check and the rows and goals of the cells not drawn yet stand in `signoff/pending`, and its verdict is SIGNOFF OPEN.

A fourth configuration, `signoff/spread.toml`, runs the hold bench on th22_1 and th23w2_1 at ff, ss, sf and fs and in 200 mismatch samples at tt. `make spread` runs it with `--only spec`, outside CI, so it holds no faults, because `--only spec` leaves the faults check out. `make spread` stops first if the kit's library has no `tt_mm` section, and writes `doc/hold_spread.rst` with the worst droop of each cell at each corner, every miss and the 95 % upper bound on the miss rate.

The planted faults of the central cells are tried in `central.toml` and those of the later core cells in `emtal.toml`. The last line of every run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with its reason. The files `signoff/*.limits.toml` are copies of the specification's locked limits and are never edited here.

## 6 Repository

The folders hold the following.

| Path | Holds |
|---|---|
| `emtal/` | rule table, `.mag` writer, Magic driver, cell generators, threshold gate descriptions, ngspice pipe session, characteriser with its finger merge, side-state check, benchmark, budget and scale run, Liberty and Verilog writers, bench decks, block figures, netlist counts, register paths, energy bench and study |
| `cells/` | schematics, written by hand |
| `lef/` | site and cell LEF, generated and committed |
| `lib/` | Liberty at each corner, generated and committed |
| `verilog/` | cell models, generated and committed |
| `rtl/` | block RTL and the hand-written registers and monitors of mult4 |
| `flow/` | Yosys script and dual-rail pass of mult4, OpenROAD scripts for routing and extraction, stream script |
| `signoff/` | configurations, locked limits, pending list |
| `benches/` | ngspice decks run on extracted netlists |
| `tests/` | pytest suite |
| `doc/` | design review table, complex gates beside the kit's, hold under spread, register energy |
