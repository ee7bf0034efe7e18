# Inskew

Inskew is a P/N-tuned inverter and clock-buffer library and test chip for IHP SG13G2 (the open kit
ihp-sg13g2). It answers a clock-distribution question: does the P/N ratio that gives the least average delay
cost duty cycle in a clock tree? The project re-derives the optimal ratio for SG13G2, draws cells at it and at
matched edges, characterises them, and builds rings, duty-cycle chains, a CLKBUF-clocked shift register and a
padded chip.

The user guide, doc/guide.md, explains how the cells are sized and drawn, defines every figure and bench that
the reports use, and shows how to add a cell. doc/design_review.rst lists the findings of the project's design
reviews, each with its failing case, severity, fix and the test or run that shows it.

Four cells are drawn now: isk_inv_1, isk_inv_4, isk_buf_4 and isk_clkbuf_4, the central cells. Each is drawn
in xschem and generated in klayout.db from the kit's SG13_dev PCells, and each cell's GDS is one flat cell on the
layers that the kit's own cells use. The P/N study (doc/study/pn-ratio.md) sizes the first three. isk_clkbuf_4 is
matched over the loads a clock tree gives it, at three corners, on its RC extracted netlist
(doc/match-isk_clkbuf_4.md).
The cells are characterised at the kit's three corners on the netlist that signoff extracts with wire
resistance, into the Liberty files in lib/central/ and the Verilog models in verilog/central/
(doc/characterisation-central.md). Their tables hold ten loads and ten slews each, placed where a clock tree
loads the cells; doc/liberty-fidelity.md measures how far OpenSTA's reading of them lands from ngspice between
the grid points, and how far a cell driven by cells lands from the ramp that made the tables. They are placed and routed in the central block, a shift register of 32
flip-flops whose data passes through isk_inv_1, isk_inv_4 and isk_buf_4 and whose clock tree OpenROAD's CTS
builds from isk_clkbuf_4 alone (doc/block-central.md), and their clock tree is simulated at transistor level and agrees with OpenSTA at the
three corners with the typical pad's edges at every corner (doc/tree-duty-central.md). doc/tree-duty-buftree.md sets it beside a tree of isk_buf_4. Their pins are drawn for the platform's routing tracks
(doc/pin-phase-central.md). `signoff run signoff/central.toml` ends SIGNOFF PASS, so the central cells are
signed off. Everything not built yet is listed in signoff/pending.

## Two commands

    make          # builds the library views into build/: netlists (xschem), gds (klayout.db), lef, the extracted
                  # netlists (signoff extract), Liberty at three corners (ngspice) and Verilog
    make test     # runs every test (pytest), the build, the tests of the built views, the central block (ORFS)
                  # and the tests that read it, and the sign-off of the central cells

On 8 cores `make` takes about 80 s from a clean clone and `make test` about 3.7 minutes (78 s and 224 s at
commit fe3e6e8, CI's build and test steps on a clean clone; doc/ci-times.md has every step). Each long step prints a line as each unit of work finishes. The central block's flow writes its
whole output to build/block/central/flow.log and each stage's logs to
build/block/central/logs/ihp-sg13g2/central/base/; `make block` prints each stage as it ends, and the last 40
lines of the log when a stage fails. signoff keeps each tool's log in build/signoff/central/.

CI runs `bash .ci/run`, which installs what the project uses, checks that every tool is present, runs
`make test` and prints signoff/pending.

The other targets are named for views (`make netlists`, `gds`, `lef`, `extract`, `lib`, `verilog`, `views`,
`block`, `signoff`, `template`, `benches` and `study`). The user guide, section 10, says what each one does and
how long it takes. `make study` runs the whole P/N study, which CI leaves out: CI runs the study's tests and a
check set instead.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges the built views; it builds nothing.
  Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
  failed is on the pending list (signoff/pending), so the design is not signed off yet.
- The kit ihp-sg13g2 under `PDK_ROOT` (default /opt/pdk), xschem, ngspice, KLayout (and a Python with the
  klayout module, `PYTHON_EXE`), Magic and Netgen (used by signoff), OpenROAD-flow-scripts with its
  ihp-sg13g2 platform (`FLOW_HOME`, default /opt/orfs/flow), OpenROAD and Yosys, GNU make and patch.
- liberty-parser (the LibreCell project's Liberty parser, from PyPI; installed by `pip install -e .`): every
  Liberty file is written and read through it.
  `.ci/check-tools` names any that is missing.

A command that cannot find a file of the kit under `PDK_ROOT`, or whose reader finds one garbled, prints one
line that names the file and `PDK_ROOT`, and exits with status 2.

## Layout of the repository

| path | what |
|---|---|
| cells/cells.toml | one record per cell: kind, drive, ports, output, Liberty function, footprint; every writer reads it |
| cells/sizing.toml | every cell's gate widths: the one source of sizes, each row naming the run that made it |
| cells/match.toml | the load set and driver load of each matched clock cell, and its search grid, each with where its numbers come from |
| cells/template.toml | row template read from the kit's LEF and GDS (generated by `make template`) |
| xschem/ | one .sch and .sym per cell; the batch netlist is the LVS reference |
| inskew/ | the Python package that writes every view, runs the benches and the study, and writes the reports (its modules are listed below) |
| inskew/study/ | the P/N study: strength ratio, slew-set bench, delay-model fit, stationarity, direct sweep, report, CI check set |
| lef/ | committed LEF views, held equal to the build by signoff's rebuilt check |
| lib/central/, verilog/central/ | committed Liberty (one file per corner, central cells only) and Verilog models, generated by `make lib verilog` and copied by `make views`; held equal to the build by rebuilt |
| block/central/ | the central block: ORFS config.mk (only its differences from the platform), buftree.mk (the same block with its clock tree built from isk_buf_4), Verilog, the SDC (generated by `python -m inskew.clock_edge --write` with the clock pad's edges), and the Tcl that connects supplies before keeping the data path's cells |
| benches/ | signoff benches (plain ngspice decks), generated by `make benches` |
| signoff/ | central.toml, its limits file, the pending list |
| tests/ | pytest; tests/cases/ (inputs the project writes), tests/faults/ (planted-fault patches) |
| doc/ | the user guide (guide.md), the review table (design_review.rst), and short reports, each naming the run that made it; doc/study/ is the P/N study's (generated by `make study`) |

The package is built in layers. The table lists its modules from the base up, and a module imports only modules
listed above it, so no import runs in a circle (tests/test_imports.py checks this). Use the table to find the module
that reads a file or writes a view.

| module | what it owns |
|---|---|
| inskew/repo.py | The repository's root, how a path inside it is shown in reports and headers (relative to the root), the commit of the tracked files that every report names, and the commit that `make block` stamps into the block it builds |
| inskew/kit.py | The readers of the kit's files: the cell LEF (sizes and Metal1 pins), the tech LEF's single-cut Via1 pads, the platform's routing tracks and the rule values of the kit's KLayout tech JSON. It also counts the placements at which a Via1 pad lands on a track crossing inside a pin, names the kit cell that each Inskew cell is compared with, and tells a missing or broken kit file from other errors, for the one-line message of every command |
| inskew/cells.py | The cell record table cells/cells.toml, and the ports of a cell's .subckt in a netlist |
| inskew/sizing.py | The sizing table cells/sizing.toml, and the gate widths that it writes into the schematics |
| inskew/template.py | The row template that `make template` reads from the kit's LEF and GDS into cells/template.toml |
| inskew/spice.py | The ngspice runner: one deck or many in parallel, with strict parsing of the measured values, and the counter that prints a line as each run or other unit of work finishes |
| inskew/netlists.py | The export of each xschem schematic as its SPICE netlist (the LVS reference) |
| inskew/layout/row.py | The row drawing that both cell generators share: rails, wells, taps, pins and device stages |
| inskew/layout/inverter.py | The generator of the inverters' GDS |
| inskew/layout/buffer.py | The generator of the buffers' GDS |
| inskew/lef.py | The LEF abstract of each built cell, and the row's SITE |
| inskew/fo4.py | The FO4 bench deck, the schematic netlists of sized cells, and the kit Liberty's thresholds |
| inskew/tree.py | The tree bench deck: the DUT fed by stages of its own kind that carry its driver's tree load, and driving its load alone |
| inskew/extract.py | The drawing and extraction (by `signoff extract`) of sized candidates for the study and the search |
| inskew/liberty.py | The writing and reading of Liberty files through liberty-parser |
| inskew/characterise.py | The NLDM characterisation at the three corners on the index rule, the Liberty files and doc/characterisation-central.md. Its deck also runs named points, and can feed the cell from two stages of its own kind. It also sets the table entry that the Verilog models read |
| inskew/verilog.py | The behavioural Verilog model of each cell, with delays from the typical Liberty |
| inskew/parasitics.py | The FO4 delays on the C-only and the RC extracted netlists, and doc/parasitics-central.md |
| inskew/chain_load.py | The per-stage skew of a buffer in a fan-out-1 chain against the FO4 bench |
| inskew/pinphase.py | The pin-phase count on the routed block's rows and tracks (read from its DEF), and doc/pin-phase-central.md |
| inskew/block.py | The design name, platform and flow folders of a block read from its ORFS config.mk; the routed central block's router figures, timing at three corners and clock tree, and doc/block-central.md; the flow's clock skew and clock power |
| inskew/clock_edge.py | The edges that the kit's clock input pad gives the core, read from its typical io Liberty and converted to the library's slew thresholds, and the central block's SDC (block/central/constraint.sdc) that sets them on the clock port |
| inskew/clock_nets.py | The clock tree of any routed ORFS block read from its SPEF and the Liberty: clock buffers, leaves (the clock pins of sequential cells) and dummy loads told apart by their Liberty cells, any other cell refused by name; the nets' loads, the check that a load set spans every leaf load, and the OpenSTA script that reads slews and arrivals at the port, every leaf and every clock buffer's input |
| inskew/match.py | The matched-edge search of a clock cell over corners and tree loads, the load sets of cells/match.toml, the cell's row in cells/sizing.toml and doc/match-CELL.md. It also reads a kit cell's stage totals and splits a stage at a ratio, for the study's sizing rows |
| inskew/fidelity.py | The Liberty fidelity study: the table's bilinear reading on the kit's index and the rule's against ramp-driven runs, the driver's edge against cell-driven runs, the kit's own Liberty as anchor, and doc/liberty-fidelity.md |
| inskew/tree_loads.py | The clock buffers' edges against load on the tree bench, the load ranges over which they stay matched, and doc/tree-loads.md with its plot |
| inskew/tree_duty.py | The transistor-level bench of a routed block's clock tree at three corners, driven by the SDC's clock edges, the high-time change it gives at every leaf, its comparison with OpenSTA at every corner with the stage where they part most, and doc/tree-duty-central.md |
| inskew/buftree.py | The delay-optimal isk_buf_4 tree beside the matched isk_clkbuf_4 tree of the central block: both trees' benches and the flow's skew and clock power, in doc/tree-duty-buftree.md |
| inskew/study/strength.py | The study's first step: Idsat and Ieff of the kit's NMOS and PMOS, and their ratios |
| inskew/study/bench.py | The study's slew-set bench, an ideal ramp of a set slew into the inverter under test |
| inskew/study/model.py | The delay model, its fit and its stationary point |
| inskew/study/checkset.py | The study's CI check set, which re-simulates a few figures and compares them with the committed report |
| inskew/study/run.py | The study's simulations, its sweep settings and build/study/results.json |
| inskew/study/report.py | The study's report, plots and sizing rows, written from the results |
| inskew/study/__main__.py | The `make study` command: the simulations, then the report |
