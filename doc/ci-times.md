# CI times

Each step's time from `bash .ci/run` on a clean clone of main at commit ae783c4, with a copy of the
specification's files beside it (as CI has them) and an empty HOME, on this machine, 2026-12-23: once on all 8
cores and once limited to 2 cores with `taskset -c 0,1` (nproc then reads 2; the project's parallel ngspice runs
take their worker count from the process's CPU affinity, and `make block` gives ORFS NUM_CORES from nproc). Times
are the steps' own printed seconds (`ci step`, `step` lines). Both runs ended SIGNOFF PASS.

| step | 8 cores (s) | 2 cores (s) | serial (s) | parallel (core-s) |
|---|---|---|---|---|
| install (apt check, pip) | 3 | 3 | 3 | 0 |
| tool check | 0 | 0 | 0 | 0 |
| pytest (572 tests; the study's check set, the views tests and the block's tests apart) | 34 | 33 | 34 | 0 |
| study check set (tests/test_study_checkset.py, 10 tests) | 5 | 6 | 5 | 3 |
| build: netlists, gds, lef, extraction (signoff extract, RC) and Verilog | 6 | 6 | 6 | 0 |
| build: characterisation (`make lib`, 12 ngspice runs, 612 points) | 38 | 135 | 6 | 259 |
| views tests (tests/test_views.py, 5 plain-deck second simulations) | 6 | 6 | 6 | 0 |
| block: the central block, ORFS from Verilog to GDS (`make block`) | 43 | 69 | 34 | 69 |
| block tests (tests/block, 12 tests: clock tree, router, STA at three corners, pin phases) | 1 | 1 | 1 | 0 |
| signoff central (every check, routed included, with the three fault runs) | 38 | 69 | 28 | 83 |
| whole run (wall, the ci steps' sum) | 176 | 328 | 125 | 405 |

`make` alone on a clean clone at the same commit took 41 s on 8 cores (`/usr/bin/time make`).

Serial and parallel parts are solved from the two runs, taking the parallel work to spread evenly:
t8 = s + p / 8 and t2 = s + p / 2 give p = (t2 - t8) / 0.375 and s = t8 - p / 8, rounded to whole seconds
(a step of under a second reads as 0). Small steps differ by a second or two between the runs, which is as much
noise as cores, so their split is rough: where the 2-core run was the faster (install, the build's first line),
the parallel part is written as 0 and the serial part as the mean of the two. The build's first line is its step
time less characterisation's.

Against the runs at 91f5016 (206 s and 384 s), pytest grew from 512 to 572 tests (the user guide's
self-containment, the Makefile's message, the progress lines, the one-line errors of a garbled width, the reports'
run lines). The whole run read 30 s faster on 8 cores with the same work in the build, block and sign-off steps,
which is the machine's spread between runs: characterisation took 38 s against 45 s for the same 612 points. The
progress lines add no measurable time.

The block on its own: 43 s on 8 cores and 69 s on 2, so 34 s serial and 69 core-s parallel. The flow's steps that
run on one thread (synthesis, floorplan, placement's legaliser, the final report) hold it above a quarter of the
8-core time on 2 cores; its detailed router and global placement use the cores. `make block` now prints each
stage's end: on 8 cores synthesis ended at 3 s, floorplan 8 s, placement 15 s, CTS 18 s, routing 35 s and the
final stage 43 s.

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
(this file's earlier table); in the runs at 1a6a419 above it read 37.0 s on 8 cores and 138.5 s on 2, on the reworked
cells, whose serial time was not measured again.
On 8 cores the loss is the processes' unequal lengths: in that serial run a buffer's table took 31 to 35 s, an inv_4's 20 to 23 s,
an inv_1's 7 to 9 s (file times, to the second), so the longest runs start first (inskew.characterise orders them) and the tail is one buffer's
run; the characteriser keeps one process a cell and corner, so the table is not split further. On 2 cores the work
spreads evenly; the measured time lies under the ideal because single runs vary by several percent (an earlier
serial run of the same decks, before the leakage points also printed the input's current, took 253.9 s).

The full P/N study is not in CI: `make study` took 776 s on 8 cores with 8 workers at commit 44952dd, the run
that doc/study/pn-ratio.md names (237 ngspice runs, 3,769 transients); earlier runs took 851 s at 349a461 and 980 s
at 6d148a6, while a 3-worker CLKBUF search shared the cores. It was not run on 2 cores; at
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
| tests | built | 0.6 | 0.0 |
| study check set | built | 0.1 | 0.1 |
| cell build, extraction, characterisation | built (characterisation of the four central cells) | 0.2 | 4.3 |
| kit cells for the datasheets | not built | | |
| two blocks and the select block | the central block and its tests built; the library and select blocks not | 0.6 | 1.2 |
| structures and fill | not built | | |
| views tests (second simulations of the Liberty) | built | 0.1 | 0.0 |
| signoff central | built, routed included | 0.5 | 1.4 |
| signoff library, structures, chip | not built | | |
| **total now** | | **2.1** | **6.8** |

Now: serial + parallel / 2 = 5.5 minutes, against 60 (the 2-core run above took 328 s, 5.5 minutes). The totals are
the whole run's split (125 s and 405 core-s), not the sum of the rounded rows.
