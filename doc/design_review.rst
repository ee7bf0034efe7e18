Design review findings
======================

This table holds every finding of the project's design reviews, one row each: what failed, how badly, what was
done about it, and the test or run that shows it now. The long evidence stays in the reports and tests that a
row names. A row marked *open* has its item in signoff/pending.

The first two rounds gave no severity, so the severity in their rows is the project's, judged by what the fault
would have done if it had landed:

- **high**: a wrong verdict or figure that no check would have caught;
- **medium**: a fault that a check catches only late, or that costs a budget;
- **low**: a report or a message that misleads but changes no verdict.

Figures in the rows come from the run that the named report or test gives. The user guide (doc/guide.md)
defines every bench and figure.

Review of the plan
------------------

Three reviewers read the plan, each hunting failures of one kind: in ordinary operation (O), at limits and
errors (L), and against the budgets (B).

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - O1
     - The FO4 bench fed the DUT a fan-out-of-one slew
     - Unloaded shaping stages give 16 to 24 ps input slew instead of 63 to 97 ps, and flip the sign of the
       kit ratio's mismatch
     - high
     - Every stage around the DUT drives four inputs; each row prints the DUT's input slews (guide, 3.1)
     - tests/test_fo4.py::test_fo4_deck_fanout_supplies_and_measures
   * - O2
     - Duty-chain sign wrong for inverting units
     - Beta 1.0 cell against a beta 2.0 reference: the formula gave -18.3 ps where the stages differ by +18.26 ps
     - high
     - Open: the duty-cycle chains are not built
     - pending structures:spec:chain_*.skew_error_ps
   * - O3
     - pSD read as one bounding box
     - pSD from y -0.18 to 3.60 um puts the NMOS in p+, and LVS fails on every cell
     - high
     - Two pSD strips in the template; its test holds constants written from one reading of the kit, not a second reading by the same code
     - tests/test_template.py; lvs in ``signoff run signoff/central.toml``
   * - O4 / L2
     - Signed mismatch with only a max
     - A CLKBUF at -0.8 % fails "max 5"; signoff refuses a lone max
     - medium
     - Every signed row has min and max (guide, 2)
     - tests/test_signoff_files.py::test_signed_rows_have_min_and_max
   * - O5
     - rebuilt compared a file with itself
     - A build that writes into lib/ passes a stale or swapped Liberty
     - high
     - Builds go to build/; ``make views`` copies them on purpose (guide, 7)
     - faults check: clkbuf_tables_exchanged fails rebuilt
   * - O6
     - The study bench could not set the input slew
     - A self-driven chain's slew follows gain, ratio and edge (63 to 97 ps at g 4)
     - high
     - Ideal ramp of each stated slew into the DUT (guide, 3.3)
     - doc/study/pn-ratio.md, section 2 (slews as set and as measured)
   * - L1
     - The CI budget added to 53 min on 8 cores
     - The study and characterisation alone pass 60 min on 2 cores
     - medium
     - Whole study out of CI, with a check set; each CI step timed
     - doc/ci-times.md; tests/test_study_checkset.py
   * - L3
     - A ring with a stage removed crashes instead of failing an item
     - N-1 stages and the NAND latch; the bench exits non-zero, and a crash is no catch
     - high
     - Open: the rings and their stage-count bench are not built
     - pending structures:spec:ring_*.stages, structures:faults:ring_stage_removed
   * - L4 / O7
     - Duty-bench fault on a chain whose imbalance is near zero
     - isk_inv_4 against inv_2 reads +2.6 ps at tt and +1.0 ps at ff, inside 2 ps
     - medium
     - Open: planted on chain_isk_inveq_4 with a unit test as second entry (see B4)
     - pending structures:faults:duty_rising_edges_only
   * - L5
     - One configuration for all cells breaks "central cells first"
     - A routing fault on a later cell fails the central cells' verdict
     - medium
     - signoff/central.toml with its own block and limits, run first
     - ``make test``: central sign-off is its last step
   * - L6
     - ngspice exits 0 on a failed measure
     - A 7 x 7 table drops an extreme point silently
     - high
     - Every expected measure required at every point; the run fails naming the point (guide, 7)
     - tests/test_spice.py and tests/test_characterise.py on the failing-measure decks in tests/cases/
   * - L7
     - CLKBUF table exchange not assured by arcs
     - A CLKBUF matched within 5 % moves by its mismatch when exchanged, inside arcs' 5 % or 2 ps
     - medium
     - rebuilt named as the catch; arcs has its own entry
     - faults check: both clkbuf_tables_exchanged entries pass
   * - B1
     - Ring prediction from a ramp-driven stage misses 5 %
     - 9-stage inv_1 ring: 475.3 ps period, ramp-driven prediction 390.3 ps (-17.9 %)
     - high
     - Open: each stage is to be run with its real extracted driver
     - pending structures:spec:ring_*.freq_error_pct
   * - B2
     - The CI budget left items out
     - On 2 cores the total reached 150 to 170 min
     - medium
     - Every CI step timed on 8 and on 2 cores
     - doc/ci-times.md
   * - B3
     - Long chains overrun the structures budget
     - 100-unit chains at 11 cells, 3 corners and 2 lengths cost 3 to 10 CPU-hours
     - medium
     - Open: chain lengths are to be stated from the cost (20 to 30 units of difference)
     - pending structures:spec:chain_*.skew_error_ps
   * - B4
     - The duty-bench fault needs a large imbalance at every corner
     - beta 1.30 against inv_2 reads 1.7 ps at tt and 0.4 ps at ff
     - medium
     - Open: the fault goes on chain_isk_inveq_4; a miss is listed, never cured by re-sizing
     - pending structures:faults:duty_rising_edges_only
   * - B5
     - arcs samples one grid point per table
     - Exchanging kit buf_8's tables stays inside 5 % or 2 ps at 16 of 49 delay points
     - medium
     - rebuilt named as the catch (L7); the datasheet's one-point comparison is to come
     - faults check; pending datasheets:all

Second turn: the study, characterisation and central block
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - The direct sweep's least point is set by noise
     - At g 4 and 18.6 ps the average delay moves under 0.1 % from beta 1.2 to 1.5
     - medium
     - Swept optimum is a parabola's vertex; a miss is a delay cost above the resolution (guide, 5)
     - doc/study/pn-ratio.md, section 4; tests/test_study_checkset.py
   * - S2
     - A cell-use test cannot see the clock tree
     - A tree of kit buffers passes a cell-use test and routed alike
     - high
     - A test traces the clock net in the final database; CTS runs with -dont_use_dummy_load (guide, 8)
     - tests/block/test_central_block.py (2 levels, 5 isk_clkbuf_4, 32 clock pins in doc/block-central.md)
   * - S3
     - Pin access counted on the LEF grid, not the block's tracks
     - Before the rework the A pins scored 10.7 to 14.3 % against the kit's 25.0 to 28.6 %
     - medium
     - Pins reworked; every pin counted at the block's rows and tracks, none below its kit cell (guide, 6)
     - doc/pin-phase-central.md; tests/test_layout.py; tests/block/test_block_pins.py
   * - S4
     - Block tests ran before the block was built
     - build/ is not committed, so tests reading the database fail or skip on a clean clone
     - medium
     - A second pytest step (``make block-check``) after ``make block``
     - tests/test_block.py::test_block_step_fails_on_a_missing_block_and_skips_nothing
   * - S5
     - One Liberty a corner for all cells breaks "central cells first"
     - Adding isk_clkbuf_8 to a shared file puts its faults into central's verdict
     - medium
     - One Liberty per configuration and corner (lib/central/); the library's files are open
     - signoff/central.toml's [[corner]] entries; pending library:config
   * - S6
     - The plan's kit FO4 figures were wrong
     - The plan's bench read inv_1 at 47.9 ps and +8.8 %; a true FO4 bench reads 69.9 ps and -0.1 %
     - medium
     - The figures corrected; the project's bench was right
     - tests/test_fo4.py::test_kit_inv_1_reads_the_corrected_planning_figures
   * - S7
     - A routing probe found three ORFS traps and thin pins
     - Site LEF given twice; ADDITIONAL_LIBS not read; dont_touch before global_connect left supplies open (ODB-0383)
     - high
     - Cells' LEF only, per-corner libs, global_connect first (guide, 8); pins as S3
     - routed in ``signoff run signoff/central.toml``; the block routes at 68.3 % (doc/block-central.md)

Second review of the plan
-------------------------

Cases found by reading; the reviewer simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - case 1
     - BUF and CLKBUF chains measure skew at fan-out 1
     - A fan-out-1 chain misreads the FO4 skew of isk_clkbuf_4 by 6.50, 9.65 and 3.76 ps (tt, ss, ff)
     - high
     - Open: every stage of a BUF or CLKBUF chain is to carry three more cell inputs (guide, 3.4)
     - doc/review-case1-fanout-extracted.md; pending structures:spec:chain_*.fo4_skew_error_ps
   * - case 2
     - No row checks that the ring's divider divides
     - Not built yet, so no failing case was run
     - medium
     - Open: a divide-ratio row at every corner
     - pending structures:spec:ring_*.divide_ratio
   * - case 3
     - 30 minutes on 8 cores may not keep 2 cores under 60
     - The arithmetic holds: s + p = 30 and s + 4p <= 60 give p <= 10
     - low
     - None needed; CI is timed on 8 and on 2 cores
     - doc/ci-times.md

Third review: the landed central path
-------------------------------------

Found at review of commit 5ec191d (a clean-clone run, both README commands tried as a new user would, a seeded
mutation draw, Liberty readings) and by one reviewer of the work orders that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - T1
     - The repository cited a plan it does not hold
     - 25 tracked files cited the plan's sections by number
     - high
     - The user guide doc/guide.md; files cite it. The locked limits file's citations went with its new copy (U5)
     - tests/test_self_contained.py
   * - T2
     - The review table was not where or what the specification asks
     - docs/design-review.md had no failing case or severity, and paragraph rows
     - medium
     - This file; docs/ moved to doc/
     - this file
   * - T3
     - Review reports went stale after re-sizing
     - The case 1 reports used isk_clkbuf_4 widths three re-sizings old (0.72, 0.29, 0.11 ps)
     - medium
     - Re-run on today's cells; every report names its commit
     - doc/review-case1-fanout.md, doc/review-case1-fanout-extracted.md
   * - T4
     - A one-slew Liberty lookup misreads matched cells
     - One mean slew reads isk_clkbuf_4 at -4.9 % and isk_inv_1 at +16.8 % where the bench reads -0.7 % and -0.2 %
     - medium
     - Open: a per-edge, self-consistent lookup comes with the library's Liberty
     - pending lib:fo4_point_lookup
   * - T5
     - PCell leftovers and same-named sub-cells in every cell GDS
     - isk_clkbuf_4 held TEXT, HeatTrans, Substrate and 12 Metal1 pin shapes in sub-cells "nmos" and "pmos"
     - high
     - Flat cells on the kit's layers; one pin shape a port (guide, 6)
     - tests/test_layout.py::test_cell_gds_holds_what_the_kit_cell_holds
   * - T6
     - Code that CI never runs was untested
     - 6 of 14 mutants survived (seed 20261223)
     - medium
     - A test for each survivor; the report no longer dies on a run with no miss
     - tests/test_study_report.py, test_study.py, test_chain_load.py, test_kit.py
   * - T7
     - A search report did not say which netlist it used
     - The CLKBUF X4 search ran on C-only netlists (-1.10 % at tt); signoff reads rc (-0.70 %)
     - low
     - The matched-edge search that replaced the FO4-only one runs on the RC netlist, and its report and the
       sizing row say so. The FO4-only search and its reports were removed; the user guide, section 1, keeps the
       old cell's widths and readings
     - doc/match-isk_clkbuf_4.md; cells/sizing.toml
   * - T8
     - Long steps were silent
     - Characterisation 59 s and the block 124 s printed nothing
     - low
     - A line per unit of work with a count and time; the block prints each ORFS stage
     - the output of ``make`` and ``make test``
   * - T9
     - Import circles
     - layout/row.py imported the block report pinphase.py; characterise and verilog imported each other
     - medium
     - inskew/repo.py and inskew/kit.py at the base
     - tests/test_imports.py
   * - T10
     - Matched at FO4 is not matched in a clock tree
     - A leaf isk_clkbuf_4 at 45 fF has its rise 5.5 ps behind its fall, 19.7 ps at 90 fF
     - high
     - Re-matched by the search over three corners and 16.92 to 66.72 fF on the tree bench (guide, 3.5): the
       worst \|mismatch\| falls from 17.02 % to 0.86 % on the RC extracted netlist. The extracted tree's
       transistor-level bench gives the duty cycle at every leaf, and agrees with OpenSTA within 3 ps at the
       three corners since the SDC holds the clock pad's edge (U3)
     - doc/match-isk_clkbuf_4.md; doc/tree-loads.md; doc/tree-duty-central.md
   * - R1
     - CTS never places isk_clkbuf_8 in a small block
     - At 32 flip-flops and 60 % CTS picks isk_clkbuf_4 alone, and routed fails
     - high
     - Open: name the root buffer or size the block
     - pending block:library
   * - R2
     - Pending rows under a configuration must have something failing
     - A row "library:config" ends signoff in ERROR once signoff/library.toml exists
     - high
     - Library rows are re-keyed when signoff/library.toml is written
     - ``signoff run`` on library.toml, not written yet
   * - R3
     - X8 buffers cannot reach the kit's width
     - 3 + 8 shared fingers take 14 sites against the kit's 13
     - medium
     - Open: X8 at 14 sites becomes a listed miss when drawn
     - pending cell:isk_buf_8, cell:isk_clkbuf_8
   * - R4
     - A restyle breaks the BUF X4 fault patch
     - The patch removes exact lines of buffer.py and stops applying after an edit
     - medium
     - Every patch is dry-run in pytest with signoff's options
     - tests/test_fault_patches.py
   * - R5
     - Work orders named a moved file and repeated the repairs
     - Orders named docs/design-review.md after it moved
     - low
     - None in the repository: it concerns the orders; this file is the table's one place
     - this file
   * - M1
     - A chain in which every stage drives L is not a tree
     - The old isk_clkbuf_4 reads +16.7 ps at 45 fF on it, about +10 ps as a tree leaf
     - high
     - The tree bench's drivers are the DUT's own kind and drive the driver's tree load (4 inputs and 7.66 fF);
       only the DUT and its siblings drive L. Its input slews lie within 5 ps of OpenSTA's at the leaf buffers
     - tests/test_tree.py::test_driver_stages_hold_the_drivers_load_not_L; doc/match-isk_clkbuf_4.md
   * - M2
     - The top of the load range is undefined or circular
     - CLKINV X4's FO4 load (47.6 fF) exceeds the central leaf load (22.4 fF)
     - high
     - cells/match.toml states each set with its source before the search: CLKBUF X4 read from the block with a
       hand sum; CLKBUF X8 and CLKINV X4 assumed, with the reason. The rebuilt block's leaves were read again and
       lie inside the span
     - tests/test_match.py; tests/block/test_clock_loads.py; doc/match-isk_clkbuf_4.md
   * - M3
     - A full 10 nm grid over both stages takes about 6 h
     - 665 candidates x 9 runs; the caps refuse it
     - high
     - A 0.04 um grid (54 candidates), then 10 nm within 0.02 um of its best (24): 790 runs against a limit of 800
     - doc/match-isk_clkbuf_4.md
   * - M4
     - The tree bench's comparison with STA cannot catch a swapped edge on a matched cell
     - A swap moves a matched leaf's imbalance 2.5 ps, inside STA's own error
     - medium
     - Compared with a 3 ps tolerance, which must stay below half the mean \|STA change\|. On the old cell at
       slow the comparison failed, 8.3 to 9.7 ps apart, 6.7 ps of it at the root stage. With the clock pad's edge
       in the SDC the figure is 18.95 to 26.26 ps at the three corners, and every leaf agrees, with the typical
       pad's edges at every corner (U3)
     - tests/test_tree_duty.py; doc/tree-duty-old-clkbuf.md; doc/tree-duty-central.md
   * - M5
     - A cell matched over loads can stop arcs catching the table exchange
     - At the sampled point a matched candidate's edges differ by 2 %, inside arcs' 5 %
     - medium
     - Both entries ran on the re-matched cell before it was committed, and both caught it: arcs sampled 720 fF
       at an 18.6 ps slew, where the exchanged table reads 536.5 ps against ngspice's 497.3 ps (+7.9 %)
     - ``signoff run signoff/central.toml``, faults 3 of 3

Fourth review: the repairs and the matched clock buffer, landed
---------------------------------------------------------------

Found at review of commit c8bddaa (a clean-clone run, a real design that the project does not hold, a tree-node
bench written apart, a ramp-driven probe of the Liberty between its grid points, a seeded mutation draw) and by
one reviewer of the work orders that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - U1
     - The Liberty's load index could not see a clock tree
     - The kit's X4 index had no load point between 1 and 93.6 fF, where every clock net of the central block
       lies. Read between its points, the Liberty misread isk_clkbuf_4's delay by up to 6.7 % and its t_LH -
       t_HL by 1.3 ps at tt and 1.5 ps at ss, more than the matched cell's whole imbalance; signoff's arcs
       passed, because it samples grid points
     - high
     - The index rule of characterise: ten geometric loads from 1 fF to max_capacitance, each step at most 2.4.
       On it isk_clkbuf_4 and isk_buf_4 read within 0.41 % and 0.26 ps inside their range at tt and ss, and
       within 0.69 % at ff; the inverters miss, and beyond the range the kit's last slew segment (1263 to
       2507 ps) misses 2 % on isk_clkbuf_4 and the inverters. Each miss is a row of signoff/pending
       (lib:index_CELL). Both CLKBUF fault entries still fail their checks on the new tables: arcs samples the
       typical fall at 18.6 ps and 4.834 fF, where the exchanged table reads 56.25 ps against ngspice's
       60.02 ps (-6.3 %)
     - doc/liberty-fidelity.md; tests/test_characterise.py::test_load_index_of_x1_x4_and_x8_by_hand;
       tests/test_views.py::test_the_liberty_between_grid_points_matches_a_second_simulation;
       ``signoff run signoff/central.toml`` in CI at b1e851e, faults 3 of 3
   * - U2
     - The transistor-level tree bench read only the central block
     - On a real design's tree the bench stopped at CTS's dummy-load inverter (clkload2, sg13g2_inv_1) with
       "neither a clock buffer's input nor a sg13g2_dfrbp_1 CLK pin"; the design name, the results folder, the
       flip-flop and the clock buffer were typed in
     - medium
     - The bench reads the design name, platform and flow folders from the block's config.mk (evaluated by GNU
       make). A leaf is any pin that the Liberty marks as a clock pin of a sequential cell, held with its clear
       and preset released; a cell on a clock net whose output drives nothing is a dummy load, simulated as its
       Liberty pin capacitance; a buffer is any one-input cell whose Liberty function follows its input, simulated
       as its extracted or kit netlist. Any other cell on a clock net is refused by name
     - tests/test_clock_nets.py::test_a_dummy_load_is_a_load_by_its_pin_capacitance,
       test_a_leaf_of_another_flip_flop_kind_is_a_leaf, test_an_unknown_cell_on_a_clock_net_fails_naming_it;
       tests/test_tree_duty.py::test_deck_holds_a_dummy_load_as_its_pin_capacitance,
       test_deck_holds_another_flip_flop_kind_with_its_set_and_reset_released,
       test_the_odb_tree_with_a_dummy_load_matches_the_spef_tree; the bench on the isk_buf_4 tree
       (doc/tree-duty-buftree.md)
   * - U3
     - The clock port's ideal edge
     - The SDC set no input transition, so OpenSTA extrapolated the root's slew below 18.6 ps while the
       transistor-level bench drove the port with a 5 ps edge; 6.7 ps of the 8.3 to 9.7 ps disagreement on the old
       cell arose at the root
     - medium
     - The SDC sets the clock pad's edges (V1), and the bench drives the port with ramps of the same edges and
       refuses a run whose measured port edges are more than 0.5 ps from them. On the block rebuilt at c714e5d
       every leaf agrees with OpenSTA within 3 ps at tt, ss and ff: the worst are -0.85, -1.51 and +0.33 ps
     - doc/tree-duty-central.md; tests/test_tree_duty.py::test_a_bench_whose_root_edge_differs_from_the_sdc_is_refused
   * - U4
     - Code that CI never runs, again
     - Seed 20261224: of 16 mutants, 4 survived (the search's returned record, the match report's coarse table,
       tree_loads' run limit and its sentence on the load index) and 1 could not be judged, because with the
       block's reading gone a test started the whole 800-run search
     - medium
     - A test for each survivor. The search runs on recorded fakes, and main meets a runner that fails the test
       at its first call, so no test can start a search
     - tests/test_match.py::test_search_returns_its_record_from_recorded_fakes, test_report_from_a_hand_case,
       test_main_without_a_block_fails_before_it_extracts_or_runs; tests/test_tree_loads.py::
       test_the_committed_load_set_runs_inside_the_limit_and_one_run_more_is_refused,
       test_limits_off_the_load_index_quote_both_ends_of_the_index
   * - U5
     - A locked file cited the plan
     - signoff/central.limits.toml must equal the locked copy, whose comments cited the plan's sections
     - low
     - The locked copy was rewritten without citations and no bound changed; the project copied it
     - ``signoff lock``; tests/test_self_contained.py holds every tracked file
   * - U6
     - Superseded code stayed in the house
     - The FO4-only search's module (638 lines), its tests and two reports stayed after the search over tree loads
       replaced it
     - low
     - Removed. The user guide (section 1) and doc/tree-loads.md give the old cell's widths and FO4 readings with
       the commits of their runs
     - tests/test_imports.py::test_the_readme_map_lists_every_module_from_the_base_up;
       tests/test_tree_loads.py::test_the_report_says_how_the_old_row_was_chosen
   * - V1
     - The pad's edges are 10 % to 90 % times
     - The kit's io Liberty sets its slew thresholds at 10 and 90 %; taking sg13g2_IOPadIn's 62.7 and 132.0 ps as
       20 % to 80 % times would put the root's high-time change 4 to 9 ps off at every corner. The root's input
       load (about 10 fF) lies below the io table's first load (24 fF)
     - high
     - inskew/clock_edge.py reads p2c's rise and fall transitions from the kit's typical io Liberty at 24 fF and the
       table's first pad slew, and converts them with both files' slew thresholds (x 0.75 for a ramp): 47.06 and
       99.02 ps, which the generated SDC sets on clk
     - tests/test_clock_edge.py, against a hand calculation, with a missing file, table, threshold or load point
       failing by name
   * - V2
     - One SDC cannot carry three corners' pad edges
     - The block's STA reads one SDC for all three corners; a bench that used each corner's own pad edge differed
       from STA by 15.1 ps at the root at ss
     - medium
     - The bench drives the root with the SDC's typical edges at every corner, and its report says so
     - doc/tree-duty-central.md, the three-corner comparison
   * - V3
     - A later work order still asked for the kit's load grid
     - The library Liberty's order scaled the kit's grid by drive and tested the X2 and X8 grids against the
       kit's inv_2 and inv_8; under the index rule X8 reads 1, 2.375, 5.638 ... fF against the kit's 1, 187.2 ...
       fF, so CI could not pass with both
     - high
     - The index rule replaces that item, and its test holds the X1, X4 and X8 grids to the rule by hand; a cell
       in no clock tree takes four times its FO4 load as its range
     - tests/test_characterise.py::test_load_index_of_x1_x4_and_x8_by_hand,
       test_a_cell_that_needs_an_eleventh_load_point_is_refused_by_name
   * - V4
     - Removing the FO4-only search would break the study
     - The study report's rows_for took the kit's stage totals and the split at a ratio from the removed module,
       so ``make study`` would end after 961 s of runs writing nothing
     - medium
     - The stage totals and the split come from the matched-edge search's module (inskew/match.py)
     - tests/test_study_report.py::test_rows_for_gives_the_committed_buffer_row;
       tests/test_match.py::test_ratio_widths_just_inside_and_past_the_row
   * - V5
     - 0.5 % was out of reach on the kit's slew index
     - An inverter reads 35.77 ps at a 50 ps slew where a line between 18.6 and 96.6 ps gives 33.37 ps
       (-6.7 %); no number of load points mends it. On the kit's index the study reads isk_inv_4 up to 21.8 %
       off at ff
     - medium
     - Three slew points set geometrically between 18.6 and 96.6 ps (28.08, 42.39, 63.99 ps), ten on the axis;
       errors reported by axis. The buffers meet 0.5 % on the slew axis at tt and ss; the inverters still read up
       to 1.05 % on it and up to 2.15 % on both axes, listed in signoff/pending
     - doc/liberty-fidelity.md; tests/test_characterise.py::test_slew_index_fills_the_kits_first_gap_by_hand

Found during the work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 7 20 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W1
     - The row's widest NMOS finger broke the kit's pSD.j
     - A 0.98 um output finger put the gate 0.28 um from the ptap's pSD; drc and abutment failed (before b4f4dc9)
     - high
     - The row holds an NMOS finger to 0.96 um
     - tests/test_layout.py draws cells at that limit and measures each gate against pSD
   * - W2
     - The first load set of isk_clkbuf_4 took the wrong cell's input capacitance
     - Its FO4 load was written as 4 x 3.153 fF (isk_inv_1's A) = 12.61 fF, where isk_clkbuf_4's A reads
       4.229 fF (16.92 fF); the block's reading of the root net's pins showed it
     - medium
     - Corrected to 16.92 fF and the search run again (527037e), which chose the same widths; the search's report
       prints each net's pins as a hand sum from the Liberty
     - doc/match-isk_clkbuf_4.md; tests/test_match.py::test_net_rows_give_the_hand_sum
   * - W3
     - The Liberty's load index leaves the clock tree's loads to linear interpolation
     - An X4 cell's index has no point between 1 and 93.6 fF, where every clock net of the central block lies;
       OpenSTA's high-time change at slow differs from the transistor-level tree by 8.3 to 9.7 ps on the old cell
     - medium
     - The index rule adds those points (U1), and the SDC sets the clock pad's edge (U3). On the block rebuilt at
       c714e5d every leaf agrees with OpenSTA within 3 ps at the three corners with the typical pad's edges at
       every corner
     - doc/tree-duty-old-clkbuf.md (before); doc/tree-duty-central.md (after)
   * - W4
     - A ramp-driven table misplaces t_LH - t_HL for a cell driven by cells
     - Fed by two stages of their own kind at the same 20 % to 80 % slews, the central cells read t_LH - t_HL
       +0.25 to +4.80 ps (buffers) and -7.25 to +0.27 ps (inverters) away from a ramp inside their range at
       the three corners; isk_clkbuf_4 at 16.92 fF and its tree slew reads +2.05 ps at tt
     - high
     - None yet: the tables keep the ramp. The cells' own stages cannot give the index's first slew of 18.6 ps at
       5 of 12 cell corners, and signoff's arcs re-simulates one waveform for every cell and edge; a driven
       table was not characterised, and arcs was not run on one
     - doc/liberty-fidelity.md, section "The driver"; pending lib:driver_edge
   * - W5
     - The kit's own netlist does not reproduce the kit's Liberty
     - At the kit's grid points, ramp runs of the kit's schematic netlist of sg13g2_buf_4 and sg13g2_inv_4 land
       up to 17.1 % and 14.9 % from the kit's typical Liberty, far past 1 %, so the anchor's errors against the
       kit's Liberty are mostly that offset
     - low
     - None: the anchor reports both the kit's Liberty and a table of the kit's netlist on the kit's own grid
       against the same runs; the second gives the kit index's interpolation alone (up to 6.6 % on sg13g2_buf_4
       and 21.7 % on sg13g2_inv_4 inside the range at typical)
     - doc/liberty-fidelity.md, section "The kit's anchor"
   * - W6
     - On a tree of kit buffers the bench and OpenSTA part by more than 3 ps
     - The tree bench was run on the flow's own gcd design for ihp-sg13g2, routed by ORFS with its own config
       into build/, with the clock pad's edges added to its final SDC for the run. Its tree holds 9
       sg13g2_buf_8, 35 sg13g2_dfrbpq_1 leaves and 5 dummy-load sg13g2_inv_1, and the bench read all of them.
       Against OpenSTA the worst leaf is -5.11, -3.49 and -3.97 ps apart at tt, ss and ff, most of it at the
       leaf stage
     - low
     - None: the cells are the kit's, simulated from the kit's netlists against the kit's Liberty, which W5
       finds up to 17 % apart. The run is a probe of the bench on another design; nothing of it is committed,
       and CI does not run it
     - ``python -m inskew.tree_duty --config $FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk --work build/probe_gcd
       --compare-sta`` at 40f3b2b
   * - W7
     - The tree's agreement with STA was stated without its condition
     - The README, guide section 8 and pending study:clock_tree_answer omitted the typical pad's edges at every
       corner
     - low
     - Stated in each, and in rows M4 and W3
     - the three documents
