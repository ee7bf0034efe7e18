# Design review: the project's table

The plan's design review (Design review of the plan, the findings table and the budget findings table) lists
each finding with the test or run that the issues ask for. This table names, for each, what in this
repository shows it now, or "not yet: step N" (the plan's order of work, architecture section 10) where its
part comes later. Where a row names a run, the run is in doc/ci-times.md.

| id | finding, in short | shown by, in this repository |
|---|---|---|
| O1 | the FO4 bench must feed the DUT a slew of its own kind at FO4 | partly: tests/test_fo4.py parses the FO4 deck and holds each shaping stage, the DUT and the stage after it to four cell inputs, and each load to four terminal copies; it also runs the bench and holds isk_inv_1's input slews above 40 ps (an unloaded shaping stage gives 16 to 24 ps). Datasheet rows printing slews: not yet, step 6 |
| O2 | duty-chain sign for inverting units | not yet: step 8 (duty-cycle chains and their analysis) |
| O3 | pSD is two strips, not one box | tests/test_template.py holds cells/template.toml to constants typed from the plan's reading of the kit (two pSD strips, -0.18..0.18 and 1.76..3.60 um); signoff/central.toml's lvs passes on all four central cells (CI log) |
| O4 / L2 | signed figures need min and max | signoff/central.limits.toml: fo4_isk_clkbuf_4.mismatch_pct has min -5 and max 5, and its bench (benches/fo4_isk_clkbuf_4.sp, on the extracted netlist) runs in CI; tests/test_signoff_files.py holds every signed row of every limits file to both bounds; signoff reads and validates the files in every CI run |
| O5 | rebuilt must not compare a file with itself | the Makefile builds into build/ only; `make views` copies build/lef into lef/ on purpose; signoff/central.toml's [[rebuilt]] holds lef/*.lef equal to build/lef/*.lef (passes in CI). Failing on the planted CLKBUF table exchange: not yet, step 5 (comes with the Liberty) |
| O6 | the study bench must set the input slew | inskew/study/bench.py drives the DUT from an ideal ramp of each stated slew; doc/study/pn-ratio.md, section 2, lists each slew as set and as measured at the DUT's input on every run (equal to 0.01 ps); tests/test_study.py holds the ramp's 20 % to 80 % time to the slew and a ramp of unequal slews to its own edges |
| L1 | CI budget | doc/ci-times.md records each CI step from the run that made it, on 8 cores and on 2 cores; the full study is `make study`, not CI (its report names its run), and CI runs the study's tests and its check set |
| L3 | a ring with a stage removed crashes instead of failing | not yet: step 7 (rings and the stage-count bench) |
| L4 / O7 | duty-bench fault on a chain with near-zero imbalance | not yet: step 8 |
| L5 | central cells first, their own configuration | signoff/central.toml holds the four central cells and its own limits file; `make test` runs it, and it is the only configuration now. The library configuration, run after it: not yet, step 5 |
| L6 | ngspice exits 0 on a failed measure | tests/test_spice.py: a deck whose .measure fails raises naming the measure and the run folder, a missing or garbled measure raises, an error line or a non-zero exit raises. The characteriser (inskew/characterise.py, one .control loop a cell and corner over the 7 x 7 grid): tests/test_characterise.py::test_failing_measure_deck_fails_naming_the_point runs a real ngspice deck whose second point's measure cannot trigger and requires the error to name that point; test_parse_bad_output_names_the_point covers a missing point, a missing measure, a garbled value, a `failed!` line and 'Timestep too small'; test_reduce_output_not_settled_fails_just_past_two_percent holds each point's stop time to the output reaching its rail. Found while building it: ngspice aborted one slow-corner point ('Timestep too small' at the run's very end); the run failed, naming the point's block, and was mended by tying VSS to ground and running past the last measure. Known limit: an error that ngspice prints only on its error stream is read after the last point, so its message may name the last point rather than the one that failed (the run still fails) |
| L7 | CLKBUF table exchange not assured by arcs | tests/faults/clkbuf_tables_exchanged.patch (cell_rise with cell_fall, rise_transition with fall_transition of isk_clkbuf_4 in the committed typical Liberty) with two [[fault]] entries in signoff/central.toml: fails = "rebuilt" and the named clkbuf_tables_exchanged_arcs with fails = "arcs". Both catch it in the signoff run that doc/ci-times.md names: rebuilt on isk_clkbuf_4's timing group; arcs on the fall delay at slew 18.6 ps, 720 fF (673.8 ps in the table against 375.8 ps in ngspice). arcs catches it because isk_clkbuf_4 is matched only on the self-driven FO4 bench: driven by a straight ramp into a capacitor, its edges differ by far more than 5 % (168 against 144 ps at slew 96.6 ps, 93.6 fF) |
| B1 | ring prediction from a ramp-driven stage | not yet: step 7 |
| B2 | CI budget left items out | doc/ci-times.md lists every step of the plan's budget with its time so far |
| B3 | long chains overrun the structures budget | not yet: step 8 |
| B4 | duty fault needs a large imbalance at every corner | not yet: step 8 |
| B5 | arcs samples one grid point | rebuilt is named as the catch of the CLKBUF table exchange (row L7) and catches it; the project's own second simulation holds the tables to their edges: tests/test_views.py::test_clkbuf_rise_and_fall_tables_are_held_to_their_own_edges takes the first grid point where isk_clkbuf_4's cell_rise and cell_fall differ by more than 5 %, runs a plain ngspice deck there and requires each within 2 % of its own edge and not of the other. The datasheet's one-point comparison of Liberty with the FO4 bench: not yet, step 6 |

## Second turn of the plan's review (the study, characterisation and central-block work)

The plan's design review, its last table. Each finding with what in this repository shows it, or the issue whose
part it needs.

| id | finding, in short | shown by, in this repository |
|---|---|---|
| S1 | the direct sweep's least point is set by noise | doc/study/pn-ratio.md, section 4: the swept optimum is the vertex of a least-squares parabola over +-0.3 around the fitted beta; the delay resolution is stated from one point re-run with half the time step and reltol 1e-4 (0.0007 ps in the run it names); a point is a miss only where the fitted beta's delay cost exceeds it, and the report also gives the parabola's rms, the larger bound on reading a cost; the check set (tests/test_study_checkset.py) compares delays and the strength ratio, never a beta |
| S2 | a cell-use test cannot see the clock tree | tests/block/test_central_block.py (the second pytest step, `make block-check`, after `make block`) traces the clock net in the block's final odb (`openroad -python`, inskew.block.clock_tree) from the port clk to every sg13g2_dfrbp_1 CLK pin, and requires at least one buffer level, every buffer an isk_clkbuf_4, all 32 CLK pins reached, nothing else hanging on the tree, no isk_clkbuf_4 instance in block/central/central.v and one in the final netlist. In the run that doc/block-central.md names: 2 levels, 5 isk_clkbuf_4 (1, then 4), 32 CLK pins. The first build of the block (2026-12-22, before bd84584) failed the last rule: CTS had hung two kit inverters (sg13g2_inv_1, sg13g2_inv_2) on leaf nets as dummy loads, which a cell-use check would not see; block/central/config.mk now passes -dont_use_dummy_load through CTS_ARGS (with the flow's own arguments and CTS_BUF_LIST) |
| S3 | pin access counted on the LEF grid, not the block's tracks | inskew/pinphase.py counts, for each signal pin, the placements (8 row phases with their orientation, 7 site phases, each plain and x-mirrored: 112) at which a whole single-cut Via1 pad of the tech LEF lands on a Metal1 x Metal2 track crossing (the platform's make_tracks.tcl) inside the pin; doc/pin-phase-central.md reads the rows and tracks of the block's DEF. Before the rework (cells at b08c7b3, on the first block's DEF) the Inskew A pins scored 10.7 to 14.3 % and isk_inv_1's Y 10.7 %, under the kit's inv_1 Y (14.3 %), inv_4 A (25.0 %) and buf_4 A (28.6 %). After it (doc/pin-phase-central.md, block built by `make block` at 32a1a31), no pin is below its kit cell's: the lowest margins are isk_buf_4 and isk_clkbuf_4 A at 28.6 % against the kit buf_4's 28.6 %; tests/test_layout.py also holds every pin at or above the kit's at the other row parity (tests/cases/pinphase_central_rows_shifted.def), and tests/block/test_block_pins.py at the built block's own rows and tracks. tests/test_pinphase.py's hand LEF holds a pin 1 nm short of a pad (no placement) and one exactly a pad. A first rework that opened every stage's gap fully and drew full-height 0.38 um output columns reached 42.9 to 89.3 % but slowed the C-only FO4 average by 3.8 to 7.9 % (doc/parasitics-central.md at 71fbc83); the gap opening only as far as the A pad needs and a 0.27 um riser clear of the gates keep it within 0.9 % of the cells before the rework (isk_inv_1 60.56 against 60.25 ps, isk_inv_4 55.63 against 55.12, isk_buf_4 71.42 against 70.96; doc/parasitics-central.md at 32a1a31 and b08c7b3); isk_clkbuf_4 was re-matched on the new layout by the extracted search |
| S4 | block tests ran before the block was built | the Makefile's pytest step ignores tests/block; `make test` runs it as `make block-check` after `make block`. tests/test_block.py::test_block_step_fails_on_a_missing_block_and_skips_nothing points that step at an empty folder and requires every test to fail, naming `make block`, with none passed or skipped. `bash .ci/run` on a clean clone at b527363 (8 cores, empty HOME) ran pytest (457 tests), the build, the block (48 s) and then the block's 12 tests |
| S5 | one Liberty a corner for all cells breaks "central cells first" | signoff/central.toml's three [[corner]] lib entries name lib/central/inskew_central_CORNER.lib, written by inskew.characterise for the configuration's own cells ([library] cells) only; the library configuration naming both: not yet, step 5 |
| S6 | the plan's kit FO4 figures were wrong | tests/test_fo4.py::test_kit_inv_1_reads_the_corrected_planning_figures runs inskew.fo4 on the kit's sg13g2_inv_1 schematic and holds 69.9 ps and -0.1 % (within 0.1 ps and 0.1 points) with input slews above 40 ps: the corrected planning bench's figures (architecture, section 6) |
| S7 | a routing probe found three ORFS traps and thin pins | block/central/config.mk gives the flow the four cells' LEF only (ADDITIONAL_LEFS, no site file) and their Liberty through the per-corner ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS (the flow's 5_2_route.log reads lib/central's slow and fast files beside the kit's, one per corner); ADDITIONAL_LIBS alone was not probed again. block/central/dont_touch.tcl, the PRE_FLOORPLAN_TCL, runs global_connect before set_dont_touch and before floorplan.tcl's remove_buffers; signoff's routed check passed its LVS of the block's GDS (supplies connected) in the CI run that doc/ci-times.md names. The block routes at 68.5 % utilisation (doc/block-central.md) against the probe's 33 to 41 %, with 0 router violations and 0 unreachable pins. Thin pins: S3 |

## Second review of the plan (cases found by reading, nothing simulated by the reviewer)

| case | what it says | what was run here | verdict |
|---|---|---|---|
| 1 | BUF and CLKBUF chains measure skew at fan-out 1, where the cells are matched and used at fan-out 4 | `python -m inskew.chain_load` (schematic, tt; doc/review-case1-fanout.md) and `python -m inskew.chain_load --extracted --corners tt ss ff` (extracted, three corners; doc/review-case1-fanout-extracted.md): one stage in a fan-out-1 chain against the FO4 bench. For isk_clkbuf_4 the fan-out-1 chain misreads the FO4 skew by 0.72, 0.29 and 0.11 ps (tt, ss, ff, extracted): within 2 ps, so the case as written (3 to 4 ps for the matched CLKBUF) does not hold. For isk_buf_4 it misreads by 3.18, 4.31 and 1.65 ps and for the kit's sg13g2_buf_4 by 3.55, 4.62 and 2.06 ps: a BUF chain at fan-out 1 would not recover the BUF's in-tree skew within 2 ps, and BUF against CLKBUF is the chip's question | partly holds (for BUF chains); chains not built yet (step 8). The rule, every stage of a BUF or CLKBUF chain loaded by three more cell inputs and the recovered skew held to the FO4 bench's within 2 ps, is the pending row structures:spec:chain_*.fo4_skew_error_ps |
| 2 | no row checks that the ring's divider divides | nothing: the rings and dividers are not built (step 7). The rule is in the pending row structures:spec:ring_*.divide_ratio: ring cycles per cycle of the divider's second flip-flop equal 4, at every corner, in the extracted ring with its divider | not built yet; listed |
| 3 | 30 minutes on 8 cores does not keep 2 cores under 60 | the arithmetic holds (s + p = 30 and s + 4p <= 60 give p <= 10). This issue's CI was run on 8 cores and under `taskset -c 0,1` on 2, both recorded in doc/ci-times.md with serial and parallel parts; the budget there is kept as serial minutes plus parallel core-minutes | holds for the plan; recorded in doc/ci-times.md |

## Third review: the landed central path (the repairs before the library grows)

The review of commit 5ec191d: a clean-clone run, both README commands tried as a new user would, the package
drawn by its imports, and a seeded mutation draw. These rows are its findings on the cell GDS, the package and the
untested code. The run that shows each is the clean-clone `bash .ci/run` that doc/ci-times.md names.

| id | finding | failing case | severity | fix | shown by |
|---|---|---|---|---|---|
| T5 | PCell leftovers and same-named sub-cells in every cell GDS | isk_clkbuf_4 held TEXT (63/0), HeatTrans (51/0), Substrate (40/0), GatPoly pin shapes and 12 Metal1 pin shapes against buf_4's 4, in sub-cells "nmos", "pmos" whose content differs from cell to cell | high | The generator copies each PCell's Activ, GatPoly, Cont, Metal1, pSD and NWell into the cell and drops the variant; pin shapes are merged into one polygon a port | tests/test_layout.py::test_cell_gds_holds_what_the_kit_cell_holds compares each written cell with sg13g2_inv_1 or sg13g2_buf_4 layer by layer, and fails on the old generator. The extracted netlists, LEF, Liberty and central block report came out identical (signoff PASS on the rebuilt cells) |
| T6 | Code that CI never runs was untested | 6 of 14 mutants survived (seed 20261223): the report's sweep rows dropped, its two text joins broken, EXT_BETAS step 0.2, chain_load's run_many arguments swapped, the LEF reader's "ends inside" guard dropped | medium | A test for each: the report rendered from a hand case, EXT_BETAS held to its grid inside the row, chain_load's main run with a faked ngspice runner, two cut-off LEF cases | tests/test_study_report.py, tests/test_study.py, tests/test_chain_load.py and tests/test_kit.py; each survivor, applied to its own copy of the tree at d2da41d, fails its test (probes run 2026-12-23; the other five text joins of report.py broken the same way fail too). A probe also found that the report died on a run with no miss; mended, and held by a hand case |
| T9 | Import circles | layout/row.py imported the block report pinphase.py, which imported study.run for the commit; characterise and verilog imported each other, and so did study.run and study.report | medium | inskew/repo.py (root, paths, commit) and inskew/kit.py (the kit's readers) at the base; the study's command in inskew/study/__main__.py | tests/test_imports.py reads every module's imports with ast and finds no circle; README lists the modules in their layers |
| R4 | A restyle breaks the BUF X4 fault patch | buf4_inner_cut.patch removes exact lines of buffer.py; after an edit it stops applying, and central's faults check fails only in the last signoff run | medium | Every patch is dry-run in pytest with signoff's patch options | tests/test_fault_patches.py::test_fault_patch_applies_to_a_copy on each patch; a moved n1 line is refused |

## Observations not in either review

- The plan's first steering readings of kit cells on the FO4 bench (inv_1 47.9 ps and +8.8 %, inv_4 39.8 ps and
  +9.6 %) did not match this project's FO4 bench (inskew/fo4.py) on the same kit schematics: inv_1 69.9 ps and
  -0.1 %, with DUT input slews of 65 ps rising and 56 ps falling. Explained: the plan's own bench fed the DUT
  from a stage that drove only the DUT, a fan-out-1 input slew (finding O1); a corrected planning bench on the kit
  schematics reads inv_1 69.9 ps and -0.1 % at tt, as inskew.fo4 does, and the plan's section 6 now says so
  (second turn, S6). tests/test_fo4.py holds inskew.fo4's reading of the kit inv_1 to those figures.
- The row's widest NMOS finger was taken from the VSS rail alone (1.04 um), which puts the NFET gate 0.22 um from
  the ptap's pSD strip, under the kit's pSD.j (0.30 um). No cell used a finger over 0.96 um until the extracted
  CLKBUF search chose 0.98 um; `signoff run signoff/central.toml` then failed drc and abutment on pSD.j (run
  2026-12-22, before commit b4f4dc9). inskew/layout/row.py now holds pSD.j in the limit (0.96 um), and
  tests/test_layout.py draws isk_inv_1 and isk_buf_4 at that limit and measures every NFET gate against pSD.
