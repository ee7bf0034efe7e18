# CI times

Each step's time from `bash .ci/run` on a clean clone of main at commit b4f4dc9, with a copy of shared/ beside it
(as CI has it) and an empty HOME, on this machine, 2026-12-22: once on all 8 cores and once limited to 2 cores
with `taskset -c 0,1` (nproc then reads 2, so signoff sees 2 cores; Python's os.cpu_count still reads 8, so the
tests' parallel ngspice runs start up to 8 threads on the 2 cores). Times are the steps' own printed seconds
(`ci step`, `step` lines).

| step | 8 cores (s) | 2 cores (s) | serial (s) | parallel (core-s) |
|---|---|---|---|---|
| install (apt check, pip) | 5 | 3 | 5 | 0 |
| tool check | 0 | 0 | 0 | 0 |
| pytest (252 tests, the study's check set apart) | 23 | 19 | 23 | 0 |
| study check set (tests/test_study_checkset.py, 10 tests: strength ratio, the recommendation point, three grid points) | 4 | 5 | 4 | 3 |
| build: netlists, gds, lef | 3 | 3 | 3 | 0 |
| signoff central (drc, abutment, lvs, pex, lef, original, rebuilt, spec, faults, lock) | 16 | 22 | 14 | 16 |
| whole run (wall, the ci steps' sum) | 51 | 52 | | |

Serial and parallel parts are solved from the two runs, taking the parallel work to spread evenly:
t8 = s + p / 8 and t2 = s + p / 2 give p = (t2 - t8) / 0.375 and s = t8 - p / 8, rounded to whole seconds
(a step of under a second reads as 0). Where the 2-core run was the faster one (install, pytest), the readings
differ by noise, not by cores: p is taken as 0 and s as the slower reading.

The full P/N study is not in CI (architecture, section 9): `make study` took 851 s on 8 cores with 8 workers
(run at commit 349a461, 237 ngspice runs, 3,769 transients) and 980 s at commit 6d148a6, the run that
docs/study/pn-ratio.md names, while a 3-worker CLKBUF search shared the cores. It was not run on 2 cores; at
its transient count that would be about four times the 8-core time (an estimate, not a run).

## The plan's budget, as serial plus parallel

The plan's design rule (architecture, section 9) was 30 minutes on 8 cores. The second review of the plan
(case 3) showed that it does not keep 2 cores under 60 minutes: with s serial and p parallel minutes on 8
cores, 2 cores take s + 4p. The budget is therefore kept here as serial minutes plus parallel core-minutes,
and the rule every issue holds is serial + parallel / 2 under 60 minutes (the time on 2 cores), with each
issue's CI also timed on 2 cores.

| item (plan, section 9) | state | serial (min) | parallel (core-min) |
|---|---|---|---|
| installs | built | 0.1 | 0 |
| tests | built | 0.4 | 0 |
| study check set | built | 0.1 | 0.1 |
| cell build, extraction, characterisation | build only (characterisation is step 3) | 0.1 | 0 |
| kit cells for the datasheets | not built (step 6) | | |
| two blocks and the select block | not built (steps 4, 5, 9) | | |
| structures and fill | not built (steps 7 to 9) | | |
| signoff central | built (no Liberty, no block yet) | 0.2 | 0.3 |
| signoff library, structures, chip | not built (steps 5, 7, 9) | | |
| **total now** | | **0.9** | **0.4** |

Now: serial + parallel / 2 = 1.1 minutes, against 60.
