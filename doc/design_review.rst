..
   ==============================================================================
   design_review.rst : findings of the design review and their status
   ==============================================================================

EMTAL Design Review Findings
============================

1 Findings of the Plan Review
-----------------------------

The plan review found the nine cases below before any layout was drawn. The table gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test does not exist yet, the row names the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A gate-contact band of 0.56 um cannot hold a poly licon in Magic's full rules (licon.14 to n diffusion, licon.9 with psd.5a to p diffusion). The KLayout deck does not code licon.9, so only Magic sees it.
     - Rule table ``emtal/template.py``: nMOS diffusion at y = 0.165 to 0.715, poly licon at y = 0.905 to 1.075, implant boundary at y = 1.185, each checked against the kit rules when the table is built.
     - ``signoff run signoff/central.toml``, checks drc (KLayout deck and Magic's full rules) and abutment on every central cell. ``tests/test_template.py`` rejects a licon band 0.005 um closer to either diffusion.
   * - 2
     - high
     - aoi21_1 with L = 0.15 um everywhere misses the skew bound of 2.0 on pin B1 with A1 high and A2 low.
     - The rule table sets L per device. aoi21_1 draws its B1 nMOS at L = 0.50 um, which makes its nMOS row 2.09 um long, so the cell takes 5 sites. oai21_1 also missed the bound with L = 0.15 um (2.035 at tt on pin A2), so its A1 and A2 nMOS are drawn at L = 0.18 um, within 4 sites. The skew bench then found aoi21_1 at 2.088 on pin A1 (A2 high, B1 low) at tt, so its A1 and A2 nMOS are drawn at L = 0.18 um too (row T9).
     - Spec rows nand2_skew, aoi21_skew and oai21_skew of ``signoff run signoff/central.toml``, judged by ``benches/skew.sp`` over every pin and side state on the extracted netlists. The run of 2026-12-20, with every measured edge from the operating point (row T11), gave nand2_1 1.236 (tt) and 1.017 (ss), aoi21_1 1.997 and 1.823, and oai21_1 1.951 and 1.776. ``doc/complex_gates.rst`` gives the same measurement on the kit's cells.
   * - 3
     - high
     - With one hold1 device removed from th23w2_1, X floats in the held pattern {B} while Z stays within 3 % of its rail for 100 us, so a droop limit on Z alone passes the faulty cell.
     - The hold bench reports the droop of X as well, probed by its label in the layout. The redundant hold1 branch gated by A is left out, and two faults drop the Z-gated and the B-gated hold1 devices from schematic and layout.
     - Spec rows th23w2_hold_droop, th23w2_hold_node, th22_hold_droop and th22_hold_node, judged by ``benches/hold.sp`` over every partial pattern and order, each held 100 us. The runs of 2026-12-20 (``signoff sim signoff/emtal.toml hold`` at both corners) gave th23w2_1 a Z droop of 5.9e-5 (tt) and 3.0e-4 (ss) of VDD and an X droop of 2.6e-4 and 5.3e-4, and th22_1 a Z droop of 8.0e-5 and 7.3e-5 and an X droop of 2.0e-4 and 1.5e-4. The faults hold1_z_removed and hold1_b_removed fail th23w2_hold_node with an X droop of 0.377 and 0.213 of VDD at tt. The fault th22_hold1_z_removed fails th22_hold_node with an X droop of 0.145 (tt) and 0.165 (ss), while its Z droop stays at 1.1e-5 of VDD. Its margin is small, because the undriven X of th22_1 drifts only to 0.26 V in 100 us at tt.
   * - 4
     - high
     - ``make spread`` runs ``--only spec``, which leaves out the faults check, so a fault placed in ``spread.toml`` is never tried.
     - Every fault entry goes in ``central.toml`` or ``emtal.toml``, which CI runs whole.
     - The faults check of ``signoff run signoff/central.toml`` in CI plants all five faults of the central stage. ``lvs_weight_swap`` and ``sleep_licon_cut`` fail lvs, ``logic_weight_swap`` fails logic, and ``hold1_z_removed`` and ``hold1_b_removed`` fail spec th23w2_hold_node. The faults check of ``signoff run signoff/emtal.toml``, which CI runs next, plants ``th22_hold1_z_removed``, which fails spec th22_hold_node. ``signoff/spread.toml`` holds no fault entry. The fault hold1_z_removed was also run once under ``make spread`` on a patched copy (run of 2026-12-21, not a CI gate): th23w2_1 missed in all 200 mismatch samples, with an X droop of 0.369 to 0.378 of VDD in the pattern C with Z high, and th23w2_hold_node failed at all five corners.
   * - 5
     - high
     - ABC maps the output monitors of mult4 to nand2 and nor2 alone, so the block would hold no aoi21_1 or oai21_1 and the routed check fails.
     - The monitors are a structural netlist written by hand.
     - The monitors in ``rtl/mult4_top.v`` use oai21_1 (4), aoi21_1 (4), nand2_1 (6), nor2_1 (12) and inv_1 (2). ``test_cell_counts`` in ``tests/test_mult4_sim.py`` counts every core logic cell of the mapped block in both modes and finds all ten. The routed check of ``signoff run signoff/emtal.toml`` finds every row cell in the routed mult4 (section 6).
   * - 6
     - medium
     - The kit's KLayout technology has an empty LEF/DEF layer map, so routing streamed with it lands on unnumbered layers.
     - ``flow/stream.py`` reads the LEF/DEF layer map of the sky130hd platform's KLayout technology under $FLOW_HOME at run time, takes the cells from their GDS, and stops on any layer that the map does not number.
     - Routed check of ``signoff run signoff/central.toml``, which passes DRC (Magic and KLayout) and LVS (330 devices) on ``build/central/final.gds``. ``tests/test_stream.py`` streams a small routed net and finds its met1 on 68/20 and its pin label on 69/5, and fails on an empty or missing layer map.
   * - 7
     - medium
     - The threshold gates wake up unknown and have no reset, so a testbench that starts with a DATA wave fails at its first pair.
     - Block testbenches start with a NULL wave and check that it clears every output. The cell models keep no initial value.
     - ``tests/central_tb.v`` on the routed netlist of the central block (``tests/test_central_sim.py``) starts with a NULL wave and checks that it clears every output, then runs every input pattern as a DATA and a NULL wave, whole and one rail at a time (465 checks). A threshold gate model that never resets fails at that first NULL. ``tests/mult4_tb.v`` starts with the same NULL wave (operand rails low, ncl_ki low, mt_sleep high) on the mapped and on the routed netlist of mult4, and a th22_1 model without reset fails at that first NULL (test_gate_without_reset_fails_initial_null).
   * - 8
     - medium
     - Sign-off and routing spread over all cores, so a 2-core machine takes about four times as long as eight cores, not twice.
     - The budget is a measured run of ``taskset -c 0,1 bash .ci/run``.
     - The closing note of each issue that adds a flow step gives a timed run of ``.ci/run`` on this machine and of ``taskset -c 0,1 bash .ci/run``. With the central block added, clean clones on 2026-12-20 took 642 s on eight cores (commit f3b3a50) and 625 s pinned to two (commit e764e8b). With th22_1 and ``signoff/emtal.toml`` added, they took 639 s on eight cores and 704 s pinned to two (both on commit c7b0f7d). Each corner was then one single-thread worker, and the slow corner took 512 to 553 s of either run. With inv_1, buf_2, nor2_1 and tie added, each corner runs in four workers, and clean clones on 2026-12-21 took 504 s on eight cores and 1155 s pinned to two (both on commit 02a3f25). With mult4 routed, its extraction and the register energy bench added, they took 621 s on eight cores and 1021 s pinned to two (both on commit ed7205a). Pinned, the characterisation took 528 s (tt) and 557 s (ss) side by side, pytest 177 s, and the two sign-off runs about 2 minutes. The final pair ran with nothing else on the machine, while the earlier runs of 2026-12-21 shared it with other work. With each corner in one ngspice session (row N1), clean clones on 2026-12-21 took 501 s on eight cores and 835 s pinned to two (both on commit 1f7d9ab). The characterisation took 237 s (tt) and 235 s (ss) side by side on eight cores and 318 s and 321 s pinned, and pytest took 176 s on eight cores. With th12_1, th13_1, the last-change hold bench and ``signoff/library.toml`` added (74 cases), clean clones on 2026-12-21 took 950 s on eight cores and 1014 s pinned to two (both on commit 5d59dea). The characterisation took 455 s (tt) and 417 s (ss) on eight cores and 377 s and 374 s pinned, pytest 352 s and 392 s, and the three sign-off runs about 2 minutes. The characterisation ran slower in the eight-core run than pinned, by about as much as this machine's times vary from run to run.
   * - 9
     - medium
     - A pass fraction of at least 0.99 over 200 samples allows two misses and bounds the miss rate only below 1.5 % or 3.1 % at 95 % confidence.
     - The hold study reports the misses and the 95 % upper bound, and claims no yield for a block.
     - ``doc/hold_spread.rst``, written by ``make spread`` (``emtal/spread.py``), gives each cell's misses, every miss with its seed and pattern, and the one-sided Clopper-Pearson 95 % upper bound on the miss rate, and claims no yield for a block. The run of 2026-12-21 found no miss in 200 samples at tt for th22_1 or th23w2_1, a bound of 1.49 % each. ``tests/test_spread.py`` checks the bound at 0 misses in 200 (against 1 - 0.05^(1/200) = 0.01487), 2 (3.11 %) and 3, which fails the pass fraction of 0.99, and fails a missing or garbled run record.

2 Findings of the Row Template
------------------------------

Drawing, characterising and routing the central cells found the cases below, which the plan did not name. Each was met in a ``signoff run`` of the cells or in a bench before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - A gate on n diffusion from y = 0.165 ends its poly (poly.8, 0.13 um) at y = 0.035, 0.07 um from the poly of the flipped row below, where poly.2 needs 0.21 um. The same holds at the VPWR edge for p diffusion up to y = 2.21.
     - The rule table keeps gate diffusion within y = 0.235 to 0.715 (n) and 1.31 to 2.145 (p), so nMOS W is at most 0.48 um and pMOS W at most 0.835 um. Diffusion without a gate may still reach y = 0.165 and 2.21.
     - abutment check (flipped rows); ``tests/test_template.py`` checks the derived extents against the hand sum 0.21 / 2 + 0.13.
   * - T2
     - medium
     - A li1 rail 0.48 um wide leaves 0.325 um of height between the rail and the li1 of the gate contacts for an nMOS drain contact, whose li1 needs 0.33 um with its licon enclosure (li.5).
     - li1 rails are 0.17 um wide, as in the kit's cells; the met1 rails stay 0.48 um.
     - drc of every cell.
   * - T3
     - medium
     - A tap that swaps the implant bands at the cell edge meets the implant of a tap offset by one site in the next row corner to corner, which fails nsdm.1 and nsdm.2 in the KLayout deck.
     - Every row cell's bands run 0.19 um into the next row, and the tap keeps 0.19 um strips of the row's own implants along both row edges. Its swapped regions stay one implant width (0.38 um) from the neighbours' bands, and overlap each other only away from the taps.
     - abutment check of every pair and flip, tap included.
   * - T4
     - low
     - nwell drawn only across the cell width encloses the p diffusion, 0.135 um inside the side, by less than difftap.8 (0.18 um) in a lone cell.
     - nwell runs 0.19 um past both sides, as in the kit's cells.
     - drc of every cell.
   * - T5
     - medium
     - In 4 sites the nMOS row of oai21_1 has its node between the A devices and B1 at both ends, and the output contact between them leaves no li1 path from one end to the other.
     - The node is joined on met1 along horizontal track 1 and listed as an obstruction in the LEF. This blocks met1 access to the A1 and A2 pins on track 2, and leaves track 3.
     - lef check (the strap is under an OBS). The central block, with six oai21_1, routes with no violation (routed check; section 4).
   * - T6
     - low
     - With licon.11 (0.055 um from contact to gate) the longer A1 and A2 nMOS of oai21_1 do not fit 4 sites.
     - oai21_1 keeps licon.11a (0.05 um), which holds inside areaid.sc, as in Magic's rules for standard-cell devices. The rule table holds both values.
     - drc of oai21_1 in the KLayout deck and Magic's full rules.

   * - T7
     - medium
     - th23w2_1 has two gate columns for each of A, B and C in each row, and on a single diffusion row the two columns of B and of C cannot be neighbours without a diffusion break. Gate pads, which occupy the gate-contact band, then leave li1 too few levels for the inputs, X and Z. A search over the 4,054 orders of the 15 devices, with a satisfiability model of the li1 levels, gate pads and met1 tracks (solved with z3, a design aid that is not in the repository), found no order routable on li1 alone, and none within 10 sites under the model's spacing rules.
     - th23w2_1 takes 11 sites (target 8 to 10) and uses met1 inside the cell on all five tracks, listed as OBS in its LEF. Each input keeps one crossing of track 2 or 3 clear of met1 for pin access. The cell is drawn by ``emtal/slots.py`` from a column list and a routing table.
     - drc, lvs and lef of ``signoff run``. The central block, with six th23w2_1, routes with no violation (routed check; section 4).
   * - T8
     - low
     - A pMOS contact on the li1 level of horizontal track 4 has no room for li.5 above or below the licon, so its li1 must reach 0.08 um past the licon on both sides.
     - ``emtal/slots.py`` draws that enclosure sideways, and a routing table keeps the neighbouring columns of that level free or on the same net.
     - drc of th23w2s_1 and th23w2_1.
   * - T9
     - high
     - With A1 and A2 nMOS at L = 0.15 um, aoi21_1 measured 2.088 on pin A1 (A2 high, B1 low) at tt in the skew bench, over the bound of 2.0. The plan's estimate had covered pin B1 only.
     - aoi21_1 draws its A1 and A2 nMOS at L = 0.18 um, wide up to the gate pad and at 0.15 um through the pMOS, within 5 sites. L = 0.17 um gave 2.002 at tt. These figures come from the skew deck before row T11.
     - spec row aoi21_skew; ``tests/test_aoi21.py`` checks which lengths fit 5 sites.
   * - T10
     - medium
     - ngspice run without the kit's set-up file gave fall delays of the L = 0.18 um nMOS about 5 % slower than sign-off's runs, because the kit's ``spinit`` selects the HSPICE compatibility mode (ngbehavior=hsa). The arcs check failed on aoi21_1 at ss (217.3 ps in the table against 204.8 ps).
     - The characteriser and the study copy the kit's ``spinit`` into each run folder as ``.spiceinit`` and stop if ngspice does not report that mode.
     - arcs check at both corners; ``tests/test_characterise.py`` fails a run without the mode.
   * - T11
     - high
     - The skew deck drove each case with one input pulse and measured the output rise 2 ns after the output fall. The node between the A1 and A2 pMOS and the B1 pMOS of aoi21_1, which the B1 pMOS pulls down toward the falling output, had not settled by then, so the rise was measured fast. On pin A1 (A2 high, B1 low) at tt the deck gave 188.7 ps rise and 96.6 ps fall (1.967), against 192.9 ps and 96.6 ps (1.997) from the operating point.
     - ``skew_deck`` gives every case and output edge its own instance, driven by one of two sources that start at the settled level and make exactly one edge each, so every measured edge starts from the operating point that .tran solves. aoi21_1 stays within the bound of 2.0 (1.997 at tt and 1.823 at ss), so it was not resized.
     - ``tests/test_benches.py`` on the extracted aoi21_1 at tt. test_settled_rise_against_a_long_hold finds the deck's A1 rise (192.90 ps) within 0.1 % of the rise after a 20 us hold (192.88 ps), which the old stimulus misses, and test_old_stimulus_rise_is_fast finds the old 2 ns hold 2.2 % faster (188.72 ps). test_skew_sources_make_one_edge_each checks the committed deck's sources. A sweep of the hold, run once on 2026-12-20 and not kept as a test, gave a rise 0.67 % fast after 200 ns and 0.26 % fast after 2 us, while 200 us matched the operating point. Spec rows nand2_skew, aoi21_skew and oai21_skew judge the new ``benches/skew.sp``.
   * - T12
     - low
     - On the slot drawer's widening rules th22_1 does not fit 7 sites, whose rows must end by 3.085 um. X and Z each cross the gate-contact band at a contact column beside a centred gate pad, and each such crossing costs 0.13 um of li.3 widening. The band alone puts the end of the rows at 3.165 um or more in each of the 24 orders with equal gate sequences on both rows, and the best routing found ends them at 3.225 um. A satisfiability model of the column list and routing table (solved with z3, a design aid that is not in the repository) found no 7-site layout in any order.
     - A contact column may shift its routing li1 by 0.08 um to either side (flags ``<`` and ``>``), which keeps li.3 to the contact column beyond the next gate, and ``w`` counts that shift. A met1 pad that would come within 0.07 um of a cell side takes its 0.06 um enclosure above and below the mcon, which the output column of th22_1 needs on track 4. th22_1 then ends its rows at 3.065 um in 7 sites, with met1 inside the cell on tracks 1, 3, 4 and 5. The other cells build to the same ``.mag`` as before.
     - drc, lvs, lef and abutment of ``signoff run signoff/emtal.toml``. ``tests/test_slots.py`` and ``tests/test_th22.py``.
   * - T13
     - high
     - The characteriser moved the side inputs of a threshold gate arc into the held pattern 0.15 to 0.3 ns before the measured edge, before the inner nodes of the set and reset stacks had settled, so the Liberty read those arcs fast. On th23w2_1 at ss (0.0878 ns input transition, 6.3 fF), C fall with A and B low read 607.7 ps against 630.5 ps from the settled held state (-3.6 %), C fall at tt 382.8 ps against 396.8 ps, C rise with B high 437.6 ps against 451.9 ps, A rise with B high and C low 281.4 ps against 289.0 ps, and th22_1 A fall with B low 385.2 ps against 393.1 ps.
     - Every arc starts from the operating point of its side state, with the held value of Z set by a nodeset on the output. The regenerated Liberty, interpolated at the same point, gives 627.8, 395.2, 450.7, 288.6 and 391.5 ps for the five arcs (characterisation of 2026-12-21).
     - ``tests/test_characterise.py`` on the extracted th23w2_1 at ss. test_settled_c_fall_is_slower_than_the_old_stimulus finds the characteriser's C fall (630.5 ps) at least 2 % slower than the same arc with B moved 0.2 ns before the edge (609.7 ps), and test_longer_hold_changes_no_figure finds delay, slew and energy within 0.1 % after a hold 4 ns longer. The arcs check of both configurations judges the Liberty.
   * - T14
     - medium
     - inv_1 does not fit 2 sites (0.92 um). With contacts beside the gate on both sides the row needs 0.135 (half of difftap.3) + 0.04 (licon.5a) + 0.17 (licon.1) + 0.05 (licon.11a) + 0.15 (poly.1a) + 0.05 + 0.17 + 0.04 + 0.135 = 0.94 um, or 0.95 um with licon.11. A source contact off the gate end still needs 0.25 um of diffusion beyond the poly (poly.7), so 0.135 + 0.25 + 0.15 + 0.05 + 0.17 + 0.04 + 0.135 = 0.93 um. Both contacts off the gate ends would total 0.92 um across, but an nMOS contact off the gate end needs 0.815 um of height against 0.79 um (difftap.9), and a horizontal nMOS gate needs 0.67 um against 0.655 um. Magic's full rules hold poly.4, poly.7 and poly.8; the KLayout deck that sign-off runs codes none of them.
     - inv_1 takes 3 sites, its area goal, with nMOS W = 0.48 um and pMOS W = 0.835 um. The tie takes 3 sites for the same reason.
     - drc, lvs and lef of ``signoff run signoff/emtal.toml``. ``tests/test_inv.py`` refuses a 2-site inv_1 and checks the longest gate that fits 3 sites.
   * - T15
     - medium
     - In 4 sites buf_2 has the column order n, A, VGND/VPWR, g, X, g, VGND/VPWR. The poly contact of A must sit in the gate-contact band next to its gate, where a straight li1 column of n from the nMOS drain to the pMOS drain would pass 0.04 um from it, and the output gates' shared pad can only take its contact beyond the right supply column.
     - n narrows to 0.17 um of li1 at 0.10 um from the cell side through the band, and a met1 strap along horizontal track 3 joins it to the output gates' contact. The strap is an obstruction in the LEF, so A is reached at vertical track 1 on track 2 and X at x = 1.15 um on tracks 1, 2, 4 and 5. The input devices sit on narrowed diffusion (nMOS 0.42 um, pMOS 0.60 um), which steps to full width inside the shared supply column with poly.4 to the A end caps and poly.7 before the first output gate.
     - drc, lvs, lef and abutment of ``signoff run signoff/emtal.toml``. ``tests/test_buf_2.py`` checks that each pin keeps a crossing free of met1, and each fit limit. The routed check of mult4 will show whether the router reaches A.
   * - T16
     - low
     - The characteriser measured a delay from the input's 50 % crossing to the output's next 50 % crossing, so it stopped on inv_1 at tt with 1.5 ns input transition and 0.5 fF load, whose output falls before the input reaches 50 %, because the hvt pMOS sets its switching level below VDD/2.
     - A delay is the output's first 50 % crossing after the edge starts, less the input's, so it can be negative, as the kit's own tables allow. inv_1 reads -2.3 ps at that point.
     - arcs check at both corners; ``tests/test_measure.py`` has a case whose output crosses 0.3 ns ahead of its input.

3 Cases of the Second Review
----------------------------

A second reading of the plan raised the case below, on the testbench of mult4, before mult4 was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Case
     - Rule for the part
     - Status
   * - R2.1
     - The planned 256-pair test of mult4 never states that ncl_ki rises and mt_sleep falls in the DATA waves, so the registers may never load, and a register with swapped rails or a ko stuck high would pass.
     - In each DATA wave the mult4 testbench raises ncl_ki and lowers mt_sleep, checks that ncl_q equals product bits 1 and 0 and mt_q equals bit 2, and that both ko outputs fall. After the NULL wave it checks that they rise again.
     - ``tests/mult4_tb.v`` applies the rule in all 256 pairs on the mapped and on the routed netlist of mult4 (``tests/test_mult4_sim.py``). Each DATA wave raises ncl_ki and lowers mt_sleep, before the operands in even pairs and after the product has settled in odd pairs. In each NULL wave the operand rails fall one at a time while ncl_ki is still high, the testbench checks that ncl_q still holds its DATA, then lowers ncl_ki and checks that every output clears and both ko rise. The planted rail swap of one partial product, an NCL register gate without hold and mt_ko stuck high each fail it.

4 Central Block
---------------

The central block, ``rtl/central.v``, holds six slices that each compute a | (b & c) from three of four dual-rail inputs, once in NCL with th23w2_1 and once in MTNCL with th23w2s_1, with aoi21_1, oai21_1 and nand2_1 for the false rail and a completion output. ``make blocks`` places and routes it with ``flow/route.tcl`` and streams it with ``flow/stream.py``. The run of 2026-12-20 gave the figures below, which ``python -m emtal.block`` reads from the DEF and the router's log into ``build/central/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Logic cells
     - 42 (12 nand2_1, 6 aoi21_1, 6 oai21_1, 6 th23w2_1, 12 th23w2s_1)
   * - Taps and fill
     - 6 emtal_tap, 264 emtal_fill_1
   * - Core area
     - 558.348 um2 (10 rows of 51 sites)
   * - Utilisation
     - 48.2 % (logic and taps over the core)
   * - Routed wire length
     - 1071 um
   * - Detailed router
     - 4 passes; 27 violations after the first (26 met1 shorts, 1 met2 short), then 40, 26 and 0
   * - Tap reach
     - 13.34 um at most, from a cell side to a tap of the same well

``tapcell -distance 14`` placed one tap at x = 16.56 um in rows 0, 2, 4, 6, 8 and 9. Each of the other rows shares its nwell with the row below and its pwell with the row above, both of which have a tap. The reach is measured along the row only, because a shared well runs unbroken across the rail between the two rows.

5 Review of the Multiplier Mapping
----------------------------------

The review of the multiplier mapping found the four cases below on the plan's wording. The table gives each with the test that covers it now that the pass exists.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - low
     - The plan said the four-minterm form takes about 1.4 times the cells.
     - The plan states about 1.4 times the devices and 1.1 to 1.3 times the cells.
     - test_array_cells in ``tests/test_dual_rail.py`` and test_cell_counts in ``tests/test_mult4_sim.py``. The array takes 344 cells against 384 (1.116), 3588 devices against 4992 (1.391) and 2618.762 um2 against 3503.360 um2 (1.338). The whole block takes 384 cells against 424 and 2795.024 um2 against 3679.623 um2 (``make mult4``, run of 2026-12-21).
   * - M2
     - low
     - The Cells column counted the OR as one cell, where it is nor2_1 and inv_1.
     - The column names nor2_1 and inv_1.
     - test_form_cells (AND and OR take 6 cells in both modes, and 57 devices against 78) and test_weighted_and_matches_the_architecture in ``tests/test_dual_rail.py``.
   * - M3
     - medium
     - The orphan argument covered only gate outputs that rise in a DATA wave.
     - The plan covers changes in either direction.
     - test_form_is_delay_insensitive explores every reachable state of each form (AND, OR, XOR and the inverter, both modes, 45 to 69 states a form) with each threshold gate as one gate and again with a separate delay for its output inverter, and checks function, early set, early reset, both rails high, orphans and deadlock for every input pair and arrival order. test_adder_is_delay_insensitive does the same on the half and full adders. The planted form ``tests/faults/dual_rail_th22_as_or.patch`` fails every two-input form in both modes with an early set.
   * - M4
     - medium
     - An OR of one input's two rails standing in for a minterm sets the next wave's rail early and resets it early.
     - The plan forbids that substitution.
     - The planted form ``tests/faults/dual_rail_and_either_b.patch`` fails the weighted AND with an early set, an early reset and an orphan, and leaves the other forms clean (test_and_false_rail_from_either_rail_of_b_fails and test_and_false_rail_patch_touches_only_that_form).

The longest delay from the last operand rail of a DATA wave to p_done rising is 7.533 ns in the Icarus run of ``tests/mult4_tb.v`` on the mapped netlist (pair 239, a = 15, b = 14), and 9.006 ns from the last operand rail of a NULL wave to p_null. These use the single path delay of each arc in ``verilog/emtal.v`` (the middle point of the tt tables, no wire load), so they are not a timing figure of the routed block.

6 Multiplier Block
------------------

``make blocks`` places and routes the weighted mult4 with ``flow/route.tcl`` and streams it with ``flow/stream.py``, as it does central. The run of 2026-12-21 gave the figures below, which ``python -m emtal.block`` reads from the DEF and the router's log into ``build/mult4/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Logic cells
     - 384 (46 inv_1, 1 buf_2, 6 nand2_1, 59 nor2_1, 4 aoi21_1, 4 oai21_1, 177 th22_1, 84 th23w2_1, 2 th23w2s_1, 1 tie)
   * - Taps and fill
     - 52 emtal_tap, 347 emtal_fill_1
   * - Core area
     - 3231.850 um2 (24 rows), die 62.105 x 62.105 um
   * - Utilisation
     - 85 % asked of the floorplan; 86.5 % logic and 88.2 % logic and taps over the core
   * - Routed wire length
     - 6709 um (met1 1438, met2 3416, met3 1551, met4 302)
   * - Detailed router
     - 5 passes; 391 violations after the first (263 met1, 121 met2 and 7 met3, of which 218 shorts, 131 spacing, 4 minimum holes and 38 rechecks), then 188, 161, 24 and 0
   * - Tap reach
     - 13.80 um at most, from a cell side to a tap of the same well
   * - Routing time
     - about 90 s for placement, routing and streaming on eight cores, of which 75 s detailed routing

The floorplan's utilisation was raised from 70 % in probe runs of the same script, each from scratch. 70, 75, 80 and 85 % route with no violation. 86, 87 and 88 % end with 41, 122 and 63 violations after the router's last pass, 89 % routes clean, and 90 % fails detailed placement. ``make blocks`` uses 85 %, the highest utilisation below which every tried value routes clean, because the router's result does not fall monotonically with utilisation. The routed check of ``signoff run signoff/emtal.toml`` finds every row cell in the block, no violation in Magic's and KLayout's DRC, and 3812 devices matched in LVS. ``tests/mult4_tb.v`` passes on the routed netlist with all 2433 checks.

7 Register Energy
-----------------

``make blocks`` extracts the routed mult4 with OpenRCX and writes the NCL and MTNCL register paths with their net capacitance, and the bench ``energy`` of ``signoff/emtal.toml`` measures their energy per DATA and NULL cycle at tt and ss. ``doc/register_energy.rst`` gives the figures, the second method and the whole-block study of ``make energy``, which took 1417 s on eight cores on 2026-12-21 (23.6 min, of which 21.3 min the whole-block step and 1.5 min the cell build and routing that it repeats). Building them found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - medium
     - The energy of a cycle never settles within 0.1 % of a run with every wait doubled. Stack nodes left floating in a held state, among them the node between the series pMOS of nor2_1 with one input high and an inner node of th23w2s_1 whose sleep input has moved, relax through subthreshold conduction with a current that falls as 1/t, so each doubling of the wait adds about the same charge: 0.08 to 0.11 % of a cycle for every doubling from 50 to 200 ns at tt, and 0.09 to 0.28 % of the totals and up to 0.5 % of a half for the doubling from the bench's waits at tt and ss.
     - None in the bench, which keeps a cycle of 21 ns (3 ns between the moves of a wave, 7 ns after the second), close to the block's own handshake. The datasheet reports the change of every figure.
     - ``tests/test_energy.py`` lists the 0.1 % case as a miss (test_longer_settle_moves_figures_by_under_a_tenth_percent, xfail strict) and holds the totals at tt within 0.25 % (test_longer_settle_moves_the_totals_by_under_a_quarter_percent). Section 3 of ``doc/register_energy.rst`` gives the doubled run at both corners. The 50 to 200 ns figures come from a probe run with 200 ns waits on 2026-12-21, not kept as a test.
   * - E2
     - medium
     - Without the routed capacitance the second method misses the bench by only 22.7 % at NCL DATA value 3 (bits 11), inside the bound of 25 %, so a comparison at that value would not show a lost extraction.
     - The comparison is judged at each register's DATA value of largest energy (NCL 00, MTNCL 0), where the case without routed capacitance misses by 29.9 % and 40.9 % and the case with VDD doubled by 132.4 % and 113.7 %.
     - test_second_method_agrees_at_the_largest_value, test_second_method_without_routed_capacitance_fails and test_second_method_with_vdd_doubled_fails in ``tests/test_energy.py``. test_without_routed_capacitance_fails_at_every_value lists the value 3 case as a miss (xfail strict).
   * - E3
     - low
     - With the trapezoidal method the current through each supply source rings from step to step after every edge. Gear damps it but moves the energy with the step, by 0.4 % between 5 and 20 ps.
     - The trapezoidal method stays, because the trapezoid integral of its current is exactly the charge that the method moved. At steps of 5 ps the cycle is within 0.03 % of 1 ps steps (NCL 221.99 against 221.93 fJ, MTNCL 100.69 against 100.68 fJ, means at tt).
     - A step sweep of the bench at tt, run once on 2026-12-21 and not kept as a test (1, 2, 5, 20, 50 and 200 ps, both methods).
   * - E4
     - medium
     - An ngspice run of the whole routed mult4 holds about 2.6 GB. Eight at once exhausted the machine's 23 GB, and the kernel killed one of them.
     - ``emtal/study.py`` runs four at once (WORKERS), and every run saves only the three supply currents and the probed outputs.
     - ``make energy``, whose whole-block step ran the 8 pairs in four at a time.
   * - E5
     - low
     - The second method falls 15 % short on the MTNCL register, because the Liberty holds no energy for an input change that leaves the output alone, while mt_sleep toggles the S pin of both th23w2s_1 and only one of them switches.
     - None. The gap stays within the bound of 25 %, and a hidden-power table of the S pin is a matter for the characteriser.
     - Section 4 of ``doc/register_energy.rst``.

The register group of the whole-block study, with the array's own product rails in place of the bench's ideal sources, agrees with the sum of the bench's cycles of the two paths at the same product bits within 0.1 % for each of the 8 pairs (section 5 of ``doc/register_energy.rst``).

8 Review of the Next Release
----------------------------

The cases below are those of section 4 of the Design Review of the Library Architecture, found in the plan of the next release (architecture section 10) before any part of it was built. Each row names the test or run that covers it, or the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - The CI budget did not add up. The library has about 525 cases (an edge of a pin in a side state that switches the output, at 49 table points) against the core's 64, and the characteriser then took about 16 s a case at ss in one session, so one corner would take about two hours. The hold bench, which held every partial pattern after every order of input changes, grows from 40 windows to 16,750. The characteriser's energies were not settled either: its fixed step moved internal energies by up to 22 fJ when halved, and its window ended before a series pMOS output had charged, so nor2_1 B, aoi21_1 A1, oai21_1 A1 and th23w2s_1 S read 14 to 15 fJ low at 1.5 ns and 0.167 pF.
     - Each corner is one single-thread ngspice process in pipe mode, which reads the models and a deck of 34 cell copies once and alters sources and loads in place for each of its 122 transients. ngspice chooses every step by its truncation error, with a bound that grows with the load, five time points are forced along each input ramp, and ``meas`` and ``integ`` measure inside the session. A run ends once every output lies within 0.1 % of VDD of its rail, and the internal energy is VDD times the supply's charge up to that time, less the leakage of the starting state and, on a rising output, less the charge then on the load times VDD. The ratio stays below the plan's five: ``make benchmark`` on 2026-12-21 ran the characteriser of commit 852cec0 in 699 s and this one in 259 s on the 64 cases at ss, each on its own core at the same time, a ratio of 2.70. The new run spent 7 s loading, 231 s simulating, 19 s measuring and 1 s in Python, which projects about 2,080 s a corner for 525 cases. The hold bench holds each partial pattern with each held value of Z once for each input whose change reaches it, a rise from one input fewer with Z low or a fall from one input more with Z high, and reaches the pattern before that change straight from NULL, through DATA where Z must be high. Counted by ``emtal/gates.py``, this takes 4 windows for th22_1 and 6 for th23w2_1, against 4 and 12 for every order of monotonic changes, and 609 windows for the 24 gates of the whole set with held patterns (56 for TH44), against 2,169. These counts of every order differ from the 40 and 16,750 of the plan review, which were not derived here. In the runs of 2026-12-21 on the extracted cells the transient of both gates took 0.66 s (tt) and 0.86 s (ss) for every order and 0.30 s and 0.36 s for the last changes, within 5 to 7 s of ngspice each, most of it reading the models.
     - ``tests/test_settling.py`` runs every arc and side state of the nine logic cells with arcs at seven table points at ss with every step halved and with the window doubled. In its run of 2026-12-21 no delay moved by more than 0.011 %, no transition by more than 0.066 % and no internal energy by more than 0.071 % of the point's supply energy, against the limit of 0.1 %. ``tests/test_energy_cycle.py`` holds the rise and fall energies of nor2_1 B and th23w2s_1 A within 0.5 fJ and 2 % of one full input cycle at fixed steps of 1 ps, and ``tests/test_characterise.py`` checks the energy sums and the truncation bound by hand. The arcs check passes in both configurations (197 and 291 items). ``make benchmark`` gives the throughput, and the CI times of each next-release issue the budget. ``tests/test_hold_sets.py`` runs both hold sets on the extracted th22_1 and th23w2_1 at tt and ss and holds the worst droops of Z and of X within the bench's resolution of 0.1 % of VDD (ngspice's default relative tolerance, under which the bench runs). In its run of 2026-12-21 they differed by at most 5.6e-5 of VDD (the X droop of th23w2_1 at tt, 2.56e-4 for every order against 2.00e-4). It also checks that the last changes are exactly those of the every-order walks for seven gates of the set, and runs both sets at ss on the schematics of copies with each of the three hold1 faults (``tests/faults``). Both sets fail each fault in the same window, with the same pattern, held value of Z and last input change. Their droops are compared by window and not by value, because a floating X moves with the bench's step: with hold1_b_removed at tt, the X droop of th23w2_1 reads 0.242, 0.255 and 0.279 of VDD at the bench's largest step of 0.5, 0.25 and 0.125 us. On the healthy extracted cells, a run of the last-change set at 0.25 us moved no droop at tt or ss by more than 2e-9 of VDD.
   * - N2
     - high
     - Yosys ``extract_fa`` writes a half adder as ``$fa`` with C tied to 0. Mapped as a full adder, c0 is a false rail tied high, TH23(x0, y0, 1) sets on one input and never resets, and the NULL wave never completes.
     - The pass maps every ``$fa`` with a constant input onto the AND and XOR forms and never ties a rail to a constant.
     - Not built yet. The issue that maps mult4's array on the whole gate set brings the half-adder case of the pass's tests and the 256-pair test.
   * - N3
     - high
     - A pipeline of th22_1 registers cannot start, because a register rail resets only when the next register holds DATA.
     - th22n_1, TH22 with reset to NULL, in every register of mult8, a ``rst`` port, and a test that starts from unknown states with ``rst`` asserted.
     - Not built yet. The issues of th22n_1 and mult8 bring it.
   * - N4
     - medium
     - The routed check needs every row cell in the block, but mult8's array, registers and completion use about 10 of the library's 43 row cells.
     - A gate bank written by hand holds every other cell, each driving a port that the Icarus test checks after every DATA and NULL wave.
     - Not built yet. The issue of mult8 brings it.
   * - N5
     - medium
     - No configuration that signoff runs whole reads the ff Liberty, so a committed ff file is never judged.
     - ``signoff/corners.toml``, including the locked ``corners.limits.toml``, is run whole by ``make`` with [[rebuilt]] on the ff file.
     - Not built yet. ``signoff/corners.limits.toml`` is copied from the lock and no configuration includes it. The issue of the ff corner brings it.
   * - N6
     - medium
     - The abutment check lays at most 500 of the library's 3,741 junctions outside a release run, the same 500 on every landing.
     - The datasheet states the sample, and ``make release`` runs ``library.toml`` with ``--release`` before a release.
     - Not built yet. ``signoff/library.limits.toml`` is copied from the lock and no configuration includes it.

The steps of the characteriser were measured one at a time on the ten logic cells at ss, with each run on a core of its own. Main's characteriser took 882 s alone and 699 to 862 s beside a run of the new one in ``make benchmark``. Every run of the table below was on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Time (s)
     - Time points
     - Finding
   * - One pipe session, steps by truncation error (``trtol`` 0.03), measurement in ngspice, window from a first guess
     - 851
     - 130,376
     - 76 of 198 transients ran again for a longer window.
   * - Window scaled from the same arc at the next smaller load, output settled within 0.1 % of VDD
     - 572
     - 81,140
     - No transient runs again, and an energy no longer moves with the window.
   * - Five points along the input ramp instead of 20, bend probes at twice the steps
     - 442
     - 67,262
     - In the first ``make benchmark``, against 862 s of main's characteriser beside it (ratio 1.95).
   * - Truncation bound growing with the load (``trtol`` 0.025 up to 2.4 fF, 0.3 from 28.8 fF)
     - 259
     - 48,365
     - In the final ``make benchmark``, against 699 s (ratio 2.70).

Each transient costs its time points times every copy in the circuit, because the 34 copies of one circuit are all evaluated whether or not they switch. At 0.122 ns and 63 fF the 34 runs of a simulation took 749 time points together, against 263 to 411 for any one of them alone, so a run costs about twice the points that it needs. Five other changes were tried and dropped. Running only the slowest side state of an arc after probing five table points kept 3 of the 9 arcs with several side states, because the side state with the slowest delay is not the one with the slowest slew on the others, so it saved 6 of 64 cases. Shifting each copy's input edge so that the outputs switch together took 2.4 to 6 times the points, because every input corner is a breakpoint after which ngspice restarts with small steps. Loads chosen so that the outputs switch alike saved 9 %, and grouping the runs of a simulation by output edge saved under 4 %. ngspice's KLU solver, device bypass, the gear method and trapezoidal damping (``xmu``) saved nothing or took more points.

At tt, which ``tests/test_settling.py`` does not run, the same seven points were run once with the same halved steps on 2026-12-21. Every transition moved by under 0.07 % and every energy by under 0.04 % of the supply energy, but five delays moved by 0.20 %: th23w2s_1 S rise in each of its five side states at 1.5 ns and 0.5 fF reads 7.886 to 7.930 ps, and 7.903 to 7.946 ps with the step halved, a change of 0.016 ps each. A delay of a few picoseconds is the small difference of two crossings about 1.25 ns after the edge, so its share moves with any change of the step.

Inner stack nodes that a transition leaves floating go on relaxing through leakage for microseconds after the output has settled (row E1). On th23w2_1 C rise with A low and B high, at 1.5 ns and 0.5 fF at ss, the internal energy reads 9.65 fJ when integrated to 3 ns after the edge and 10.15 fJ when integrated to 400 ns. The characteriser ends each energy at the output's settling time, so that charge is left to the leakage tables.

9 Review of the Next Release's Issues
-------------------------------------

Section 5 of the Design Review of the Library Architecture found the cases below between the parts of the next release, after the characterisation repair and the gate description had landed. Each row names the test or run that covers it, or the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The budget counted cases, but ngspice evaluates every device of the deck at every time point. On 07ed67c the ss deck of 321 devices ran 74 cases in 289 s, and the library's cells come to about 11,000 device-cases against about 640, about 80 minutes a corner against the 20 planned.
     - ``python -m emtal.budget`` projects each corner in device-cases from the gate description and the drawn cells. Parallel fingers are simulated as one device of m fingers, and full tables run only for the side states that stand for the slowest at ten probe points, which ``make sides`` checks against every side state. The deck also takes ngspice's KLU solver.
     - ``tests/test_budget.py`` (a count one past each limit, a missing netlist, a garbled gate entry, counts by hand), ``tests/test_fingers.py`` (buf_2 merged against the netlist as extracted at the seven settling points), ``tests/test_characterise.py`` and ``tests/test_sides.py`` (side states kept and their check), ``tests/test_settling.py`` on the probed deck, and the runs of ``make sides``, ``make scale``, ``make benchmark`` and ``python -m emtal.budget`` below. The budget of 2026-12-21 projects the next release at 68.1 minutes a corner at ss at the measured rate and at 112 minutes with the rate's measured growth, both over the target of 45, and ``signoff/pending`` holds the budget and throughput rows.
   * - P2
     - high
     - ``make test`` ran the routing, pytest and the sign-off after the characterisation, so pinned to two cores the library would take 110 to 140 minutes, and CI stops at 120.
     - ``make test`` starts the two sessions, the routing, the settling runs and the other tests that need no block side by side (``make --jobs=6``), the block tests after the routing and the sign-off after the Liberty. ``.ci/run`` prints each step's start and end.
     - The step table that ``.ci/run`` prints. Clean clones on 2026-12-21 took 400 s on eight cores (commit 7a8f081, the characterisation 294 s, the settling runs 189 s and the other tests 180 s beside it, the sign-off 73 s after it) and 762 s pinned to two (commit 5498aac), against 976 s and 742 s on 07ed67c. Clean clones of commit a39f68c, the same steps with the budget's record and the documents, took 262 s on eight cores (the characterisation 196 s) and 543 s pinned to two (the characterisation 325 s), which shows how far this machine's times move from run to run. With every step beside the two sessions on two cores, a clean clone of commit 7a8f081 took 985 s pinned, because the sessions stretched to 803 s, so two cores now run one step at a time beside the sessions.
   * - P3
     - high
     - A committed ff Liberty in ``lib/`` has no built twin in CI, so the ``[[rebuilt]]`` entries of ``central.toml`` would fail.
     - The ff file lies in ``lib/ff/``, and ``signoff/corners.toml`` compares it.
     - Not built yet. The issue of the ff corner brings it.
   * - P4
     - medium
     - ``corners.toml`` needs a routed block with every row cell, which does not exist before mult8 is routed.
     - ``corners:routed`` stands pending until mult8 is routed.
     - Not built yet. The issues of the ff corner and of mult8 bring it. ``signoff/pending`` holds the open figures of this landing with their reasons, the throughput row among them.
   * - P5
     - medium
     - The mult8 register fault had no ``[[fault]]`` entry, so nothing would run it.
     - A ``[[fault]]`` of ``library.toml`` cuts one th22n_1 reset in the built netlists of the copy and runs the 1,024-pair test.
     - Not built yet. The issue of mult8 brings it. th22n_1's hold, yield and area rows are copied from the lock and stand pending with a ``brief:`` row.

The reductions were measured on the twelve logic cells at ss, on this machine, on 2026-12-21. Its times varied by up to a quarter between runs of the same deck (253 to 312 s for the same 132 simulations and 54,393 time points), so the table also gives the deck's devices times its time points, which does not move with the machine's load.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 10 10 10 18

   * - Characterisation at ss
     - Deck devices
     - Simulations
     - Time points
     - Devices times points
     - Time (s)
     - Finding
   * - 07ed67c, every side state, netlists as extracted
     - 321
     - 122
     - 51,501
     - 16.5 M
     - 266
     - the baseline on this machine
   * - Fingers merged, side states probed at ten points, copies planned for half of the further side states
     - 262
     - 132
     - 54,393
     - 14.2 M
     - 253 to 312 in five runs
     - 17 of the 31 side states of the 9 arcs with several kept (16 at tt); the settling runs on this deck moved no delay by more than 0.039 %, no transition by more than 0.066 % and no energy by more than 0.055 % of the supply energy
   * - Fewer runs a simulation (20 copies)
     - 156
     - 254
     - 86,088
     - 13.4 M
     - 214, 227
     - dropped: the energy of aoi21_1 B1 rise (A1 high, A2 low) at 1.5 ns and 0.5 fF moved by 0.138 % of the supply energy with the step halved
   * - One copy of each cell and held level
     - 116
     - 484
     - 135,032
     - 15.7 M
     - 272, 278
     - dropped
   * - One simulation a table point
     - 606
     - 61
     - 30,287
     - 18.4 M
     - 633
     - dropped
   * - Runs of a simulation sorted by their expected settling
     - 262
     - 132
     - 53,840
     - 14.1 M
     - 283, beside 310 unsorted
     - dropped: 1 % fewer time points
   * - ngspice's KLU solver on the probed deck
     - 262
     - 132
     - 54,384
     - 14.2 M
     - 228, beside 259 without it
     - dropped: tables within 0.05 % of the default solver at ss, but at tt one operating point needed gmin stepping and started a th23w2_1 copy in its other held state, so a measurement failed

Merging fingers changes only buf_2 today, whose output stage drops from 4 devices to 2, 2 of the deck's 321. A line of two fingers at twice the width and ``nf`` = 2 was tried first and moved buf_2's delays by 1.2 % at ss, because the kit's models shift the threshold voltage with W, so each merged line keeps the width of one finger and takes ngspice's multiplier m. Five probe points (the corners and the middle) were tried on a run of every side state at all 49 points: th23w2s_1 A fall then kept side states whose slowest transition lay 0.72 % under that of all at 0.65 ns and 0.5 fF at ss, so the whole row of transitions at the least load is probed. With the ten points, ``make sides`` on the same tables found the kept side states within 0.007 % of every side state at both corners. The committed tables stood within 0.062 % of the full run at ss, but at tt two delays stood further off: inv_1 A fall at 1.5 ns and 0.5 fF (-2.241 ps against -2.227 ps, 0.63 %) and th23w2s_1 S fall at the same point (7.938 ps against 7.952 ps, 0.18 %). Both arcs have one side state each, so the probing chose nothing there. The two runs batch their simulations differently, and a delay of a few picoseconds is the small difference of two crossings about 1.25 ns after the edge, which moves with the time points of its simulation, as the halved steps at tt in section 8 showed. That check stands open in ``signoff/pending``.

``make benchmark`` on a fresh clone of commit 5498aac read the ten logic cells of commit 852cec0 from its own code and ran both characterisers on their 64 cases at ss, each on its own core at the same time: 636 s against 196 s, a ratio of 3.24 (2.70 before this change), 1.19 s against 0.369 s a device-case, with no delay more than 0.71 ps apart.

A deck of four renamed copies of the eleven cells with arcs took 1,597 s at ss beside 248 s for one copy in ``make scale`` on a fresh clone of commit 5498aac, 0.788 s against 0.479 s an effective device-case, with the same time points in each of its 132 simulations. An earlier pair on the same code, beside more runs on the machine, gave 2,642 s and 290 s (1.307 s against 0.563 s). The time that a device takes to evaluate grows with the deck, and more so on a loaded machine. In a deck of th23w2_1 copies switching together, a bench run on 2026-12-21 that the project does not keep, the transient's device evaluation took 25 ms a copy at 8 and 32 copies and 74 ms and 70 ms a copy at 128 and 256 copies, at the same 1,010 iterations, and ngspice held 2.65 GB at 256 copies. ``python -m emtal.budget`` holds the measured growth past four copies, so its 112 minutes at ss are a floor wherever the rate grows further. Carried on as the same power, the growth gives 179 minutes.

The budget's projection of the next release, from the record of ``doc/budget.toml`` on 2026-12-21, is given below. The 23 threshold gates not drawn, aoi22 and oai22 at three drives and th22n_1 add 459 cases to today's 74. Merging fingers takes the next release from 11,188 device-cases to 9,648, and probing side states to 7,250 at tt and 7,410 at ss.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Projection of the next release
     - At the measured rate
     - With the growth held past four copies
     - With the growth carried on
   * - tt_025C_1v80 (0.579 s a device-case)
     - 70.0 min
     - 115.1 min
     - 183.3 min
   * - ss_100C_1v60 (0.551 s a device-case)
     - 68.1 min
     - 112.0 min
     - 178.7 min
   * - CI on eight cores
     -
     - 116.9 min
     -
   * - CI pinned to two cores
     -
     - 160.8 min
     -

The CI rows take the step times of the clean clones above and grow the settling runs, which repeat every side state of every arc at seven points, with the device-cases and the rate, to about 83 minutes. The routing of mult8 and the growth of the sign-off are not projected. Each corner would exceed the target of 45 minutes, and CI pinned to two cores its stop at 120 minutes.

10 Cases Found After Landing
----------------------------

The cases below were filed as issues after their parts had landed. The table gives each case, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - Issue 45. The bend probes ran along the middle row and the middle column of each table only, so the bilinear reading of the 7 by 7 tables went unchecked elsewhere. At tt it read inv_1 A fall at 0.988 ns and 5.63 fF 7.2 % fast, and 52 of 12,480 figures between index points lay past 5 % and 2 ps (1 at ss), every one a delay of a falling output at a slow input.
     - The characteriser estimates the error at every centre and edge midpoint of each grid from the tables, probes the points whose estimate reaches half of the allowance of 4 % or 1.6 ps, and adds index points to every table of the corner until no probe misses (README section 2.1).
     - ``make interpolation`` in CI, which runs every side state at every point between index points of the committed Liberty in sessions of its own. On 2026-12-22 it found none of 33,280 figures past the limit at tt and none of 21,320 at ss. ``tests/test_interpolation.py`` finds the issue's miss on the tables of 85b0ef0, matches a second ngspice deck, and holds each limit of the check and of the probes just inside and past it.
   * - L2
     - low
     - Issue 46. README overstated three figures: th23w2_1's history effect as a bound, aoi21_1's ratio of 2.0 without its conditions, and leakage without its gmin.
     - README sections 1 and 2 narrowed.
     - Documents only.

The added points cost time. On 2026-12-22, with the two corners side by side on this machine, the characterisation took 683 s at tt and 471 s at ss against 201 s and 202 s without them, because the tables grow from 49 points to 121 (tt) and 80 (ss), every side state runs at the added points, and the probes take 156 and 124 simulations. Probing every point between index points instead of those that the estimate picks took 6,240 probes and 550 s at each corner for the first round alone. On the tables of 85b0ef0 and the check's figures of them, the estimate picked every figure that missed 4 %, 116 at tt and 25 at ss, in a calculation that is not kept. At the first grid of tt the kept side states missed the slowest transition of th23w2s_1 A fall at the added 0.429 ns by 0.37 % (``make sides``), so every side state now runs at the added points, and the second ``make sides`` found the selection within 0.007 %.

The check between index points grows with every side state and every point between index points. On the committed tt tables one session took 2,175 s, two sessions 587 s (16 min of a core) and four sessions 233 s (14 min of a core), each beside other runs, because the time a device takes grows with the deck. ``make interpolation`` therefore runs four sessions a corner on any machine. ``python -m emtal.budget`` takes the check into its CI projection, grown with the nominal device-cases as the settling runs are. Clean clones of commit de3c87c took 956 s on eight cores (the characterisation 866 s, the check 307 s beside it) and 1,878 s pinned to two cores (the characterisation 1,656 s, the check 968 s), against 292 s and 543 s before this change.
