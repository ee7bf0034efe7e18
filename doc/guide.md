# Inskew user guide

Inskew is a library of inverters and clock buffers for the IHP SG13G2 process (the open kit ihp-sg13g2), drawn
at two P/N width ratios. The delay-optimal cells use the ratio that gives the least average of the rising and
falling delays. The matched cells (CLKBUF, CLKINV and INV X4 eq) use the ratio at which the two edges are equal,
because a clock tree turns any difference between them into duty-cycle distortion. The library comes with the
P/N study that derives both ratios, Liberty and Verilog views at three corners, a routed block that uses the
cells, and test structures that measure average delay and edge imbalance apart on silicon.

This guide explains how the cells are sized and drawn, what every figure in the reports means, and how the flow
takes a schematic to a signed-off cell. The reports in doc/ cite its sections.

## 1. Cells and sizing

Every cell is drawn in xschem first, and its exported netlist is the reference that the layout is compared
with. A klayout.db generator draws the layout from the same widths, so the two views are made apart.

| cell | kind | sized for | status |
|---|---|---|---|
| isk_inv_1 | inverter X1 | least average delay | drawn, signed off |
| isk_inv_2 | inverter X2 | least average delay | not drawn yet |
| isk_inv_4 | inverter X4 | least average delay | drawn, signed off |
| isk_inv_8 | inverter X8 | least average delay | not drawn yet |
| isk_inveq_4 | inverter X4 | equal edges on the Liberty-style bench | not drawn yet |
| isk_buf_2 | buffer X2 | least average delay | not drawn yet |
| isk_buf_4 | buffer X4 | least average delay | drawn, signed off |
| isk_buf_8 | buffer X8 | least average delay | not drawn yet |
| isk_clkbuf_4 | clock buffer X4 | equal edges over the loads of a clock tree (tree bench) | drawn, signed off |
| isk_clkbuf_8 | clock buffer X8 | equal edges over the loads of a clock tree (tree bench) | not drawn yet |
| isk_clkinv_4 | clock inverter X4 | equal edges over the loads of a clock tree (tree bench) | not drawn yet |

The ratio beta is Wp/Wn, the PMOS gate width over the NMOS gate width. Every device has L = 0.13 um
(sg13_lv_nmos and sg13_lv_pmos).

**Drive.** A cell of drive n has the total gate width of the kit cell of the same kind and drive. An inverter
Xn totals n x 1.86 um, as the kit's sg13g2_inv_n does, and the cell's ratio splits that total between NMOS and
PMOS. A buffer keeps the totals of each stage of the kit's sg13g2_buf_n (for X4, 2.42 um in the first stage and
7.44 um in the output stage). The input capacitance and the drive are therefore the kit's, and you can compare
an Inskew cell with its kit cell at equal gain. Only the P/N split is Inskew's.

**Where the widths live.** cells/cells.toml holds one record per cell (kind, drive, ports, output pin, Liberty
function, footprint). cells/sizing.toml holds every gate width, and is the one source of sizes: the schematics
carry the same widths (a test holds each exported netlist to the table), and the layout generator reads the
table. Each finger's width lies on the 10 nm grid, so a realised ratio may differ slightly from the target. The
widths of the drawn cells, as committed in cells/sizing.toml:

| cell | fingers | Wn (um) | Wp (um) | Wp/Wn | sized by |
|---|---|---|---|---|---|
| isk_inv_1 | 1 | 0.77 | 1.09 | 1.42 | the study's recommendation (section 5) |
| isk_inv_4 | 4 | 3.08 | 4.36 | 1.42 | the study's recommendation |
| isk_buf_4, first stage | 2 | 1.00 | 1.42 | 1.42 | the study's recommendation |
| isk_buf_4, output stage | 4 | 3.08 | 4.36 | 1.42 | the study's recommendation |
| isk_clkbuf_4, first stage | 2 | 0.90 | 1.52 | 1.69 | the matched-edge search over corners and tree loads (doc/match-isk_clkbuf_4.md) |
| isk_clkbuf_4, output stage | 4 | 2.76 | 4.68 | 1.70 | the matched-edge search over corners and tree loads |

The widths are totals over the fingers. Each row of cells/sizing.toml names the run that chose it.

**Matched clock cells.** A clock cell is matched where a clock tree loads it. `python -m inskew.match CELL` draws
and extracts (with wire resistance) every candidate of a grid over each stage's NMOS finger, keeps each stage's
total, and runs it on the tree bench of section 3.5 at the three corners and over the cell's load set
(cells/match.toml), and once on the FO4 bench. It picks the candidate of least worst |mismatch| among those that
hold the specification's FO4 row. The grid is coarse first (0.04 um), then 10 nm steps around the best coarse
point. An earlier search matched isk_clkbuf_4 on the FO4 bench alone, at commit ae05f47 on C-only extracted
netlists. It chose a first stage of 1.10/1.32 um and an output stage of 3.72/3.72 um (Wn/Wp, Wp/Wn 1.00), whose FO4
mismatch read -1.10 % at tt there. On its RC netlist the FO4 bench of the matched-edge search's first run (commit
5dcc26d) read -0.70 %. On the tree bench its rise falls 19.8 ps behind its fall at 66.72 fF (tt), because the first
stage trimmed the difference at one load only. doc/tree-loads.md (its run at 3923c5d) shows that old cell, the new
one, isk_buf_4 and the kit's sg13g2_buf_4 against load.

## 2. Definitions

Every figure in the reports uses these definitions.

- **Delay.** From the input's 50 % point to the output's 50 % point.
- **Rise and fall.** A delay is named by its output edge. t_LH is the delay of the rising output and t_HL that
  of the falling output. For an inverter, t_LH therefore follows a falling input.
- **Slew.** The time from 20 % to 80 % of the supply on either edge. The thresholds are those of the kit's
  Liberty, read from its typical file, so the figures compare directly with the kit's.
- **Average delay.** (t_LH + t_HL) / 2.
- **Mismatch.** (t_LH - t_HL) / ((t_LH + t_HL) / 2), in %. It is signed: a positive mismatch means that the
  rising output is the slower edge.
- **Skew.** t_LH - t_HL, in ps, also signed.
- **Gain.** g = Cload / Cin, the load in copies of the cell's own input. FO4 is g = 4.

Every limit on a signed figure has both a minimum and a maximum, so a figure cannot pass a one-sided limit only
by having the other sign.

The benches name their measures by what and where: tpd_lh_y is the rising-output delay at pin Y, slew_in_r
and slew_in_f are the input's rising and falling slews, and slew_lh_x is the rising slew at output X.

## 3. Benches

Every bench is a plain ngspice deck: a title line, then sections for the models, supplies, stimulus, the device
under test (DUT) and its loads. The DUT's supplies come through zero-volt sources (VDUT_VDD and VDUT_VSS), so
its own supply current can be read apart from the rest of the bench.

### 3.1 The FO4 bench

The FO4 bench measures a cell as a chain of itself drives it. An ideal ramp drives two shaping stages S1 and S2,
then the DUT, then one more stage S3. S1, S2 and the DUT each drive the next stage of the chain and three loads,
so each drives four cell inputs. S3 drives four loads. Each load in turn drives four terminal copies, so that
every load carries its own FO4 load. Every stage, load and terminal copy is the cell under test.

The loads on the shaping stages matter. A shaping stage that drove only the next stage would give the DUT a
fan-out-of-one input slew, several times faster than the slew the cell sees at FO4, and a cell that is matched
at one slew can read a mismatch of the other sign at the other. Every row that the bench prints therefore gives
the DUT's input slews.

A cell driven by its own kind is how a clock tree drives each clock buffer, but a tree does not load a leaf
buffer with four cell inputs. The clock cells are therefore matched on the tree bench of section 3.5, and the
FO4 bench keeps the specification's FO4 row. `python -m inskew.fo4 CELL` prints the figures of one cell on its
schematic netlist. The sign-off bench benches/fo4_isk_clkbuf_4.sp is written by
`make benches` and runs on the netlist that signoff extracts; it prints mismatch_pct for the specification's
row.

### 3.2 The Liberty-style bench

The Liberty-style bench drives the DUT from an ideal ramp with the same slew on both edges (the FO4 bench's mean
input slew) and loads it as the FO4 bench does. This is how a Liberty table is characterised, and it defines the
equal-edge ratio: the ratio at which t_LH = t_HL on this bench. INV X4 eq is drawn at that ratio.

Note that in a chain of identical inverters the per-stage imbalance does not reach the duty cycle, because rise
and fall alternate and cancel pair by pair. The self-driven edges of the equal-edge cell are therefore always
reported beside its Liberty-style edges, never in their place.

### 3.3 The study's slew-set bench

The P/N study needs delays at a set input slew, which a self-driven chain cannot give (its slew follows the
gain, the ratio and the edge). An ideal ramp whose 20 % to 80 % time is the set slew drives the DUT inverter
(Wn + Wp = 1.86 um at ratio beta). The DUT drives g copies of itself, and each copy is loaded by four more copies.

### 3.4 The fan-out-1 chain bench

A duty-cycle chain reads a cell's skew from a long chain in which every stage drives only the next. To see how
far that reading is from the skew in a tree, `python -m inskew.chain_load` runs one stage of such a chain (an
ideal ramp, three shaping stages, the measured stage and two more, each stage the cell itself and each driving
only the next stage's input) beside the FO4 bench of section 3.1. doc/review-case1-fanout.md (schematic netlists)
and doc/review-case1-fanout-extracted.md (extracted netlists, three corners) give the figures.

### 3.5 The tree bench

The tree bench measures a clock cell where a clock tree puts it. In a tree the DUT's driver is the cell one level
up, which drives the DUT's siblings and their wire, and the DUT drives its own leaf load. An ideal ramp drives
S1, S1 drives S2, and S2 drives the DUT, which drives the load L. S1 and S2 are the cell under test, and each
drives the load that the DUT's driver has in the tree: its fan-out of cell inputs (the next stage and its
siblings) and the wire, read from a routed block. The DUT's siblings carry L as the DUT does. S1's siblings
each drive as many terminal copies as the fan-out, and the wire. L and the wire are capacitors.

The load set of a matched cell runs from the smaller to the larger of its FO4 load (four of its own inputs) and
its largest leaf load in a routed block, with one more point at twice the larger. cells/match.toml holds each
set as numbers, with where each number comes from, before the search that uses it.

A chain in which every stage drives L is no tree. It gives the DUT the slew of a stage that drives L, which is
far slower than the slew of a driver that carries only its siblings, and for an inverter it cancels the
imbalance pair by pair. `python -m inskew.match CELL` sizes a clock cell on this bench (section 1), and
`python -m inskew.tree_loads` reports the edges of the clock buffers against load on it.

## 4. Corners

The library is characterised and signed off at the kit's three corners. The corner names follow the kit's
Liberty files, and the models come from the kit's cornerMOSlv.lib.

| corner | models | VDD (V) | temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 |

The specification bounds CLKBUF X4's FO4 mismatch between -5 % and 5 % at the typical corner. The project's own
goal, within -1 % and 1 % at every corner, is printed by each sign-off run beside it and gates nothing. Since
isk_clkbuf_4 is matched over the loads of a clock tree, it misses that goal on the FO4 bench, and signoff/pending
lists the miss.

## 5. The P/N study

`make study` derives the ratios from the kit's models in six steps and writes doc/study/pn-ratio.md, its plots
and the per-point table. It runs about 240 ngspice processes (about 3,800 transients) and took 961 s on 8 cores
in the run that the report names. CI does not run it whole: it runs the study's tests and a check set that
re-simulates a few figures and compares them with the committed report.

1. **Strength ratio.** The drain currents of sg13_lv_nmos and sg13_lv_pmos at W 1 um, L 0.13 um, typical models
   and 1.2 V: Idsat (Vgs = Vds = VDD) and the effective current Ieff = (I(Vgs = VDD, Vds = VDD/2) + I(Vgs =
   VDD/2, Vds = VDD)) / 2. The strength ratio r is the ratio of the Ieff values.
2. **Analytical ratios.** The delay optimum beta* = sqrt(r) and the equal-edge ratio r ("Optimal P/N Width
   Ratio Selection for Standard Cell Libraries", section 3.1, with the inverter multipliers Mn = Mp = 1).
3. **Generalised model.** On the slew-set bench (section 3.3), for each input slew and edge, the paper's
   equations 4 and 5 are fitted by least squares over gains 1 to 10 and ratios 1.0 to 4.0:
   t_HL = a0 + a1 beta + a2 g + a3 beta g and t_LH = b0 + b1/beta + b2 g + b3 g/beta. The report gives the
   average and worst fit error, as the paper's Table 1 does.
4. **Stationarity.** Setting d(t_HL + t_LH)/d beta = 0 gives beta(g, s) = sqrt((b1 + b3 g) / (a1 + a3 g)) (the
   paper's equation 10), solved for every gain and slew.
5. **Direct sweep.** At the same points ngspice sweeps beta on a fine grid around the fitted optimum. The swept
   optimum is the vertex of a least-squares parabola over the sweep, because the average delay is nearly flat
   near its least point and a single grid point would be chosen by noise. A point counts as a model miss only
   where the delay cost of using the fitted ratio exceeds the bench's delay resolution.
6. **Recommendation.** The ratio at g = 4 and the FO4 bench's mean input slew. cells/sizing.toml takes it,
   rounded to the 10 nm width grid.

In the run that doc/study/pn-ratio.md names, r = 1.981, so sqrt(r) = 1.407, and the recommended ratio is
1.428. The delay-optimal cells are drawn at realised ratio 1.42.

## 6. Layout

**Row template.** The cells sit in the kit's rows: 3.78 um tall, on the 0.48 um site CoreSite, with the VSS rail
at y 0 and the VDD rail at y 3.78 um, both on Metal1 across the cell's whole width. `make template` reads the
rail width, the NWell edge and the two pSD strips (one over the substrate tap, one over the PMOS) from the kit's
LEF and from the GDS of sg13g2_inv_1, and writes them to cells/template.toml, which says that it is generated.
The generator takes every such value from that file. The NMOS between the two pSD strips must stay out of pSD.

**Devices.** The transistors are the kit's SG13_dev nmos and pmos PCells, instanced through klayout.db. The
generator copies what they draw on Activ, GatPoly, Cont, Metal1, pSD and NWell into the cell and drops the
PCell instance, so each cell's GDS is one flat cell on the layers that the kit's own cells use. Each cell ties
its own wells as the kit's cells do: an ntap row under the VDD rail and a ptap row under the VSS rail. The row
holds an NMOS finger to at most 0.96 um, because a wider finger brings the gate within the kit's pSD.j spacing
of the ptap's pSD strip.

**Pins.** A and Y (or X for a buffer) are drawn on Metal1 with labels on the kit's pin purpose, and only the
ports carry pin shapes. Each pin is shaped so that a Via1 pad lands on a routing track crossing in no fewer
placements than on the kit's own pin of the same kind. doc/pin-phase-central.md counts this on the central
block's own rows and tracks.

**Abstract.** inskew/lef.py writes each cell's LEF abstract from its built GDS, and build/lef/inskew_site.lef
holds the row's SITE for tools that need it.

## 7. Characterisation

`make lib` characterises each cell at the three corners of section 4, one ngspice process per cell and corner.

- **Netlist.** The netlist that `signoff extract` writes from the layout, with wire resistance (parasitics
  "rc"). This is the netlist that the sign-off checks simulate.
- **Tables.** NLDM 10 x 10 on the index rule below. Each table holds cell_rise, cell_fall, rise_transition and
  fall_transition. The thresholds are the kit's (section 2).
- **The index rule** (characterise.slew_index and load_index). Loads: ten points in a geometric series from
  1 fF to max_capacitance, which stays the kit's end of 0.3 pF times the drive, each step at most 2.4 times the
  one before (X1 1.885, X4 2.199, X8 2.375). A cell whose range would need an 11th point to keep that step, a
  drive above 8.8, is refused by name. Slews: the kit's seven points (18.6 to 2507.4 ps), and three set
  geometrically in its first gap, 28.08, 42.39 and 63.99 ps. At most ten points on each axis.
  The reason: the kit's own index leaves an X4 cell no point between 1 and 93.6 fF, where every clock net of the
  central block lies, and no slew between 18.6 and 96.6 ps, where the tree bench and the FO4 bench put every
  cell's input at every corner (22 to 50 ps for isk_clkbuf_4). A line across those gaps misreads the delay. On
  isk_clkbuf_4 it is off by up to 6.7 % and misplaces t_LH - t_HL by up to 1.5 ps, more than the matched cell's
  whole imbalance, and on the inverters it is off by up to 22 % (doc/liberty-fidelity.md, run at 19e5369). The aim is a bilinear reading (as OpenSTA reads the table) within 0.5 % in delay and 0.3 ps in
  t_LH - t_HL, from 1 fF to four times the cell's largest load in a clock tree and at slews up to 100 ps. A cell
  in no tree uses four times its FO4 load instead. Beyond that range, in load up to max_capacitance and in slew
  up to the index's end, the aim is 2 %.
  doc/liberty-fidelity.md measures both indices against ngspice at points off the grid. Each cell, corner and
  axis that misses the aim is a row of signoff/pending with its figure.
- **Driver.** Each table is characterised from an ideal ramp. doc/liberty-fidelity.md also runs each cell fed
  by two stages of its own kind, and reports how far the driver's edge moves t_LH - t_HL from the ramp's. It
  then says why the ramp is kept. That error stays in signoff/pending.
- **Each point.** The input rises and then falls. The delay, output transition, charge into the input and
  charge from VDD of each edge are measured. The output must settle within 2 % of its rail at the end of each
  edge. ngspice exits 0 when a .measure fails, so every measure of every point must be present, or the run
  fails and names the point.
- **Input capacitance** is the charge into A over each edge, over VDD. **Leakage** is read at an operating point
  with A low and with A high. **Internal energy** (rise_power, fall_power) is the energy from VDD over the
  edge, less the leakage over the same time, less the load's C VDD^2 on the edge where the output rises.
- **Verilog.** `make verilog` writes a behavioural model for each cell. Its delays are the typical Liberty's
  entry index_1[4] and index_2[5]: an input slew of 0.0966 ns and the sixth load, 23.78 fF for X1 and 51.36 fF
  for X4.

The built views go to build/ only. `make views` copies them into the committed lef/, lib/ and verilog/ on
purpose, and sign-off's rebuilt check holds the committed files equal to a fresh build. A build that wrote
straight into lib/ would compare a file with itself. doc/characterisation-central.md lists the central cells'
figures.

## 8. The central block

The central block (block/central/) shows that the cells place, route and build a clock tree in a real design.
It is a shift register of 32 kit sg13g2_dfrbp_1 flip-flops. The data passes between flip-flops through
isk_inv_1, isk_inv_4 and isk_buf_4, and OpenROAD's clock-tree synthesis (CTS) builds the clock tree from
isk_clkbuf_4 alone (CTS_BUF_LIST). The Verilog holds no clock buffer.

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with the project's committed LEF and
Liberty and the GDS just built, at 60 % core utilisation, and times the slow and fast corners. Three settings
in block/central/ are not the platform's defaults:

- The Liberty of each corner is given through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and
  ADDITIONAL_FAST_LIBS, because this platform reads the per-corner lists into its Liberty files.
- block/central/dont_touch.tcl connects the supplies before it marks the data path's cells dont_touch. In the
  other order the flow's global connect skips the kept cells and leaves their VDD and VSS open (ODB-0383).
- CTS runs with -dont_use_dummy_load. Without it CTS hangs kit inverters on leaf nets as dummy loads.

**The clock input's edge.** The SDC (block/central/constraint.sdc) sets the input transition of clk to the edges
that the kit's clock input pad, sg13g2_IOPadIn, gives the core at its output p2c. `python -m inskew.clock_edge
--write` reads them from the kit's typical io Liberty (sg13g2_io_typ_1p2V_3p3V_25C.lib) and writes the SDC, so
the values are never typed. That Liberty measures slews from 10 to 90 %, and this library from 20 to 80 %, so
each edge is converted with both files' thresholds (x 0.75 for a ramp). The root buffer's input load, about
10 fF, lies below the io table's lightest load of 24 fF, so the value at 24 fF is taken. The board's edge at the
pad is not known, so the table's first pad slew (120 ps) is taken. The result is 47.06 ps rising and 99.02 ps
falling, and the final SDC that the flow writes rounds them to 47.1 and 99.0 ps. One SDC serves the three
corners, so the same edges hold at every corner.

The tests in tests/block/ read the routed block: they trace the clock net from the port clk to every flip-flop
and require every buffer on it to be an isk_clkbuf_4, and they hold every leaf load inside the load set that
isk_clkbuf_4 was matched over. doc/block-central.md gives the router's figures, the timing at three corners and
the clock tree. `python -m inskew.clock_nets` prints every clock net's pins, wire and load, read from the SPEF
and the Liberty's pin capacitances, and OpenSTA's slews at every clock buffer's input.

**The clock tree at transistor level.** `python -m inskew.tree_duty --report` simulates the routed clock tree
with ngspice at the three corners. Every clock net is its SPEF RC network, every clock buffer its extracted
netlist (a kit buffer its kit netlist), and every leaf the kit's transistor netlist of its cell. The port is
driven by a 50 % clock of the SDC's period with the SDC's input transitions as linear ramps, at every corner, and
the bench refuses a run whose measured port edges are more than 0.5 ps from the SDC's. It gives the change of
the high time at every leaf against the clock's (doc/tree-duty-central.md). With --compare-sta it compares that
change at each corner with OpenSTA's fall arrival minus rise arrival at the matching OpenSTA corner, within
3 ps a leaf, and names the stage of the worst leaf's path where the two part most.

The bench reads any ORFS block: `--config` names its config.mk, from which the design name, platform and flow
folders are read, and `--work` its WORK_HOME. The Liberty files sort the cells on the clock nets:

- A leaf is a pin that the Liberty marks as a clock pin of a sequential cell (a flip-flop or latch). Its other
  inputs are held low, and its clear and preset pins at their released level.
- A clock buffer is a one-input cell whose output follows its input and drives a net.
- A dummy load is a cell on a clock net whose output drives nothing, as CTS inserts them. It is simulated as its
  input pin's Liberty capacitance at the corner.
- Any other cell on a clock net, or a cell that no Liberty file holds, is refused by name.

With the typical pad's edges at every corner, the high time on the central block built at c714e5d widens by 19.0 to
25.6 ps over the corners and leaves (the bench run at 6bb494a in doc/tree-duty-central.md), and almost all of it
arises at the root buffer, which the pad's unequal edges drive. Every leaf agrees with OpenSTA within 3 ps at tt,
ss and ff, and the worst leaves differ by -0.85, -1.51 and +0.33 ps. With each corner's own pad edges, the slow and
fast figures differ, and STA that reads this SDC parts from the tree by more than 3 ps there
(doc/design_review.rst, row V2). Before the pad's edge was in the SDC, on the isk_clkbuf_4 from before its
re-matching and the kit's load index, the two disagreed by 8.3 to 9.7 ps at slow (doc/tree-duty-old-clkbuf.md).

**A delay-optimal tree beside the matched one.** `make block-buftree` builds the same block with CTS using
isk_buf_4 alone (block/central/buftree.mk) into build/block/buftree/, outside CI. The bench is run on it with
`python -m inskew.tree_duty --config block/central/buftree.mk --work build/block/buftree --build
build/tree_duty_buftree --compare-sta`, and `python -m inskew.buftree --report` sets both trees side by side in
doc/tree-duty-buftree.md, with the flow's skew and clock power.

## 9. Sign-off and the pending list

`signoff run signoff/central.toml` judges the central cells. signoff is the project's sign-off command
(`signoff help`): it builds nothing and judges what `make` has built. Its last line is the verdict, and only
SIGNOFF PASS is signed off. For a cell library it runs these checks:

| check | what it holds |
|---|---|
| drc, abutment | each layout is clean in the kit's DRC deck, alone and side by side in every pair and flip |
| lvs, pex | each layout matches its schematic, and gives the extracted netlist that the other checks simulate |
| lef, original | each LEF is true of its layout, and no cell equals a kit cell |
| routed | the central block uses every row cell and its GDS passes DRC and LVS |
| logic, liberty, arcs | the transistors do what the Verilog and the Liberty say, and the Liberty agrees with fresh ngspice runs |
| spec | the specification's rows (CLKBUF X4's mismatch) hold on the extracted netlist |
| rebuilt | the committed LEF, Liberty and Verilog equal the ones just built |
| faults | each planted fault makes a check fail |

signoff/central.limits.toml is the specification's part (kind, kit, corners, spec rows) and is kept equal to
the specification's locked copy. signoff/central.toml is the project's part: paths, the Liberty of each corner,
the benches and the planted faults.

**Planted faults.** Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. BUF X4
with its inner node cut must fail lvs. CLKBUF X4's rise and fall tables exchanged in the typical Liberty must
fail rebuilt, and arcs where the exchanged tables differ enough at the point it samples. tests/
test_fault_patches.py dry-runs every patch, so a patch that no longer applies fails in pytest, long before
sign-off.

**The pending list.** signoff/pending lists everything not met or not built yet, a row each with its reason.
CI prints it, and no release is made while it holds a row. A row keyed NAME:CHECK or NAME:CHECK:ITEM belongs to
signoff's configuration NAME, and something must fail under it. Rows with other keys are the project's own.

## 10. The flow and its commands

```
study (ngspice) ──> cells/sizing.toml ──> xschem/CELL.sch ──xschem──> build/netlist/CELL.spice (LVS reference)
kit LEF and GDS ──make template──> cells/template.toml
cells/sizing.toml + template ──klayout.db──> build/gds/CELL.gds ──> build/lef/CELL.lef
build/gds ──signoff extract──> build/extracted/CELL.spice ──characterise──> build/lib/, build/verilog/
build views ──make views──> committed lef/, lib/, verilog/
committed views + GDS ──ORFS──> build/block/central/6_final.{odb,gds}
all of it ──signoff run signoff/central.toml──> build/signoff/central/report.json
```

| command | what it does | typical time on 8 cores |
|---|---|---|
| `make` | all the library views below, into build/ | 78 s |
| `make test` | pytest, the study's check set, the build, the views' tests, the central block, its tests and the sign-off of the central cells | 3.7 min |
| `make netlists` | exports each schematic with xschem into build/netlist/ | seconds |
| `make gds`, `make lef` | draws each cell into build/gds/ and writes its abstract into build/lef/ | seconds |
| `make extract` | `signoff extract` with wire resistance, into build/extracted/ | seconds |
| `make lib`, `make verilog` | characterises each cell at three corners into build/lib/central/, and writes the Verilog models | 72 s |
| `make views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, and writes doc/characterisation-central.md | seconds after `make lib` |
| `make block` | places and routes the central block into build/block/central/ | 48 s |
| `make block-buftree` | the same block with its clock tree built from isk_buf_4, into build/block/buftree/ (not in CI) | 76 s |
| `make signoff` | `signoff run signoff/central.toml` | 33 s |
| `make template`, `make benches` | rewrite cells/template.toml and benches/ from the kit and the netlists | seconds |
| `make study` | the whole P/N study | 16 min |
| `python -m inskew.match CELL` | the matched-edge search of a clock cell over corners and tree loads, and doc/match-CELL.md | 18 min (6 workers) |
| `python -m inskew.tree_loads` | the clock buffers' edges against load on the tree bench, and doc/tree-loads.md | 5 min (4 workers) |
| `python -m inskew.tree_duty --compare-sta --report` | the central block's clock tree at transistor level against OpenSTA at three corners, and doc/tree-duty-central.md | 101 s (3 workers) |
| `python -m inskew.buftree --report` | the isk_buf_4 and isk_clkbuf_4 trees side by side, from both benches' records, and doc/tree-duty-buftree.md | seconds |
| `python -m inskew.clock_edge --write` | reads the clock pad's edges from the kit's io Liberty and writes block/central/constraint.sdc | seconds |
| `python -m inskew.fidelity` | the Liberty's bilinear reading and its driver's edge against ngspice at points off the grid, and doc/liberty-fidelity.md | 15 min (8 workers) |
| `python -m inskew.clock_nets` | the central block's clock nets and OpenSTA's slews at the clock buffers | seconds |

The times come from clean clones on this project's 8-core machine: the rows down to `make signoff` are the step
times of the CI run at commit fe3e6e8 (doc/ci-times.md), where `make` is the build step. The study's time is that
of the run that doc/study/pn-ratio.md names (961 s with 8 workers), and the times of the rows below it are those of
the runs that their reports name. `make block-buftree`'s time is that of its build from commit c714e5d, which
doc/tree-duty-buftree.md reads.

Long steps print a line as each unit of work finishes, with a count and the time so far. `make block` prints
each ORFS stage as it ends. The flow's whole output goes to build/block/central/flow.log, and each stage's own
logs to build/block/central/logs/ihp-sg13g2/central/base/. When a stage fails, the last 40 lines of the flow
log are printed. signoff keeps each tool's script, command line and log in build/signoff/central/.

doc/ci-times.md records the time of every CI step, with the run that measured it.

## 11. Adding a cell

1. Add the cell's record to cells/cells.toml: its kind (inv or buf, which selects the generator), drive,
   ports in the order of the schematic's .subckt, output pin, Liberty function and footprint.
2. Add its widths to cells/sizing.toml, with a comment that names the run or reasoning that chose them. A
   clock cell also takes its load set and coarse grid in cells/match.toml, written before its search runs, and
   `python -m inskew.match CELL --write-sizing` then writes its row and its schematic's widths.
3. Draw xschem/CELL.sch and xschem/CELL.sym with those widths. `make netlists` exports the LVS reference, and
   a test holds its widths to the table. A cell with no schematic stops `make` with a message that names the
   missing file.
4. Run `make gds lef` and look at the layout. The generator refuses a width that the row cannot hold.
5. Add the cell to a signoff configuration: its name in [library] cells and a [[cell]] entry with its ports.
   `make extract lib verilog` then extracts and characterises it, and `make views` commits its views.
6. Run `make test`. Remove the cell's row from signoff/pending once it is signed off, and add a row for
   anything that is not met yet.
