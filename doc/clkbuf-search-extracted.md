# isk_clkbuf_4 FO4 search, extracted netlists, three corners

Run: 2026-12-22 (UTC), `python -m inskew.clkbuf_search --extracted --workers 4 --write-sizing`, corners tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C, ngspice-45, 93 runs (30 grid candidates, the kit cell at 3 corners each) after 31 extractions, on 4 workers, 350 s wall time.

Bench: the self-driven FO4 bench of doc/clkbuf-search.md (inskew.fo4.deck: every stage, load and terminal copy is the candidate cell; delays 50 % to 50 % named by the output edge, slews 20 % to 80 %), here on the netlist that `signoff extract` writes from the layout drawn by inskew.layout.buffer (inskew.extract: one folder and one extraction a candidate). The kit sg13g2_buf_4 is extracted by the same command from the kit's own layout. Corners from signoff/central.limits.toml: tt 1.2 V 25 C (mos_tt), ss 1.08 V 125 C (mos_ss), ff 1.32 V -40 C (mos_ff).

Sizes: the stage totals are the kit sg13g2_buf_4's, read from its netlist: first stage 2.42 um over 2 fingers, output stage 7.44 um over 4 fingers. Grid: first-stage NMOS finger 0.53 to 0.58 um, output-stage NMOS finger 0.92 to 0.96 um, in 10 nm steps (30 candidates); each PMOS finger takes the rest of its stage's finger total. 0.62 um is the least output-stage NMOS finger (PMOS finger 1.24 um, the row's widest).

The grid lies well below the schematic search's ratios (doc/clkbuf-search.md: first-stage NMOS finger 0.42 um, output stage 0.65 um): on the extracted netlist the spread of the mismatch over the corners narrows as both stages' ratios fall, so the least worst-corner point lies at lower ratios. Earlier runs of this search the same day (not kept) found their best point in the corner of a grid around that row (0.44, 0.68 um), and then at an output-stage NMOS finger of 0.98 um, which the kit's DRC refused (pSD.j: the gate 0.28 um from the ptap's pSD); the row's NMOS limit now holds pSD.j, so the output-stage finger ends at the row's 0.96 um.

Chosen: least worst-corner |mismatch| among the candidates whose tt mismatch is within the specification's -5 to 5 %; ties go to the least tt average delay, then to the first. Ratios are the realised Wp/Wn; widths are totals over the fingers.

## Candidates

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_wn1_1.06_wn2_3.68 | 1.06 | 1.36 | 3.68 | 3.76 | 1.28 | 1.02 | +1.98 | +3.70 | +3.43 | 3.70 | 72.46 |
| x_wn1_1.06_wn2_3.72 | 1.06 | 1.36 | 3.72 | 3.72 | 1.28 | 1.00 | +2.87 | +4.58 | +4.32 | 4.58 | 72.57 |
| x_wn1_1.06_wn2_3.76 | 1.06 | 1.36 | 3.76 | 3.68 | 1.28 | 0.98 | +3.76 | +5.47 | +5.23 | 5.47 | 72.69 |
| x_wn1_1.06_wn2_3.80 | 1.06 | 1.36 | 3.80 | 3.64 | 1.28 | 0.96 | +4.65 | +6.35 | +6.12 | 6.35 | 72.82 |
| x_wn1_1.06_wn2_3.84 | 1.06 | 1.36 | 3.84 | 3.60 | 1.28 | 0.94 | +5.55 | +7.25 | +6.99 | 7.25 | 72.95 |
| x_wn1_1.08_wn2_3.68 | 1.08 | 1.34 | 3.68 | 3.76 | 1.24 | 1.02 | -0.02 | +1.64 | +1.48 | 1.64 | 72.50 |
| x_wn1_1.08_wn2_3.72 | 1.08 | 1.34 | 3.72 | 3.72 | 1.24 | 1.00 | +0.89 | +2.53 | +2.37 | 2.53 | 72.62 |
| x_wn1_1.08_wn2_3.76 | 1.08 | 1.34 | 3.76 | 3.68 | 1.24 | 0.98 | +1.77 | +3.42 | +3.26 | 3.42 | 72.73 |
| x_wn1_1.08_wn2_3.80 | 1.08 | 1.34 | 3.80 | 3.64 | 1.24 | 0.96 | +2.67 | +4.31 | +4.15 | 4.31 | 72.86 |
| x_wn1_1.08_wn2_3.84 | 1.08 | 1.34 | 3.84 | 3.60 | 1.24 | 0.94 | +3.57 | +5.20 | +5.08 | 5.20 | 72.99 |
| x_wn1_1.10_wn2_3.68 | 1.10 | 1.32 | 3.68 | 3.76 | 1.20 | 1.02 | -1.99 | -0.41 | -0.49 | 1.99 | 72.57 |
| x_wn1_1.10_wn2_3.72 | 1.10 | 1.32 | 3.72 | 3.72 | 1.20 | 1.00 | -1.10 | +0.48 | +0.43 | 1.10 | 72.68 |
| x_wn1_1.10_wn2_3.76 | 1.10 | 1.32 | 3.76 | 3.68 | 1.20 | 0.98 | -0.21 | +1.37 | +1.32 | 1.37 | 72.80 |
| x_wn1_1.10_wn2_3.80 | 1.10 | 1.32 | 3.80 | 3.64 | 1.20 | 0.96 | +0.69 | +2.26 | +2.22 | 2.26 | 72.93 |
| x_wn1_1.10_wn2_3.84 | 1.10 | 1.32 | 3.84 | 3.60 | 1.20 | 0.94 | +1.58 | +3.16 | +3.11 | 3.16 | 73.06 |
| x_wn1_1.12_wn2_3.68 | 1.12 | 1.30 | 3.68 | 3.76 | 1.16 | 1.02 | -3.98 | -2.45 | -2.41 | 3.98 | 72.66 |
| x_wn1_1.12_wn2_3.72 | 1.12 | 1.30 | 3.72 | 3.72 | 1.16 | 1.00 | -3.08 | -1.56 | -1.54 | 3.08 | 72.77 |
| x_wn1_1.12_wn2_3.76 | 1.12 | 1.30 | 3.76 | 3.68 | 1.16 | 0.98 | -2.18 | -0.67 | -0.63 | 2.18 | 72.89 |
| x_wn1_1.12_wn2_3.80 | 1.12 | 1.30 | 3.80 | 3.64 | 1.16 | 0.96 | -1.29 | +0.22 | +0.27 | 1.29 | 73.01 |
| x_wn1_1.12_wn2_3.84 | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | -0.38 | +1.12 | +1.17 | 1.17 | 73.14 |
| x_wn1_1.14_wn2_3.68 | 1.14 | 1.28 | 3.68 | 3.76 | 1.12 | 1.02 | -5.94 | -4.49 | -4.38 | 5.94 | 72.78 |
| x_wn1_1.14_wn2_3.72 | 1.14 | 1.28 | 3.72 | 3.72 | 1.12 | 1.00 | -5.05 | -3.59 | -3.45 | 5.05 | 72.88 |
| x_wn1_1.14_wn2_3.76 | 1.14 | 1.28 | 3.76 | 3.68 | 1.12 | 0.98 | -4.16 | -2.70 | -2.57 | 4.16 | 73.00 |
| x_wn1_1.14_wn2_3.80 | 1.14 | 1.28 | 3.80 | 3.64 | 1.12 | 0.96 | -3.26 | -1.81 | -1.68 | 3.26 | 73.12 |
| x_wn1_1.14_wn2_3.84 | 1.14 | 1.28 | 3.84 | 3.60 | 1.12 | 0.94 | -2.36 | -0.91 | -0.76 | 2.36 | 73.25 |
| x_wn1_1.16_wn2_3.68 | 1.16 | 1.26 | 3.68 | 3.76 | 1.09 | 1.02 | -7.91 | -6.52 | -6.30 | 7.91 | 72.90 |
| x_wn1_1.16_wn2_3.72 | 1.16 | 1.26 | 3.72 | 3.72 | 1.09 | 1.00 | -7.02 | -5.62 | -5.42 | 7.02 | 73.01 |
| x_wn1_1.16_wn2_3.76 | 1.16 | 1.26 | 3.76 | 3.68 | 1.09 | 0.98 | -6.11 | -4.73 | -4.51 | 6.11 | 73.13 |
| x_wn1_1.16_wn2_3.80 | 1.16 | 1.26 | 3.80 | 3.64 | 1.09 | 0.96 | -5.23 | -3.84 | -3.59 | 5.23 | 73.24 |
| x_wn1_1.16_wn2_3.84 | 1.16 | 1.26 | 3.84 | 3.60 | 1.09 | 0.94 | -4.32 | -2.94 | -2.71 | 4.32 | 73.37 |

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | worst \|mismatch\| (%) |
|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 | 2 | 1.10 | 1.32 | 4 | 3.72 | 3.72 | 1.20 | 1.00 | 1.10 |

Run x_wn1_1.10_wn2_3.72. First-stage NMOS finger 0.55 um: inside the grid; output-stage NMOS finger 0.93 um: inside the grid. Its tt mismatch, -1.10 %, is within the specification's -5 to 5 %.

## Against the row before this run and the kit cell

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 (chosen, x_wn1_1.10_wn2_3.72) | 1.10 | 1.32 | 3.72 | 3.72 | 1.20 | 1.00 | -1.10 | +0.48 | +0.43 | 1.10 | 72.68 |
| isk_clkbuf_4 (row before this run, x_wn1_1.12_wn2_3.76) | 1.12 | 1.30 | 3.76 | 3.68 | 1.16 | 0.98 | -2.18 | -0.67 | -0.63 | 2.18 | 72.89 |
| sg13g2_buf_4 (kit layout) | | | | | | | +17.86 | +19.51 | +19.66 | 19.66 | 74.88 |

## Each candidate at each corner

### x_wn1_1.06_wn2_3.68: wn1 1.06 um, wp1 1.36 um, wn2 3.68 um, wp2 3.76 um; beta1 1.28, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.17 | 71.74 | 72.46 | +1.98 | 28.7 | 23.5 |
| ss | 117.11 | 112.85 | 114.98 | +3.70 | 43.4 | 36.3 |
| ff | 48.16 | 46.54 | 47.35 | +3.43 | 19.8 | 16.1 |

### x_wn1_1.06_wn2_3.72: wn1 1.06 um, wp1 1.36 um, wn2 3.72 um, wp2 3.72 um; beta1 1.28, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.61 | 71.53 | 72.57 | +2.87 | 28.9 | 23.4 |
| ss | 117.79 | 112.51 | 115.15 | +4.58 | 43.7 | 36.1 |
| ff | 48.44 | 46.40 | 47.42 | +4.32 | 20.0 | 16.1 |

### x_wn1_1.06_wn2_3.76: wn1 1.06 um, wp1 1.36 um, wn2 3.76 um, wp2 3.68 um; beta1 1.28, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.06 | 71.33 | 72.69 | +3.76 | 29.2 | 23.3 |
| ss | 118.49 | 112.18 | 115.33 | +5.47 | 44.1 | 36.0 |
| ff | 48.74 | 46.26 | 47.50 | +5.23 | 20.2 | 16.0 |

### x_wn1_1.06_wn2_3.80: wn1 1.06 um, wp1 1.36 um, wn2 3.80 um, wp2 3.64 um; beta1 1.28, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.51 | 71.13 | 72.82 | +4.65 | 29.4 | 23.2 |
| ss | 119.20 | 111.86 | 115.53 | +6.35 | 44.4 | 35.9 |
| ff | 49.04 | 46.12 | 47.58 | +6.12 | 20.4 | 15.9 |

### x_wn1_1.06_wn2_3.84: wn1 1.06 um, wp1 1.36 um, wn2 3.84 um, wp2 3.60 um; beta1 1.28, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.98 | 70.93 | 72.95 | +5.55 | 29.7 | 23.1 |
| ss | 119.92 | 111.54 | 115.73 | +7.25 | 44.8 | 35.7 |
| ff | 49.32 | 45.99 | 47.65 | +6.99 | 20.5 | 15.8 |

### x_wn1_1.08_wn2_3.68: wn1 1.08 um, wp1 1.34 um, wn2 3.68 um, wp2 3.76 um; beta1 1.24, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.50 | 72.51 | 72.50 | -0.02 | 28.6 | 23.7 |
| ss | 115.96 | 114.07 | 115.01 | +1.64 | 43.2 | 36.6 |
| ff | 47.73 | 47.02 | 47.37 | +1.48 | 19.8 | 16.2 |

### x_wn1_1.08_wn2_3.72: wn1 1.08 um, wp1 1.34 um, wn2 3.72 um, wp2 3.72 um; beta1 1.24, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.94 | 72.30 | 72.62 | +0.89 | 28.8 | 23.6 |
| ss | 116.64 | 113.73 | 115.18 | +2.53 | 43.5 | 36.5 |
| ff | 48.00 | 46.88 | 47.44 | +2.37 | 20.0 | 16.2 |

### x_wn1_1.08_wn2_3.76: wn1 1.08 um, wp1 1.34 um, wn2 3.76 um, wp2 3.68 um; beta1 1.24, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.38 | 72.09 | 72.73 | +1.77 | 29.1 | 23.5 |
| ss | 117.33 | 113.39 | 115.36 | +3.42 | 43.9 | 36.3 |
| ff | 48.29 | 46.74 | 47.52 | +3.26 | 20.1 | 16.1 |

### x_wn1_1.08_wn2_3.80: wn1 1.08 um, wp1 1.34 um, wn2 3.80 um, wp2 3.64 um; beta1 1.24, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.83 | 71.89 | 72.86 | +2.67 | 29.3 | 23.4 |
| ss | 118.04 | 113.06 | 115.55 | +4.31 | 44.3 | 36.2 |
| ff | 48.58 | 46.60 | 47.59 | +4.15 | 20.3 | 16.1 |

### x_wn1_1.08_wn2_3.84: wn1 1.08 um, wp1 1.34 um, wn2 3.84 um, wp2 3.60 um; beta1 1.24, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.30 | 71.69 | 72.99 | +3.57 | 29.6 | 23.3 |
| ss | 118.76 | 112.75 | 115.76 | +5.20 | 44.7 | 36.0 |
| ff | 48.89 | 46.47 | 47.68 | +5.08 | 20.5 | 16.0 |

### x_wn1_1.10_wn2_3.68: wn1 1.10 um, wp1 1.32 um, wn2 3.68 um, wp2 3.76 um; beta1 1.20, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.85 | 73.30 | 72.57 | -1.99 | 28.5 | 23.9 |
| ss | 114.85 | 115.32 | 115.08 | -0.41 | 43.0 | 36.9 |
| ff | 47.29 | 47.52 | 47.41 | -0.49 | 19.7 | 16.4 |

### x_wn1_1.10_wn2_3.72: wn1 1.10 um, wp1 1.32 um, wn2 3.72 um, wp2 3.72 um; beta1 1.20, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.28 | 73.08 | 72.68 | -1.10 | 28.8 | 23.8 |
| ss | 115.53 | 114.97 | 115.25 | +0.48 | 43.4 | 36.8 |
| ff | 47.58 | 47.38 | 47.48 | +0.43 | 19.9 | 16.3 |

### x_wn1_1.10_wn2_3.76: wn1 1.10 um, wp1 1.32 um, wn2 3.76 um, wp2 3.68 um; beta1 1.20, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.72 | 72.88 | 72.80 | -0.21 | 29.0 | 23.7 |
| ss | 116.22 | 114.64 | 115.43 | +1.37 | 43.7 | 36.6 |
| ff | 47.86 | 47.23 | 47.55 | +1.32 | 20.1 | 16.2 |

### x_wn1_1.10_wn2_3.80: wn1 1.10 um, wp1 1.32 um, wn2 3.80 um, wp2 3.64 um; beta1 1.20, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.18 | 72.67 | 72.93 | +0.69 | 29.3 | 23.6 |
| ss | 116.93 | 114.31 | 115.62 | +2.26 | 44.1 | 36.5 |
| ff | 48.15 | 47.10 | 47.63 | +2.22 | 20.2 | 16.1 |

### x_wn1_1.10_wn2_3.84: wn1 1.10 um, wp1 1.32 um, wn2 3.84 um, wp2 3.60 um; beta1 1.20, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.63 | 72.48 | 73.06 | +1.58 | 29.5 | 23.5 |
| ss | 117.65 | 113.99 | 115.82 | +3.16 | 44.5 | 36.4 |
| ff | 48.45 | 46.96 | 47.71 | +3.11 | 20.4 | 16.1 |

### x_wn1_1.12_wn2_3.68: wn1 1.12 um, wp1 1.30 um, wn2 3.68 um, wp2 3.76 um; beta1 1.16, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.22 | 74.11 | 72.66 | -3.98 | 28.4 | 24.1 |
| ss | 113.78 | 116.60 | 115.19 | -2.45 | 42.9 | 37.3 |
| ff | 46.89 | 48.03 | 47.46 | -2.41 | 19.7 | 16.5 |

### x_wn1_1.12_wn2_3.72: wn1 1.12 um, wp1 1.30 um, wn2 3.72 um, wp2 3.72 um; beta1 1.16, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.65 | 73.89 | 72.77 | -3.08 | 28.7 | 24.0 |
| ss | 114.46 | 116.26 | 115.36 | -1.56 | 43.2 | 37.1 |
| ff | 47.15 | 47.89 | 47.52 | -1.54 | 19.8 | 16.5 |

### x_wn1_1.12_wn2_3.76: wn1 1.12 um, wp1 1.30 um, wn2 3.76 um, wp2 3.68 um; beta1 1.16, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.09 | 73.68 | 72.89 | -2.18 | 28.9 | 23.9 |
| ss | 115.14 | 115.92 | 115.53 | -0.67 | 43.6 | 37.0 |
| ff | 47.45 | 47.75 | 47.60 | -0.63 | 20.0 | 16.4 |

### x_wn1_1.12_wn2_3.80: wn1 1.12 um, wp1 1.30 um, wn2 3.80 um, wp2 3.64 um; beta1 1.16, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.54 | 73.48 | 73.01 | -1.29 | 29.2 | 23.8 |
| ss | 115.85 | 115.59 | 115.72 | +0.22 | 44.0 | 36.8 |
| ff | 47.74 | 47.61 | 47.67 | +0.27 | 20.2 | 16.3 |

### x_wn1_1.12_wn2_3.84: wn1 1.12 um, wp1 1.30 um, wn2 3.84 um, wp2 3.60 um; beta1 1.16, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.00 | 73.28 | 73.14 | -0.38 | 29.4 | 23.7 |
| ss | 116.56 | 115.26 | 115.91 | +1.12 | 44.3 | 36.7 |
| ff | 48.03 | 47.47 | 47.75 | +1.17 | 20.3 | 16.3 |

### x_wn1_1.14_wn2_3.68: wn1 1.14 um, wp1 1.28 um, wn2 3.68 um, wp2 3.76 um; beta1 1.12, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.61 | 74.94 | 72.78 | -5.94 | 28.4 | 24.3 |
| ss | 112.75 | 117.92 | 115.34 | -4.49 | 42.7 | 37.6 |
| ff | 46.48 | 48.56 | 47.52 | -4.38 | 19.6 | 16.7 |

### x_wn1_1.14_wn2_3.72: wn1 1.14 um, wp1 1.28 um, wn2 3.72 um, wp2 3.72 um; beta1 1.12, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.04 | 74.72 | 72.88 | -5.05 | 28.6 | 24.2 |
| ss | 113.43 | 117.58 | 115.50 | -3.59 | 43.1 | 37.4 |
| ff | 46.77 | 48.41 | 47.59 | -3.45 | 19.8 | 16.6 |

### x_wn1_1.14_wn2_3.76: wn1 1.14 um, wp1 1.28 um, wn2 3.76 um, wp2 3.68 um; beta1 1.12, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.48 | 74.52 | 73.00 | -4.16 | 28.9 | 24.1 |
| ss | 114.11 | 117.24 | 115.67 | -2.70 | 43.5 | 37.3 |
| ff | 47.04 | 48.27 | 47.66 | -2.57 | 19.9 | 16.5 |

### x_wn1_1.14_wn2_3.80: wn1 1.14 um, wp1 1.28 um, wn2 3.80 um, wp2 3.64 um; beta1 1.12, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.93 | 74.31 | 73.12 | -3.26 | 29.1 | 24.0 |
| ss | 114.81 | 116.90 | 115.86 | -1.81 | 43.8 | 37.2 |
| ff | 47.33 | 48.13 | 47.73 | -1.68 | 20.1 | 16.4 |

### x_wn1_1.14_wn2_3.84: wn1 1.14 um, wp1 1.28 um, wn2 3.84 um, wp2 3.60 um; beta1 1.12, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.38 | 74.11 | 73.25 | -2.36 | 29.4 | 23.9 |
| ss | 115.52 | 116.58 | 116.05 | -0.91 | 44.2 | 37.0 |
| ff | 47.63 | 47.99 | 47.81 | -0.76 | 20.3 | 16.4 |

### x_wn1_1.16_wn2_3.68: wn1 1.16 um, wp1 1.26 um, wn2 3.68 um, wp2 3.76 um; beta1 1.09, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.02 | 75.79 | 72.90 | -7.91 | 28.3 | 24.5 |
| ss | 111.75 | 119.27 | 115.51 | -6.52 | 42.6 | 37.9 |
| ff | 46.09 | 49.09 | 47.59 | -6.30 | 19.6 | 16.8 |

### x_wn1_1.16_wn2_3.72: wn1 1.16 um, wp1 1.26 um, wn2 3.72 um, wp2 3.72 um; beta1 1.09, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.45 | 75.57 | 73.01 | -7.02 | 28.5 | 24.4 |
| ss | 112.42 | 118.92 | 115.67 | -5.62 | 42.9 | 37.8 |
| ff | 46.37 | 48.95 | 47.66 | -5.42 | 19.7 | 16.7 |

### x_wn1_1.16_wn2_3.76: wn1 1.16 um, wp1 1.26 um, wn2 3.76 um, wp2 3.68 um; beta1 1.09, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.89 | 75.36 | 73.13 | -6.11 | 28.8 | 24.3 |
| ss | 113.10 | 118.58 | 115.84 | -4.73 | 43.3 | 37.6 |
| ff | 46.65 | 48.80 | 47.73 | -4.51 | 19.9 | 16.7 |

### x_wn1_1.16_wn2_3.80: wn1 1.16 um, wp1 1.26 um, wn2 3.80 um, wp2 3.64 um; beta1 1.09, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.32 | 75.16 | 73.24 | -5.23 | 29.0 | 24.2 |
| ss | 113.80 | 118.25 | 116.02 | -3.84 | 43.7 | 37.5 |
| ff | 46.95 | 48.66 | 47.81 | -3.59 | 20.1 | 16.6 |

### x_wn1_1.16_wn2_3.84: wn1 1.16 um, wp1 1.26 um, wn2 3.84 um, wp2 3.60 um; beta1 1.09, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.78 | 74.95 | 73.37 | -4.32 | 29.3 | 24.1 |
| ss | 114.50 | 117.92 | 116.21 | -2.94 | 44.1 | 37.4 |
| ff | 47.23 | 48.52 | 47.87 | -2.71 | 20.2 | 16.6 |

### kit_sg13g2_buf_4: the kit's own layout

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 81.57 | 68.19 | 74.88 | +17.86 | 28.1 | 23.5 |
| ss | 131.13 | 107.83 | 119.48 | +19.51 | 43.0 | 36.6 |
| ff | 54.07 | 44.39 | 49.23 | +19.66 | 19.7 | 16.3 |
