# CI times

Each step's time from `bash .ci/run` on a clean clone of main at commit f4c03bb, with a copy of the
specification's files beside it (as CI has them) and an empty HOME, on this machine, 2026-12-23: once on all 8
cores and then once limited to 2 cores with `taskset -c 0,1` (nproc then reads 2; the project's parallel ngspice runs
take their worker count from the process's CPU affinity, and `make block` gives ORFS NUM_CORES from nproc). Times
are the steps' own printed seconds (`ci step`, `step` lines). Both runs ended SIGNOFF PASS.

| step | 8 cores (s) | 2 cores (s) | serial (s) | parallel (core-s) |
|---|---|---|---|---|
| install (apt check, pip) | 4 | 4 | 4 | 0 |
| tool check | 0 | 0 | 0 | 0 |
| pytest (714 tests; the study's check set, the views tests and the block's tests apart) | 54 | 54 | 54 | 0 |
| study check set (tests/test_study_checkset.py, 10 tests) | 7 | 6 | 7 | 0 |
| build: netlists, gds, lef, extraction (signoff extract, RC) and Verilog | 7 | 7 | 7 | 0 |
| build: characterisation (`make lib`, 12 ngspice runs, 612 points) | 49 | 130 | 22 | 216 |
| views tests (tests/test_views.py, 5 plain-deck second simulations) | 7 | 7 | 7 | 0 |
| block: the central block, ORFS from Verilog to GDS (`make block`) | 48 | 70 | 41 | 59 |
| block tests (tests/block, 13 tests: clock tree, leaf loads, router, STA at three corners, pin phases) | 3 | 4 | 3 | 3 |
| signoff central (every check, routed included, with the three fault runs) | 31 | 83 | 14 | 139 |
| whole run (wall, the ci steps' sum) | 210 | 365 | 158 | 413 |

The runs before, at 1339be7, took 203 s on 8 cores and 359 s on 2 (151 s serial and 416 core-s parallel). Since then
pytest has gained the missing-kit tests (29, which start each command that reads the kit once with an empty kit)
and the tests of the search on recorded fakes, and lost the FO4-only search's tests: 691 tests took 45 s, 714 take
54 s. The other steps moved by no more than the spread between runs.

`make` alone on a clean clone took 41 s on 8 cores at commit ae783c4 (`/usr/bin/time make`), and was not timed alone again.

Serial and parallel parts are solved from the two runs, taking the parallel work to spread evenly:
t8 = s + p / 8 and t2 = s + p / 2 give p = (t2 - t8) / 0.375 and s = t8 - p / 8, rounded to whole seconds
(a step of under a second reads as 0). Small steps differ by a second or two between the runs, which is as much
noise as cores, so their split is rough: where the 2-core run was the faster (the study check set),
the parallel part is written as 0 and the serial part as the mean of the two. The build's first line is its step
time less characterisation's.

The block on its own: 48 s on 8 cores and 70 s on 2, so 41 s serial and 59 core-s parallel. The flow's steps that
run on one thread (synthesis, floorplan, placement's legaliser, the final report) hold it above a quarter of the
8-core time on 2 cores; its detailed router and global placement use the cores. `make block` prints each stage's
end: on 8 cores synthesis ended at 4 s, floorplan 10 s, placement 18 s, CTS 21 s, routing 38 s and the final stage
48 s.

## Characterisation against its ideal

One ngspice process a cell and corner runs that cell's whole 7 x 7 table (user guide, section 7): 12 processes,
49 transients and 2 operating points each. Run one after another on one core (`taskset -c 7 python -m
inskew.characterise --workers 1` in the 8-core CI clone at f6d373e), the 12 took 276.4 s: 0.452 s a point.
The ideal is one transient's time times the runs over the cores: 276.4 s / cores.

| cores | ideal (s) | measured (s) | over the ideal |
|---|---|---|---|
| 8 | 34.6 | 44.4 | +28 % |
| 2 | 138.2 | 133.0 | -4 % |

Measured: the characteriser's own figure (`characterise: 12 runs, 612 points in N s`) in the two CI runs at f6d373e
(this file's earlier table); in the runs at f4c03bb above it read 47.8 s on 8 cores and 129.0 s on 2, on the reworked
cells, whose serial time was not measured again.
On 8 cores the loss is the processes' unequal lengths: in that serial run a buffer's table took 31 to 35 s, an inv_4's 20 to 23 s,
an inv_1's 7 to 9 s (file times, to the second), so the longest runs start first (inskew.characterise orders them) and the tail is one buffer's
run; the characteriser keeps one process a cell and corner, so the table is not split further. On 2 cores the work
spreads evenly; the measured time lies under the ideal because single runs vary by several percent (an earlier
serial run of the same decks, before the leakage points also printed the input's current, took 253.9 s).

### On the index rule

Since commit 60c8052 each process runs a 10 x 10 table (user guide, section 7): 100 transients a cell and corner,
1224 points in all against 612. `bash .ci/run` ran again on two clean clones of main at commit fe3e6e8, with the
specification's files beside them and an empty HOME, on 2026-12-23: once on all 8 cores and once under
`taskset -c 0,1`. Both ended SIGNOFF PASS. The split is solved as above.

| step | 8 cores (s) | 2 cores (s) | serial (s) | parallel (core-s) |
|---|---|---|---|---|
| install (apt check, pip) | 3 | 4 | 4 | 0 |
| tool check | 0 | 0 | 0 | 0 |
| pytest (743 tests) | 47 | 48 | 48 | 0 |
| study check set (10 tests) | 5 | 6 | 6 | 0 |
| build: netlists, gds, lef, extraction and Verilog | 6 | 6 | 6 | 0 |
| build: characterisation (`make lib`, 12 ngspice runs, 1224 points) | 72 | 239 | 16 | 445 |
| views tests (tests/test_views.py, 7 tests) | 10 | 10 | 10 | 0 |
| block (`make block`) | 48 | 67 | 42 | 51 |
| block tests (13 tests) | 3 | 3 | 3 | 0 |
| signoff central (every check, with the three fault runs) | 33 | 65 | 22 | 85 |
| whole run (wall, the ci steps' sum) | 227 | 448 | 157 | 589 |

Characterisation is the step that grew: 72 s on 8 cores against 49 s at f4c03bb, and 239 s on 2 cores against
130 s. Its own figure in the 8-core run was `characterise: 12 runs, 1224 points in 70.9 s`; `make lib` alone at
60c8052 gave 72.1 s (doc/characterisation-central.md). Twice the points cost about 1.5 times the time on 8 cores,
because the short inverter runs still fill the cores while the buffers' runs finish, and 1.8 times on 2 cores,
where the work spreads evenly. The test step took 224 s on 8 cores and 444 s on 2, against 210 and 365 s at
f4c03bb; the budget's 2-core time stays under 8 minutes.

The Liberty fidelity study (`python -m inskew.fidelity`, doc/liberty-fidelity.md) is not in CI: its run is named
in its report.

The full P/N study is not in CI: `make study` took 961 s on 8 cores with 8 workers at commit f138480, the run
that doc/study/pn-ratio.md names (237 ngspice runs, 3,769 transients); earlier runs took 776 s at 44952dd, 851 s at
349a461 and 980 s at 6d148a6. The matched-edge search of isk_clkbuf_4 is not in CI either: 1086 s on 6 workers
(doc/match-isk_clkbuf_4.md). It was not run on 2 cores; at
its transient count that would be about four times the 8-core time (an estimate, not a run).

## The CI budget, as serial plus parallel

The design rule was 30 minutes on 8 cores. Case 3 of the second review (doc/design_review.rst)
showed that it does not keep 2 cores under 60 minutes: with s serial and p parallel minutes on 8
cores, 2 cores take s + 4p. The budget is therefore kept here as serial minutes plus parallel core-minutes,
and the rule every change holds is serial + parallel / 2 under 60 minutes (the time on 2 cores), with CI also
timed on 2 cores.

| item | state | serial (min) | parallel (core-min) |
|---|---|---|---|
| installs | built | 0.1 | 0.0 |
| tests | built | 0.9 | 0.0 |
| study check set | built | 0.1 | 0.0 |
| cell build, extraction, characterisation | built (characterisation of the four central cells) | 0.5 | 3.6 |
| kit cells for the datasheets | not built | | |
| two blocks and the select block | the central block and its tests built; the library and select blocks not | 0.7 | 1.0 |
| structures and fill | not built | | |
| views tests (second simulations of the Liberty) | built | 0.1 | 0.0 |
| signoff central | built, routed included | 0.2 | 2.3 |
| signoff library, structures, chip | not built | | |
| **total now** | | **2.6** | **6.9** |

Now: serial + parallel / 2 = 6.1 minutes, against 60 (the 2-core run above took 365 s, 6.1 minutes). The totals are
the whole run's split (158 s and 413 core-s), not the sum of the rounded rows.
