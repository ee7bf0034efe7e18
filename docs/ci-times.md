# CI times

Each step's time from `bash .ci/run` on a clean clone of main (commit 0d2a3df) with an empty HOME, on this
machine, 2026-12-22: once on all 8 cores and once limited to 2 cores with `taskset -c 0,1` (nproc then reads 2,
so signoff and the tests see 2 cores). Times are the steps' own printed seconds (`ci step`, `step` lines).

| step | 8 cores (s) | 2 cores (s) | serial (s) | parallel (core-s) |
|---|---|---|---|---|
| install (apt check, pip) | 4 | 3 | 3 | 0 |
| tool check | 0 | 0 | 0 | 0 |
| pytest (191 tests) | 14 | 16 | 13 | 5 |
| build: netlists, gds, lef | 2 | 3 | 2 | 3 |
| signoff central (drc, abutment, lvs, pex, lef, original, rebuilt, spec, faults) | 16 | 28 | 12 | 32 |
| whole run (wall) | 36 | 50 | | |

A later run of `bash .ci/run` on a clean clone at commit ef7a839 (its changes since 0d2a3df are comments,
a Makefile line and a test comment), in the machine's own environment with an empty HOME on 8 cores, took
37 s: install 4, tools 0, test 33 (pytest 191 passed in 14.6).

Serial and parallel parts are solved from the two runs, taking the parallel work to spread evenly:
t8 = s + p / 8 and t2 = s + p / 2 give p = (t2 - t8) / 0.375 and s = t8 - p / 8, rounded to whole seconds
(a step of under a second reads as 0).

## The plan's budget, as serial plus parallel

The plan's design rule (architecture, section 9) was 30 minutes on 8 cores. The second review of the plan
(case 3) showed that it does not keep 2 cores under 60 minutes: with s serial and p parallel minutes on 8
cores, 2 cores take s + 4p. The budget is therefore kept here as serial minutes plus parallel core-minutes,
and the rule every issue holds is serial + parallel / 2 under 60 minutes (the time on 2 cores), with each
issue's CI also timed on 2 cores.

| item (plan, section 9) | state | serial (min) | parallel (core-min) |
|---|---|---|---|
| installs | built | 0.1 | 0 |
| tests | built | 0.2 | 0.1 |
| study check set | not built (step 2) | | |
| cell build, extraction, characterisation | build only (characterisation is step 3) | 0.0 | 0.1 |
| kit cells for the datasheets | not built (step 6) | | |
| two blocks and the select block | not built (steps 4, 5, 9) | | |
| structures and fill | not built (steps 7 to 9) | | |
| signoff central | built (no Liberty, no block yet) | 0.2 | 0.5 |
| signoff library, structures, chip | not built (steps 5, 7, 9) | | |
| **total now** | | **0.5** | **0.7** |

Now: serial + parallel / 2 = 0.9 minutes, against 60.
