# Inskew

Inskew is a P/N-tuned inverter and clock-buffer library and test chip for IHP SG13G2 (the open kit
ihp-sg13g2). It answers a clock-distribution question: does the P/N ratio that gives the least average delay
cost duty cycle in a clock tree? The project re-derives the optimal ratio for SG13G2, draws cells at it and at
matched edges, characterises them, and builds rings, duty-cycle chains, a CLKBUF-clocked shift register and a
padded chip.

The user guide, doc/guide.md, explains how the cells are sized and drawn, defines every figure and bench that
the reports use, and shows how to add a cell. doc/design_review.rst lists the findings of the project's design
reviews, each with its failing case, severity, fix and the test or run that shows it.

Now drawn: isk_inv_1, isk_inv_4, isk_buf_4 and isk_clkbuf_4 (the central cells), from xschem schematics and a
klayout.db generator on the kit's SG13_dev PCells, sized by the P/N study (doc/study/pn-ratio.md) and, for
isk_clkbuf_4, by a three-corner search for matched edges on C-only extracted netlists
(doc/clkbuf-search-extracted.md). Each cell's
GDS is one flat cell on the layers that the kit's own cells use: the generator copies the devices that the PCells
draw into the cell and leaves out the PCells' labels, HeatTrans, Substrate and terminal pin shapes. They are
characterised at the kit's three corners on the netlist that signoff extracts, with wire resistance: Liberty in
lib/central/ and Verilog in verilog/central/ (doc/characterisation-central.md). They are placed and routed in
the central block, a 32 flip-flop shift register whose data passes through isk_inv_1, isk_inv_4 and isk_buf_4 and
whose clock tree OpenROAD's CTS builds from isk_clkbuf_4 alone (block/central/, doc/block-central.md); their pins
are drawn for the platform's routing tracks (doc/pin-phase-central.md). `signoff run signoff/central.toml` ends
SIGNOFF PASS: the central cells are signed off.
Everything not built yet is listed in signoff/pending.

## Two commands

    make          # builds the library views into build/: netlists (xschem), gds (klayout.db), lef, the extracted
                  # netlists (signoff extract), Liberty at three corners (ngspice) and Verilog
    make test     # runs every test (pytest), the build, the tests of the built views, the central block (ORFS)
                  # and the tests that read it, and the sign-off of the central cells

On 8 cores `make` takes about MAKE_TIME from a clean clone and `make test` about TEST_TIME (both measured at
MEASURED_AT). Each long step prints a line as each unit of work finishes. The central block's flow writes its
whole output to build/block/central/flow.log and each stage's logs to
build/block/central/logs/ihp-sg13g2/central/base/; `make block` prints each stage as it ends, and the last 40
lines of the log when a stage fails. signoff keeps each tool's log in build/signoff/central/.

CI runs `bash .ci/run`, which installs what the project uses, checks that every tool is present, runs
`make test` and prints signoff/pending.

Other targets, named for views: `make template` (re-reads the kit into cells/template.toml), `make study` (the
whole P/N study, about 4,000 transients: writes doc/study/ and the rows of cells/sizing.toml and the xschem widths
that it sizes; CI runs the study's tests and its check set instead), `make netlists`,
`make gds`, `make lef`, `make extract` (`signoff extract`, the RC netlists that characterisation and signoff
simulate), `make lib` (inskew.characterise: build/lib/central/inskew_central_CORNER.lib), `make verilog`,
`make views` (copies the built LEF, Liberty and Verilog into the committed lef/, lib/ and verilog/, on purpose),
`make benches`, `make block` (the central block: block/central/ placed and routed by OpenROAD-flow-scripts on
the ihp-sg13g2 platform with the committed LEF and Liberty, into build/block/central/; doc/block-central.md),
`make signoff`.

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

## Layout of the repository

| path | what |
|---|---|
| cells/cells.toml | one record per cell: kind, drive, ports, output, Liberty function, footprint; every writer reads it |
| cells/sizing.toml | every cell's gate widths: the one source of sizes, each row naming the run that made it |
| cells/template.toml | row template read from the kit's LEF and GDS (generated by `make template`) |
| xschem/ | one .sch and .sym per cell; the batch netlist is the LVS reference |
| inskew/ | the Python package that writes every view, runs the benches and the study, and writes the reports (its modules are listed below) |
| inskew/study/ | the P/N study: strength ratio, slew-set bench, delay-model fit, stationarity, direct sweep, report, CI check set |
| lef/ | committed LEF views, held equal to the build by signoff's rebuilt check |
| lib/central/, verilog/central/ | committed Liberty (one file per corner, central cells only) and Verilog models, generated by `make lib verilog` and copied by `make views`; held equal to the build by rebuilt |
| block/central/ | the central block: ORFS config.mk (only its differences from the platform), Verilog, SDC, and the Tcl that connects supplies before keeping the data path's cells |
| benches/ | signoff benches (plain ngspice decks), generated by `make benches` |
| signoff/ | central.toml, its limits file, the pending list |
| tests/ | pytest; tests/cases/ (inputs the project writes), tests/faults/ (planted-fault patches) |
| doc/ | the user guide (guide.md), the review table (design_review.rst), and short reports, each naming the run that made it; doc/study/ is the P/N study's (generated by `make study`) |

The package is built in layers. The table lists its modules from the base up, and a module imports only modules
listed above it, so no import runs in a circle (tests/test_imports.py checks this). Use the table to find the module
that reads a file or writes a view.

| module | what it owns |
|---|---|
| inskew/repo.py | The repository's root, how a path inside it is shown in reports and headers (relative to the root), and the commit of the tracked files that every report names |
| inskew/kit.py | The readers of the kit's files: the cell LEF (sizes and Metal1 pins), the tech LEF's single-cut Via1 pads, the platform's routing tracks and the rule values of the kit's KLayout tech JSON. It also counts the placements at which a Via1 pad lands on a track crossing inside a pin, and names the kit cell that each Inskew cell is compared with |
| inskew/cells.py | The cell record table cells/cells.toml, and the ports of a cell's .subckt in a netlist |
| inskew/sizing.py | The sizing table cells/sizing.toml, and the gate widths that it writes into the schematics |
| inskew/template.py | The row template that `make template` reads from the kit's LEF and GDS into cells/template.toml |
| inskew/spice.py | The ngspice runner: one deck or many in parallel, with strict parsing of the measured values |
| inskew/netlists.py | The export of each xschem schematic as its SPICE netlist (the LVS reference) |
| inskew/layout/row.py | The row drawing that both cell generators share: rails, wells, taps, pins and device stages |
| inskew/layout/inverter.py | The generator of the inverters' GDS |
| inskew/layout/buffer.py | The generator of the buffers' GDS |
| inskew/lef.py | The LEF abstract of each built cell, and the row's SITE |
| inskew/fo4.py | The FO4 bench deck, the schematic netlists of sized cells, and the kit Liberty's thresholds |
| inskew/extract.py | The drawing and extraction (by `signoff extract`) of sized candidates for the study and the search |
| inskew/liberty.py | The writing and reading of Liberty files through liberty-parser |
| inskew/characterise.py | The NLDM characterisation at the three corners, the Liberty files and doc/characterisation-central.md. It also sets the table entry that the Verilog models read |
| inskew/verilog.py | The behavioural Verilog model of each cell, with delays from the typical Liberty |
| inskew/parasitics.py | The FO4 delays on the C-only and the RC extracted netlists, and doc/parasitics-central.md |
| inskew/chain_load.py | The per-stage skew of a buffer in a fan-out-1 chain against the FO4 bench |
| inskew/clkbuf_search.py | The FO4 search that sizes isk_clkbuf_4 for matched edges |
| inskew/pinphase.py | The pin-phase count on the routed block's rows and tracks (read from its DEF), and doc/pin-phase-central.md |
| inskew/block.py | The routed central block's router figures, timing at three corners and clock tree, and doc/block-central.md |
| inskew/study/strength.py | The study's first step: Idsat and Ieff of the kit's NMOS and PMOS, and their ratios |
| inskew/study/bench.py | The study's slew-set bench, an ideal ramp of a set slew into the inverter under test |
| inskew/study/model.py | The delay model, its fit and its stationary point |
| inskew/study/checkset.py | The study's CI check set, which re-simulates a few figures and compares them with the committed report |
| inskew/study/run.py | The study's simulations, its sweep settings and build/study/results.json |
| inskew/study/report.py | The study's report, plots and sizing rows, written from the results |
| inskew/study/__main__.py | The `make study` command: the simulations, then the report |
