# isk_clkbuf_4 FO4 search

Run: 2026-12-22 (UTC), `python -m inskew.clkbuf_search --write-sizing`, corner tt (mos_tt), 1.2 V, 25 C, ngspice-45, 24 runs (22 search points and 2 comparison runs) on 4 workers, 33 s wall time.

Bench: the FO4 bench of the Inskew architecture, section 1, self-driven: every stage of the chain, its loads and their terminal copies are the candidate cell itself; delays 50 % to 50 % named by the output edge, slews 20 % to 80 % at the kit Liberty's thresholds; schematic netlists (sg13_lv_nmos, sg13_lv_pmos, l 0.13 um, w the total of ng fingers). Schematic level only: the extracted cell will read differently, and the acceptance figure is taken on the extracted netlist (Inskew architecture, section 6).

Sizes: the stage totals are the kit sg13g2_buf_4's, read from its netlist: first stage 2.42 um over 2 fingers, output stage 7.44 um over 4 fingers. Finger widths are on the 10 nm grid, NMOS finger at most 1.04 um, PMOS finger at most 1.24 um, so beta2 is at most 2.00.

Search: phase 1 sets one ratio for both stages, 1.2 to 2.0 in steps of 0.1; phase 2 keeps the first stage of the 2 best phase-1 points and runs every output-stage finger width on the grid whose ratio is within 0.25 of that point's. Chosen: least |mismatch|. Ratios in the tables are the realised Wp/Wn.

## Points run

| run | phase | beta1 (Wp/Wn) | beta2 (Wp/Wn) | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1_b1.20 | 1: common ratio | 1.20 | 1.19 | 1.10 | 1.32 | 3.40 | 4.04 | 69.98 | 76.72 | 73.35 | -9.19 | 26.7 | 24.3 |
| p1_b1.30 | 1: common ratio | 1.28 | 1.30 | 1.06 | 1.36 | 3.24 | 4.20 | 70.05 | 76.44 | 73.24 | -8.74 | 26.2 | 24.5 |
| p1_b1.40 | 1: common ratio | 1.42 | 1.38 | 1.00 | 1.42 | 3.12 | 4.32 | 71.36 | 75.24 | 73.30 | -5.29 | 26.2 | 24.4 |
| p1_b1.50 | 1: common ratio | 1.52 | 1.51 | 0.96 | 1.46 | 2.96 | 4.48 | 71.79 | 75.29 | 73.54 | -4.76 | 25.9 | 24.7 |
| p1_b1.60 | 1: common ratio | 1.57 | 1.58 | 0.94 | 1.48 | 2.88 | 4.56 | 72.05 | 75.38 | 73.71 | -4.51 | 25.8 | 24.9 |
| p1_b1.70 | 1: common ratio | 1.69 | 1.70 | 0.90 | 1.52 | 2.76 | 4.68 | 73.00 | 75.27 | 74.13 | -3.06 | 25.8 | 25.1 |
| p1_b1.80 | 1: common ratio | 1.81 | 1.82 | 0.86 | 1.56 | 2.64 | 4.80 | 74.10 | 75.28 | 74.69 | -1.59 | 25.8 | 25.4 |
| p1_b1.90 | 1: common ratio | 1.88 | 1.91 | 0.84 | 1.58 | 2.56 | 4.88 | 74.57 | 75.58 | 75.07 | -1.34 | 25.8 | 25.8 |
| p1_b2.00 | 1: common ratio | 2.02 | 2.00 | 0.80 | 1.62 | 2.48 | 4.96 | 76.19 | 75.32 | 75.76 | +1.14 | 26.1 | 25.9 |
| p2_b2.02_wn2_2.52 | 2: stage 2 alone | 2.02 | 1.95 | 0.80 | 1.62 | 2.52 | 4.92 | 76.46 | 74.84 | 75.65 | +2.15 | 26.2 | 25.7 |
| p2_b2.02_wn2_2.56 | 2: stage 2 alone | 2.02 | 1.91 | 0.80 | 1.62 | 2.56 | 4.88 | 76.75 | 74.37 | 75.56 | +3.15 | 26.3 | 25.5 |
| p2_b2.02_wn2_2.60 | 2: stage 2 alone | 2.02 | 1.86 | 0.80 | 1.62 | 2.60 | 4.84 | 77.03 | 73.91 | 75.47 | +4.13 | 26.4 | 25.3 |
| p2_b2.02_wn2_2.64 | 2: stage 2 alone | 2.02 | 1.82 | 0.80 | 1.62 | 2.64 | 4.80 | 77.31 | 73.46 | 75.39 | +5.11 | 26.6 | 25.1 |
| p2_b2.02_wn2_2.68 | 2: stage 2 alone | 2.02 | 1.78 | 0.80 | 1.62 | 2.68 | 4.76 | 77.60 | 73.02 | 75.31 | +6.08 | 26.7 | 24.8 |
| p2_b1.88_wn2_2.48 | 2: stage 2 alone | 1.88 | 2.00 | 0.84 | 1.58 | 2.48 | 4.96 | 74.02 | 76.54 | 75.28 | -3.34 | 25.6 | 26.2 |
| p2_b1.88_wn2_2.52 | 2: stage 2 alone | 1.88 | 1.95 | 0.84 | 1.58 | 2.52 | 4.92 | 74.29 | 76.05 | 75.17 | -2.34 | 25.7 | 26.0 |
| p2_b1.88_wn2_2.60 | 2: stage 2 alone | 1.88 | 1.86 | 0.84 | 1.58 | 2.60 | 4.84 | 74.85 | 75.11 | 74.98 | -0.35 | 25.9 | 25.5 |
| p2_b1.88_wn2_2.64 | 2: stage 2 alone | 1.88 | 1.82 | 0.84 | 1.58 | 2.64 | 4.80 | 75.13 | 74.66 | 74.89 | +0.62 | 26.1 | 25.3 |
| p2_b1.88_wn2_2.68 | 2: stage 2 alone | 1.88 | 1.78 | 0.84 | 1.58 | 2.68 | 4.76 | 75.41 | 74.22 | 74.82 | +1.59 | 26.2 | 25.1 |
| p2_b1.88_wn2_2.72 | 2: stage 2 alone | 1.88 | 1.74 | 0.84 | 1.58 | 2.72 | 4.72 | 75.70 | 73.79 | 74.75 | +2.56 | 26.3 | 24.9 |
| p2_b1.88_wn2_2.76 | 2: stage 2 alone | 1.88 | 1.70 | 0.84 | 1.58 | 2.76 | 4.68 | 75.99 | 73.37 | 74.68 | +3.51 | 26.4 | 24.7 |
| p2_b1.88_wn2_2.80 | 2: stage 2 alone | 1.88 | 1.66 | 0.84 | 1.58 | 2.80 | 4.64 | 76.29 | 72.97 | 74.63 | +4.46 | 26.6 | 24.5 |

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta2 (Wp/Wn) | average (ps) | mismatch (%) |
|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 | 2 | 0.84 | 1.58 | 4 | 2.60 | 4.84 | 1.86 | 74.98 | -0.35 |

## The same bench, other buffers

| cell | netlist | average (ps) | mismatch (%) | t_LH (ps) | t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 (chosen) | schematic from the chosen sizes | 74.98 | -0.35 | 74.85 | 75.11 | 25.9 | 25.5 |
| isk_buf_4 | schematic from its sizing row (provisional) | 73.30 | -5.29 | 71.36 | 75.24 | 26.2 | 24.4 |
| sg13g2_buf_4 | kit schematic netlist, by .include | 76.71 | +17.45 | 83.41 | 70.02 | 28.5 | 23.7 |

Kit sg13g2_buf_4: the plan's steering reading on this bench is 70.5 ps average, +16 % mismatch; this run reads 76.7 ps (+8.8 % against it), +17.4 % (+1.4 points). The chosen isk_clkbuf_4: -0.35 % at 75.0 ps, -2.3 % in average delay against the kit cell.
