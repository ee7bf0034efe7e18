# isk_clkbuf_4 FO4 search, extracted netlists, three corners

Run: 2026-12-22 (UTC), `python -m inskew.clkbuf_search --extracted --workers 4 --write-sizing`, corners tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C, ngspice-45, 93 runs (30 grid candidates, the kit cell at 3 corners each) after 31 extractions, on 4 workers, 315 s wall time.

Bench: the self-driven FO4 bench of docs/clkbuf-search.md (inskew.fo4.deck: every stage, load and terminal copy is the candidate cell; delays 50 % to 50 % named by the output edge, slews 20 % to 80 %), here on the netlist that `signoff extract` writes from the layout drawn by inskew.layout.buffer (inskew.extract: one folder and one extraction a candidate). The kit sg13g2_buf_4 is extracted by the same command from the kit's own layout. Corners from signoff/central.limits.toml: tt 1.2 V 25 C (mos_tt), ss 1.08 V 125 C (mos_ss), ff 1.32 V -40 C (mos_ff).

Sizes: the stage totals are the kit sg13g2_buf_4's, read from its netlist: first stage 2.42 um over 2 fingers, output stage 7.44 um over 4 fingers. Grid: first-stage NMOS finger 0.53 to 0.58 um, output-stage NMOS finger 0.92 to 0.96 um, in 10 nm steps (30 candidates); each PMOS finger takes the rest of its stage's finger total. 0.62 um is the least output-stage NMOS finger (PMOS finger 1.24 um, the row's widest).

The grid lies well below the schematic search's ratios (docs/clkbuf-search.md: first-stage NMOS finger 0.42 um, output stage 0.65 um): on the extracted netlist the spread of the mismatch over the corners narrows as both stages' ratios fall, so the least worst-corner point lies at lower ratios. Earlier runs of this search the same day (not kept) found their best point in the corner of a grid around that row (0.44, 0.68 um), and then at an output-stage NMOS finger of 0.98 um, which the kit's DRC refused (pSD.j: the gate 0.28 um from the ptap's pSD); the row's NMOS limit now holds pSD.j, so the output-stage finger ends at the row's 0.96 um.

Chosen: least worst-corner |mismatch| among the candidates whose tt mismatch is within the specification's -5 to 5 %; ties go to the least tt average delay, then to the first. Ratios are the realised Wp/Wn; widths are totals over the fingers.

## Candidates

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_wn1_1.06_wn2_3.68 | 1.06 | 1.36 | 3.68 | 3.76 | 1.28 | 1.02 | +3.20 | +4.84 | +4.41 | 4.84 | 76.80 |
| x_wn1_1.06_wn2_3.72 | 1.06 | 1.36 | 3.72 | 3.72 | 1.28 | 1.00 | +4.11 | +5.74 | +5.31 | 5.74 | 76.92 |
| x_wn1_1.06_wn2_3.76 | 1.06 | 1.36 | 3.76 | 3.68 | 1.28 | 0.98 | +5.02 | +6.64 | +6.22 | 6.64 | 77.05 |
| x_wn1_1.06_wn2_3.80 | 1.06 | 1.36 | 3.80 | 3.64 | 1.28 | 0.96 | +5.92 | +7.55 | +7.13 | 7.55 | 77.18 |
| x_wn1_1.06_wn2_3.84 | 1.06 | 1.36 | 3.84 | 3.60 | 1.28 | 0.94 | +6.83 | +8.46 | +8.05 | 8.46 | 77.32 |
| x_wn1_1.08_wn2_3.68 | 1.08 | 1.34 | 3.68 | 3.76 | 1.24 | 1.02 | +1.25 | +2.82 | +2.48 | 2.82 | 76.85 |
| x_wn1_1.08_wn2_3.72 | 1.08 | 1.34 | 3.72 | 3.72 | 1.24 | 1.00 | +2.16 | +3.72 | +3.39 | 3.72 | 76.97 |
| x_wn1_1.08_wn2_3.76 | 1.08 | 1.34 | 3.76 | 3.68 | 1.24 | 0.98 | +3.07 | +4.63 | +4.32 | 4.63 | 77.09 |
| x_wn1_1.08_wn2_3.80 | 1.08 | 1.34 | 3.80 | 3.64 | 1.24 | 0.96 | +3.97 | +5.54 | +5.21 | 5.54 | 77.22 |
| x_wn1_1.08_wn2_3.84 | 1.08 | 1.34 | 3.84 | 3.60 | 1.24 | 0.94 | +4.89 | +6.45 | +6.13 | 6.45 | 77.36 |
| x_wn1_1.10_wn2_3.68 | 1.10 | 1.32 | 3.68 | 3.76 | 1.20 | 1.02 | -0.69 | +0.81 | +0.58 | 0.81 | 76.91 |
| x_wn1_1.10_wn2_3.72 | 1.10 | 1.32 | 3.72 | 3.72 | 1.20 | 1.00 | +0.21 | +1.72 | +1.48 | 1.72 | 77.03 |
| x_wn1_1.10_wn2_3.76 | 1.10 | 1.32 | 3.76 | 3.68 | 1.20 | 0.98 | +1.12 | +2.63 | +2.38 | 2.63 | 77.16 |
| x_wn1_1.10_wn2_3.80 | 1.10 | 1.32 | 3.80 | 3.64 | 1.20 | 0.96 | +2.04 | +3.53 | +3.31 | 3.53 | 77.29 |
| x_wn1_1.10_wn2_3.84 | 1.10 | 1.32 | 3.84 | 3.60 | 1.20 | 0.94 | +2.95 | +4.45 | +4.24 | 4.45 | 77.42 |
| x_wn1_1.12_wn2_3.68 | 1.12 | 1.30 | 3.68 | 3.76 | 1.16 | 1.02 | -2.64 | -1.19 | -1.34 | 2.64 | 77.00 |
| x_wn1_1.12_wn2_3.72 | 1.12 | 1.30 | 3.72 | 3.72 | 1.16 | 1.00 | -1.73 | -0.28 | -0.44 | 1.73 | 77.12 |
| x_wn1_1.12_wn2_3.76 | 1.12 | 1.30 | 3.76 | 3.68 | 1.16 | 0.98 | -0.81 | +0.63 | +0.50 | 0.81 | 77.25 |
| x_wn1_1.12_wn2_3.80 | 1.12 | 1.30 | 3.80 | 3.64 | 1.16 | 0.96 | +0.09 | +1.54 | +1.40 | 1.54 | 77.37 |
| x_wn1_1.12_wn2_3.84 | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | +1.02 | +2.45 | +2.30 | 2.45 | 77.51 |
| x_wn1_1.14_wn2_3.68 | 1.14 | 1.28 | 3.68 | 3.76 | 1.12 | 1.02 | -4.58 | -3.19 | -3.26 | 4.58 | 77.12 |
| x_wn1_1.14_wn2_3.72 | 1.14 | 1.28 | 3.72 | 3.72 | 1.12 | 1.00 | -3.66 | -2.28 | -2.34 | 3.66 | 77.23 |
| x_wn1_1.14_wn2_3.76 | 1.14 | 1.28 | 3.76 | 3.68 | 1.12 | 0.98 | -2.75 | -1.37 | -1.42 | 2.75 | 77.35 |
| x_wn1_1.14_wn2_3.80 | 1.14 | 1.28 | 3.80 | 3.64 | 1.12 | 0.96 | -1.84 | -0.46 | -0.51 | 1.84 | 77.48 |
| x_wn1_1.14_wn2_3.84 | 1.14 | 1.28 | 3.84 | 3.60 | 1.12 | 0.94 | -0.92 | +0.46 | +0.42 | 0.92 | 77.61 |
| x_wn1_1.16_wn2_3.68 | 1.16 | 1.26 | 3.68 | 3.76 | 1.09 | 1.02 | -6.50 | -5.18 | -5.15 | 6.50 | 77.25 |
| x_wn1_1.16_wn2_3.72 | 1.16 | 1.26 | 3.72 | 3.72 | 1.09 | 1.00 | -5.60 | -4.27 | -4.22 | 5.60 | 77.35 |
| x_wn1_1.16_wn2_3.76 | 1.16 | 1.26 | 3.76 | 3.68 | 1.09 | 0.98 | -4.68 | -3.36 | -3.34 | 4.68 | 77.48 |
| x_wn1_1.16_wn2_3.80 | 1.16 | 1.26 | 3.80 | 3.64 | 1.09 | 0.96 | -3.76 | -2.45 | -2.41 | 3.76 | 77.61 |
| x_wn1_1.16_wn2_3.84 | 1.16 | 1.26 | 3.84 | 3.60 | 1.09 | 0.94 | -2.85 | -1.53 | -1.50 | 2.85 | 77.74 |

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | worst \|mismatch\| (%) |
|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 | 2 | 1.12 | 1.30 | 4 | 3.76 | 3.68 | 1.16 | 0.98 | 0.81 |

Run x_wn1_1.12_wn2_3.76. First-stage NMOS finger 0.56 um: inside the grid; output-stage NMOS finger 0.94 um: inside the grid. Its tt mismatch, -0.81 %, is within the specification's -5 to 5 %.

## Against the row before this run and the kit cell

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 (chosen, x_wn1_1.12_wn2_3.76) | 1.12 | 1.30 | 3.76 | 3.68 | 1.16 | 0.98 | -0.81 | +0.63 | +0.50 | 0.81 | 77.25 |
| isk_clkbuf_4 (row before this run, x_wn1_1.12_wn2_3.84) | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | +1.02 | +2.45 | +2.30 | 2.45 | 77.51 |
| sg13g2_buf_4 (kit layout) | | | | | | | +17.86 | +19.51 | +19.66 | 19.66 | 74.88 |

## Each candidate at each corner

### x_wn1_1.06_wn2_3.68: wn1 1.06 um, wp1 1.36 um, wn2 3.68 um, wp2 3.76 um; beta1 1.28, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.03 | 75.57 | 76.80 | +3.20 | 31.2 | 24.9 |
| ss | 125.01 | 119.10 | 122.06 | +4.84 | 47.2 | 38.6 |
| ff | 51.21 | 49.00 | 50.10 | +4.41 | 21.5 | 17.1 |

### x_wn1_1.06_wn2_3.72: wn1 1.06 um, wp1 1.36 um, wn2 3.72 um, wp2 3.72 um; beta1 1.28, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.50 | 75.34 | 76.92 | +4.11 | 31.5 | 24.8 |
| ss | 125.74 | 118.73 | 122.24 | +5.74 | 47.6 | 38.4 |
| ff | 51.51 | 48.84 | 50.17 | +5.31 | 21.8 | 17.0 |

### x_wn1_1.06_wn2_3.76: wn1 1.06 um, wp1 1.36 um, wn2 3.76 um, wp2 3.68 um; beta1 1.28, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.99 | 75.12 | 77.05 | +5.02 | 31.8 | 24.7 |
| ss | 126.49 | 118.36 | 122.43 | +6.64 | 48.1 | 38.3 |
| ff | 51.81 | 48.69 | 50.25 | +6.22 | 22.0 | 17.0 |

### x_wn1_1.06_wn2_3.80: wn1 1.06 um, wp1 1.36 um, wn2 3.80 um, wp2 3.64 um; beta1 1.28, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 79.46 | 74.90 | 77.18 | +5.92 | 32.1 | 24.6 |
| ss | 127.26 | 118.00 | 122.63 | +7.55 | 48.5 | 38.1 |
| ff | 52.13 | 48.54 | 50.33 | +7.13 | 22.1 | 16.9 |

### x_wn1_1.06_wn2_3.84: wn1 1.06 um, wp1 1.36 um, wn2 3.84 um, wp2 3.60 um; beta1 1.28, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 79.96 | 74.68 | 77.32 | +6.83 | 32.4 | 24.5 |
| ss | 128.03 | 117.65 | 122.84 | +8.46 | 48.9 | 37.9 |
| ff | 52.45 | 48.39 | 50.42 | +8.05 | 22.3 | 16.8 |

### x_wn1_1.08_wn2_3.68: wn1 1.08 um, wp1 1.34 um, wn2 3.68 um, wp2 3.76 um; beta1 1.24, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.33 | 76.37 | 76.85 | +1.25 | 31.2 | 25.1 |
| ss | 123.81 | 120.36 | 122.08 | +2.82 | 47.1 | 38.9 |
| ff | 50.74 | 49.50 | 50.12 | +2.48 | 21.5 | 17.3 |

### x_wn1_1.08_wn2_3.72: wn1 1.08 um, wp1 1.34 um, wn2 3.72 um, wp2 3.72 um; beta1 1.24, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.80 | 76.14 | 76.97 | +2.16 | 31.4 | 25.0 |
| ss | 124.54 | 119.98 | 122.26 | +3.72 | 47.5 | 38.7 |
| ff | 51.04 | 49.34 | 50.19 | +3.39 | 21.7 | 17.2 |

### x_wn1_1.08_wn2_3.76: wn1 1.08 um, wp1 1.34 um, wn2 3.76 um, wp2 3.68 um; beta1 1.24, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.27 | 75.91 | 77.09 | +3.07 | 31.7 | 24.9 |
| ss | 125.29 | 119.61 | 122.45 | +4.63 | 47.9 | 38.6 |
| ff | 51.36 | 49.19 | 50.27 | +4.32 | 21.8 | 17.1 |

### x_wn1_1.08_wn2_3.80: wn1 1.08 um, wp1 1.34 um, wn2 3.80 um, wp2 3.64 um; beta1 1.24, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.75 | 75.69 | 77.22 | +3.97 | 32.0 | 24.8 |
| ss | 126.05 | 119.25 | 122.65 | +5.54 | 48.3 | 38.4 |
| ff | 51.66 | 49.04 | 50.35 | +5.21 | 22.1 | 17.0 |

### x_wn1_1.08_wn2_3.84: wn1 1.08 um, wp1 1.34 um, wn2 3.84 um, wp2 3.60 um; beta1 1.24, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 79.26 | 75.47 | 77.36 | +4.89 | 32.3 | 24.7 |
| ss | 126.82 | 118.90 | 122.86 | +6.45 | 48.7 | 38.3 |
| ff | 51.98 | 48.89 | 50.44 | +6.13 | 22.3 | 16.9 |

### x_wn1_1.10_wn2_3.68: wn1 1.10 um, wp1 1.32 um, wn2 3.68 um, wp2 3.76 um; beta1 1.20, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.65 | 77.18 | 76.91 | -0.69 | 31.1 | 25.3 |
| ss | 122.65 | 121.66 | 122.15 | +0.81 | 46.9 | 39.2 |
| ff | 50.30 | 50.01 | 50.15 | +0.58 | 21.4 | 17.4 |

### x_wn1_1.10_wn2_3.72: wn1 1.10 um, wp1 1.32 um, wn2 3.72 um, wp2 3.72 um; beta1 1.20, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.11 | 76.95 | 77.03 | +0.21 | 31.4 | 25.2 |
| ss | 123.38 | 121.28 | 122.33 | +1.72 | 47.3 | 39.1 |
| ff | 50.60 | 49.85 | 50.23 | +1.48 | 21.6 | 17.3 |

### x_wn1_1.10_wn2_3.76: wn1 1.10 um, wp1 1.32 um, wn2 3.76 um, wp2 3.68 um; beta1 1.20, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.59 | 76.72 | 77.16 | +1.12 | 31.7 | 25.1 |
| ss | 124.12 | 120.91 | 122.51 | +2.63 | 47.7 | 38.9 |
| ff | 50.89 | 49.70 | 50.30 | +2.38 | 21.8 | 17.2 |

### x_wn1_1.10_wn2_3.80: wn1 1.10 um, wp1 1.32 um, wn2 3.80 um, wp2 3.64 um; beta1 1.20, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.07 | 76.50 | 77.29 | +2.04 | 31.9 | 25.0 |
| ss | 124.88 | 120.54 | 122.71 | +3.53 | 48.1 | 38.7 |
| ff | 51.22 | 49.55 | 50.38 | +3.31 | 22.0 | 17.2 |

### x_wn1_1.10_wn2_3.84: wn1 1.10 um, wp1 1.32 um, wn2 3.84 um, wp2 3.60 um; beta1 1.20, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 78.56 | 76.28 | 77.42 | +2.95 | 32.2 | 24.9 |
| ss | 125.65 | 120.18 | 122.92 | +4.45 | 48.6 | 38.6 |
| ff | 51.54 | 49.40 | 50.47 | +4.24 | 22.2 | 17.1 |

### x_wn1_1.12_wn2_3.68: wn1 1.12 um, wp1 1.30 um, wn2 3.68 um, wp2 3.76 um; beta1 1.16, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.99 | 78.02 | 77.00 | -2.64 | 31.0 | 25.5 |
| ss | 121.53 | 122.99 | 122.26 | -1.19 | 46.8 | 39.6 |
| ff | 49.86 | 50.54 | 50.20 | -1.34 | 21.4 | 17.5 |

### x_wn1_1.12_wn2_3.72: wn1 1.12 um, wp1 1.30 um, wn2 3.72 um, wp2 3.72 um; beta1 1.16, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.45 | 77.79 | 77.12 | -1.73 | 31.3 | 25.4 |
| ss | 122.26 | 122.60 | 122.43 | -0.28 | 47.2 | 39.4 |
| ff | 50.16 | 50.38 | 50.27 | -0.44 | 21.6 | 17.4 |

### x_wn1_1.12_wn2_3.76: wn1 1.12 um, wp1 1.30 um, wn2 3.76 um, wp2 3.68 um; beta1 1.16, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.93 | 77.56 | 77.25 | -0.81 | 31.6 | 25.3 |
| ss | 123.00 | 122.23 | 122.62 | +0.63 | 47.6 | 39.2 |
| ff | 50.48 | 50.23 | 50.35 | +0.50 | 21.8 | 17.4 |

### x_wn1_1.12_wn2_3.80: wn1 1.12 um, wp1 1.30 um, wn2 3.80 um, wp2 3.64 um; beta1 1.16, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.40 | 77.33 | 77.37 | +0.09 | 31.9 | 25.2 |
| ss | 123.76 | 121.87 | 122.81 | +1.54 | 48.0 | 39.1 |
| ff | 50.78 | 50.07 | 50.43 | +1.40 | 22.0 | 17.3 |

### x_wn1_1.12_wn2_3.84: wn1 1.12 um, wp1 1.30 um, wn2 3.84 um, wp2 3.60 um; beta1 1.16, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.90 | 77.11 | 77.51 | +1.02 | 32.1 | 25.1 |
| ss | 124.53 | 121.51 | 123.02 | +2.45 | 48.5 | 38.9 |
| ff | 51.09 | 49.92 | 50.51 | +2.30 | 22.1 | 17.2 |

### x_wn1_1.14_wn2_3.68: wn1 1.14 um, wp1 1.28 um, wn2 3.68 um, wp2 3.76 um; beta1 1.12, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.35 | 78.88 | 77.12 | -4.58 | 31.0 | 25.7 |
| ss | 120.45 | 124.36 | 122.40 | -3.19 | 46.7 | 39.9 |
| ff | 49.45 | 51.08 | 50.26 | -3.26 | 21.3 | 17.6 |

### x_wn1_1.14_wn2_3.72: wn1 1.14 um, wp1 1.28 um, wn2 3.72 um, wp2 3.72 um; beta1 1.12, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.82 | 78.64 | 77.23 | -3.66 | 31.2 | 25.7 |
| ss | 121.18 | 123.97 | 122.57 | -2.28 | 47.1 | 39.8 |
| ff | 49.74 | 50.92 | 50.33 | -2.34 | 21.5 | 17.6 |

### x_wn1_1.14_wn2_3.76: wn1 1.14 um, wp1 1.28 um, wn2 3.76 um, wp2 3.68 um; beta1 1.12, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.29 | 78.41 | 77.35 | -2.75 | 31.5 | 25.5 |
| ss | 121.92 | 123.60 | 122.76 | -1.37 | 47.5 | 39.6 |
| ff | 50.05 | 50.76 | 50.41 | -1.42 | 21.7 | 17.5 |

### x_wn1_1.14_wn2_3.80: wn1 1.14 um, wp1 1.28 um, wn2 3.80 um, wp2 3.64 um; beta1 1.12, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.77 | 78.19 | 77.48 | -1.84 | 31.8 | 25.4 |
| ss | 122.67 | 123.23 | 122.95 | -0.46 | 47.9 | 39.4 |
| ff | 50.36 | 50.61 | 50.48 | -0.51 | 21.9 | 17.4 |

### x_wn1_1.14_wn2_3.84: wn1 1.14 um, wp1 1.28 um, wn2 3.84 um, wp2 3.60 um; beta1 1.12, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 77.26 | 77.97 | 77.61 | -0.92 | 32.1 | 25.3 |
| ss | 123.44 | 122.87 | 123.16 | +0.46 | 48.3 | 39.3 |
| ff | 50.68 | 50.46 | 50.57 | +0.42 | 22.1 | 17.4 |

### x_wn1_1.16_wn2_3.68: wn1 1.16 um, wp1 1.26 um, wn2 3.68 um, wp2 3.76 um; beta1 1.09, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.74 | 79.76 | 77.25 | -6.50 | 30.9 | 26.0 |
| ss | 119.40 | 125.75 | 122.58 | -5.18 | 46.5 | 40.3 |
| ff | 49.04 | 51.63 | 50.34 | -5.15 | 21.3 | 17.8 |

### x_wn1_1.16_wn2_3.72: wn1 1.16 um, wp1 1.26 um, wn2 3.72 um, wp2 3.72 um; beta1 1.09, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.19 | 79.52 | 77.35 | -5.60 | 31.2 | 25.9 |
| ss | 120.12 | 125.37 | 122.74 | -4.27 | 46.9 | 40.1 |
| ff | 49.34 | 51.47 | 50.41 | -4.22 | 21.5 | 17.7 |

### x_wn1_1.16_wn2_3.76: wn1 1.16 um, wp1 1.26 um, wn2 3.76 um, wp2 3.68 um; beta1 1.09, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.67 | 79.29 | 77.48 | -4.68 | 31.5 | 25.8 |
| ss | 120.86 | 124.99 | 122.93 | -3.36 | 47.3 | 39.9 |
| ff | 49.63 | 51.32 | 50.47 | -3.34 | 21.7 | 17.7 |

### x_wn1_1.16_wn2_3.80: wn1 1.16 um, wp1 1.26 um, wn2 3.80 um, wp2 3.64 um; beta1 1.09, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.14 | 79.07 | 77.61 | -3.76 | 31.7 | 25.6 |
| ss | 121.61 | 124.62 | 123.12 | -2.45 | 47.8 | 39.8 |
| ff | 49.95 | 51.16 | 50.56 | -2.41 | 21.9 | 17.6 |

### x_wn1_1.16_wn2_3.84: wn1 1.16 um, wp1 1.26 um, wn2 3.84 um, wp2 3.60 um; beta1 1.09, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 76.63 | 78.85 | 77.74 | -2.85 | 32.0 | 25.5 |
| ss | 122.38 | 124.26 | 123.32 | -1.53 | 48.2 | 39.6 |
| ff | 50.26 | 51.01 | 50.64 | -1.50 | 22.0 | 17.5 |

### kit_sg13g2_buf_4: the kit's own layout

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 81.57 | 68.19 | 74.88 | +17.86 | 28.1 | 23.5 |
| ss | 131.13 | 107.83 | 119.48 | +19.51 | 43.0 | 36.6 |
| ff | 54.07 | 44.39 | 49.23 | +19.66 | 19.7 | 16.3 |
