# isk_clkbuf_4 FO4 search, extracted netlists, three corners

Run: 2026-12-22 (UTC), `python -m inskew.clkbuf_search --extracted --workers 3 --write-sizing`, corners tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C, ngspice-45, 96 runs (30 grid candidates, the kit cell and the row before this run at 3 corners each) after 32 extractions, on 3 workers, 450 s wall time.

Bench: the self-driven FO4 bench of docs/clkbuf-search.md (inskew.fo4.deck: every stage, load and terminal copy is the candidate cell; delays 50 % to 50 % named by the output edge, slews 20 % to 80 %), here on the netlist that `signoff extract` writes from the layout drawn by inskew.layout.buffer (inskew.extract: one folder and one extraction a candidate). The kit sg13g2_buf_4 is extracted by the same command from the kit's own layout. Corners from signoff/central.limits.toml: tt 1.2 V 25 C (mos_tt), ss 1.08 V 125 C (mos_ss), ff 1.32 V -40 C (mos_ff).

Sizes: the stage totals are the kit sg13g2_buf_4's, read from its netlist: first stage 2.42 um over 2 fingers, output stage 7.44 um over 4 fingers. Grid: first-stage NMOS finger 0.53 to 0.58 um, output-stage NMOS finger 0.92 to 0.96 um, in 10 nm steps (30 candidates); each PMOS finger takes the rest of its stage's finger total. 0.62 um is the least output-stage NMOS finger (PMOS finger 1.24 um, the row's widest).

The grid lies well below the schematic search's ratios (docs/clkbuf-search.md: first-stage NMOS finger 0.42 um, output stage 0.65 um): on the extracted netlist the spread of the mismatch over the corners narrows as both stages' ratios fall, so the least worst-corner point lies at lower ratios. Earlier runs of this search the same day (not kept) found their best point in the corner of a grid around that row (0.44, 0.68 um), and then at an output-stage NMOS finger of 0.98 um, which the kit's DRC refused (pSD.j: the gate 0.28 um from the ptap's pSD); the row's NMOS limit now holds pSD.j, so the output-stage finger ends at the row's 0.96 um.

Chosen: least worst-corner |mismatch| among the candidates whose tt mismatch is within the specification's -5 to 5 %; ties go to the least tt average delay, then to the first. Ratios are the realised Wp/Wn; widths are totals over the fingers.

## Candidates

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_wn1_1.06_wn2_3.68 | 1.06 | 1.36 | 3.68 | 3.76 | 1.28 | 1.02 | +1.81 | +3.53 | +3.29 | 3.53 | 71.99 |
| x_wn1_1.06_wn2_3.72 | 1.06 | 1.36 | 3.72 | 3.72 | 1.28 | 1.00 | +2.68 | +4.41 | +4.18 | 4.41 | 72.10 |
| x_wn1_1.06_wn2_3.76 | 1.06 | 1.36 | 3.76 | 3.68 | 1.28 | 0.98 | +3.57 | +5.29 | +5.07 | 5.29 | 72.22 |
| x_wn1_1.06_wn2_3.80 | 1.06 | 1.36 | 3.80 | 3.64 | 1.28 | 0.96 | +4.46 | +6.18 | +5.97 | 6.18 | 72.35 |
| x_wn1_1.06_wn2_3.84 | 1.06 | 1.36 | 3.84 | 3.60 | 1.28 | 0.94 | +5.35 | +7.06 | +6.87 | 7.06 | 72.48 |
| x_wn1_1.08_wn2_3.68 | 1.08 | 1.34 | 3.68 | 3.76 | 1.24 | 1.02 | -0.19 | +1.47 | +1.33 | 1.47 | 72.04 |
| x_wn1_1.08_wn2_3.72 | 1.08 | 1.34 | 3.72 | 3.72 | 1.24 | 1.00 | +0.69 | +2.35 | +2.23 | 2.35 | 72.15 |
| x_wn1_1.08_wn2_3.76 | 1.08 | 1.34 | 3.76 | 3.68 | 1.24 | 0.98 | +1.59 | +3.24 | +3.11 | 3.24 | 72.27 |
| x_wn1_1.08_wn2_3.80 | 1.08 | 1.34 | 3.80 | 3.64 | 1.24 | 0.96 | +2.47 | +4.12 | +4.01 | 4.12 | 72.39 |
| x_wn1_1.08_wn2_3.84 | 1.08 | 1.34 | 3.84 | 3.60 | 1.24 | 0.94 | +3.37 | +5.01 | +4.89 | 5.01 | 72.52 |
| x_wn1_1.10_wn2_3.68 | 1.10 | 1.32 | 3.68 | 3.76 | 1.20 | 1.02 | -2.18 | -0.58 | -0.63 | 2.18 | 72.11 |
| x_wn1_1.10_wn2_3.72 | 1.10 | 1.32 | 3.72 | 3.72 | 1.20 | 1.00 | -1.29 | +0.30 | +0.26 | 1.29 | 72.22 |
| x_wn1_1.10_wn2_3.76 | 1.10 | 1.32 | 3.76 | 3.68 | 1.20 | 0.98 | -0.41 | +1.19 | +1.17 | 1.19 | 72.33 |
| x_wn1_1.10_wn2_3.80 | 1.10 | 1.32 | 3.80 | 3.64 | 1.20 | 0.96 | +0.48 | +2.07 | +2.06 | 2.07 | 72.45 |
| x_wn1_1.10_wn2_3.84 | 1.10 | 1.32 | 3.84 | 3.60 | 1.20 | 0.94 | +1.39 | +2.97 | +2.95 | 2.97 | 72.59 |
| x_wn1_1.12_wn2_3.68 | 1.12 | 1.30 | 3.68 | 3.76 | 1.16 | 1.02 | -4.16 | -2.63 | -2.58 | 4.16 | 72.20 |
| x_wn1_1.12_wn2_3.72 | 1.12 | 1.30 | 3.72 | 3.72 | 1.16 | 1.00 | -3.28 | -1.75 | -1.67 | 3.28 | 72.30 |
| x_wn1_1.12_wn2_3.76 | 1.12 | 1.30 | 3.76 | 3.68 | 1.16 | 0.98 | -2.38 | -0.86 | -0.81 | 2.38 | 72.42 |
| x_wn1_1.12_wn2_3.80 | 1.12 | 1.30 | 3.80 | 3.64 | 1.16 | 0.96 | -1.49 | +0.03 | +0.11 | 1.49 | 72.54 |
| x_wn1_1.12_wn2_3.84 | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | -0.59 | +0.92 | +1.02 | 1.02 | 72.67 |
| x_wn1_1.14_wn2_3.68 | 1.14 | 1.28 | 3.68 | 3.76 | 1.12 | 1.02 | -6.15 | -4.67 | -4.53 | 6.15 | 72.31 |
| x_wn1_1.14_wn2_3.72 | 1.14 | 1.28 | 3.72 | 3.72 | 1.12 | 1.00 | -5.26 | -3.79 | -3.64 | 5.26 | 72.42 |
| x_wn1_1.14_wn2_3.76 | 1.14 | 1.28 | 3.76 | 3.68 | 1.12 | 0.98 | -4.36 | -2.89 | -2.72 | 4.36 | 72.53 |
| x_wn1_1.14_wn2_3.80 | 1.14 | 1.28 | 3.80 | 3.64 | 1.12 | 0.96 | -3.47 | -2.01 | -1.83 | 3.47 | 72.65 |
| x_wn1_1.14_wn2_3.84 | 1.14 | 1.28 | 3.84 | 3.60 | 1.12 | 0.94 | -2.56 | -1.11 | -0.95 | 2.56 | 72.78 |
| x_wn1_1.16_wn2_3.68 | 1.16 | 1.26 | 3.68 | 3.76 | 1.09 | 1.02 | -8.11 | -6.71 | -6.48 | 8.11 | 72.44 |
| x_wn1_1.16_wn2_3.72 | 1.16 | 1.26 | 3.72 | 3.72 | 1.09 | 1.00 | -7.23 | -5.82 | -5.57 | 7.23 | 72.54 |
| x_wn1_1.16_wn2_3.76 | 1.16 | 1.26 | 3.76 | 3.68 | 1.09 | 0.98 | -6.33 | -4.93 | -4.68 | 6.33 | 72.66 |
| x_wn1_1.16_wn2_3.80 | 1.16 | 1.26 | 3.80 | 3.64 | 1.09 | 0.96 | -5.43 | -4.04 | -3.78 | 5.43 | 72.78 |
| x_wn1_1.16_wn2_3.84 | 1.16 | 1.26 | 3.84 | 3.60 | 1.09 | 0.94 | -4.54 | -3.14 | -2.85 | 4.54 | 72.90 |

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | worst \|mismatch\| (%) |
|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 | 2 | 1.12 | 1.30 | 4 | 3.84 | 3.60 | 1.16 | 0.94 | 1.02 |

Run x_wn1_1.12_wn2_3.84. First-stage NMOS finger 0.56 um: inside the grid; output-stage NMOS finger 0.96 um: at the layout's limit, so the least worst-corner point may lie beyond what the row can hold. Its tt mismatch, -0.59 %, is within the specification's -5 to 5 %.

## Against the row before this run and the kit cell

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 (chosen, x_wn1_1.12_wn2_3.84) | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | -0.59 | +0.92 | +1.02 | 1.02 | 72.67 |
| isk_clkbuf_4 (row before this run, current) | 0.84 | 1.58 | 2.60 | 4.84 | 1.88 | 1.86 | +0.36 | +2.79 | +1.10 | 2.79 | 71.83 |
| sg13g2_buf_4 (kit layout) | | | | | | | +17.86 | +19.51 | +19.66 | 19.66 | 74.88 |

## Each candidate at each corner

### x_wn1_1.06_wn2_3.68: wn1 1.06 um, wp1 1.36 um, wn2 3.68 um, wp2 3.76 um; beta1 1.28, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.64 | 71.34 | 71.99 | +1.81 | 28.4 | 23.3 |
| ss | 116.24 | 112.20 | 114.22 | +3.53 | 42.9 | 36.1 |
| ff | 47.83 | 46.28 | 47.06 | +3.29 | 19.7 | 16.0 |

### x_wn1_1.06_wn2_3.72: wn1 1.06 um, wp1 1.36 um, wn2 3.72 um, wp2 3.72 um; beta1 1.28, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.07 | 71.14 | 72.10 | +2.68 | 28.6 | 23.2 |
| ss | 116.91 | 111.87 | 114.39 | +4.41 | 43.3 | 35.9 |
| ff | 48.11 | 46.14 | 47.13 | +4.18 | 19.8 | 15.9 |

### x_wn1_1.06_wn2_3.76: wn1 1.06 um, wp1 1.36 um, wn2 3.76 um, wp2 3.68 um; beta1 1.28, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.51 | 70.93 | 72.22 | +3.57 | 28.9 | 23.1 |
| ss | 117.60 | 111.54 | 114.57 | +5.29 | 43.6 | 35.8 |
| ff | 48.39 | 46.00 | 47.20 | +5.07 | 20.0 | 15.9 |

### x_wn1_1.06_wn2_3.80: wn1 1.06 um, wp1 1.36 um, wn2 3.80 um, wp2 3.64 um; beta1 1.28, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.96 | 70.73 | 72.35 | +4.46 | 29.1 | 23.1 |
| ss | 118.30 | 111.21 | 114.76 | +6.18 | 44.0 | 35.6 |
| ff | 48.69 | 45.87 | 47.28 | +5.97 | 20.2 | 15.8 |

### x_wn1_1.06_wn2_3.84: wn1 1.06 um, wp1 1.36 um, wn2 3.84 um, wp2 3.60 um; beta1 1.28, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.42 | 70.54 | 72.48 | +5.35 | 29.4 | 23.0 |
| ss | 119.02 | 110.90 | 114.96 | +7.06 | 44.4 | 35.5 |
| ff | 48.99 | 45.73 | 47.36 | +6.87 | 20.3 | 15.8 |

### x_wn1_1.08_wn2_3.68: wn1 1.08 um, wp1 1.34 um, wn2 3.68 um, wp2 3.76 um; beta1 1.24, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.97 | 72.11 | 72.04 | -0.19 | 28.3 | 23.5 |
| ss | 115.10 | 113.42 | 114.26 | +1.47 | 42.8 | 36.4 |
| ff | 47.39 | 46.77 | 47.08 | +1.33 | 19.6 | 16.2 |

### x_wn1_1.08_wn2_3.72: wn1 1.08 um, wp1 1.34 um, wn2 3.72 um, wp2 3.72 um; beta1 1.24, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.40 | 71.90 | 72.15 | +0.69 | 28.6 | 23.4 |
| ss | 115.77 | 113.08 | 114.42 | +2.35 | 43.1 | 36.2 |
| ff | 47.68 | 46.62 | 47.15 | +2.23 | 19.8 | 16.1 |

### x_wn1_1.08_wn2_3.76: wn1 1.08 um, wp1 1.34 um, wn2 3.76 um, wp2 3.68 um; beta1 1.24, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.84 | 71.70 | 72.27 | +1.59 | 28.8 | 23.3 |
| ss | 116.46 | 112.74 | 114.60 | +3.24 | 43.4 | 36.1 |
| ff | 47.95 | 46.48 | 47.22 | +3.11 | 19.9 | 16.0 |

### x_wn1_1.08_wn2_3.80: wn1 1.08 um, wp1 1.34 um, wn2 3.80 um, wp2 3.64 um; beta1 1.24, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.28 | 71.50 | 72.39 | +2.47 | 29.0 | 23.3 |
| ss | 117.15 | 112.42 | 114.79 | +4.12 | 43.8 | 35.9 |
| ff | 48.24 | 46.35 | 47.30 | +4.01 | 20.0 | 16.0 |

### x_wn1_1.08_wn2_3.84: wn1 1.08 um, wp1 1.34 um, wn2 3.84 um, wp2 3.60 um; beta1 1.24, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.74 | 71.30 | 72.52 | +3.37 | 29.3 | 23.2 |
| ss | 117.86 | 112.10 | 114.98 | +5.01 | 44.2 | 35.8 |
| ff | 48.53 | 46.21 | 47.37 | +4.89 | 20.3 | 15.9 |

### x_wn1_1.10_wn2_3.68: wn1 1.10 um, wp1 1.32 um, wn2 3.68 um, wp2 3.76 um; beta1 1.20, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.32 | 72.89 | 72.11 | -2.18 | 28.2 | 23.7 |
| ss | 113.99 | 114.66 | 114.33 | -0.58 | 42.6 | 36.7 |
| ff | 46.96 | 47.26 | 47.11 | -0.63 | 19.5 | 16.3 |

### x_wn1_1.10_wn2_3.72: wn1 1.10 um, wp1 1.32 um, wn2 3.72 um, wp2 3.72 um; beta1 1.20, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.75 | 72.68 | 72.22 | -1.29 | 28.4 | 23.6 |
| ss | 114.66 | 114.32 | 114.49 | +0.30 | 42.9 | 36.5 |
| ff | 47.24 | 47.12 | 47.18 | +0.26 | 19.7 | 16.2 |

### x_wn1_1.10_wn2_3.76: wn1 1.10 um, wp1 1.32 um, wn2 3.76 um, wp2 3.68 um; beta1 1.20, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.19 | 72.48 | 72.33 | -0.41 | 28.7 | 23.6 |
| ss | 115.35 | 113.99 | 114.67 | +1.19 | 43.3 | 36.4 |
| ff | 47.53 | 46.98 | 47.26 | +1.17 | 19.9 | 16.1 |

### x_wn1_1.10_wn2_3.80: wn1 1.10 um, wp1 1.32 um, wn2 3.80 um, wp2 3.64 um; beta1 1.20, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.63 | 72.28 | 72.45 | +0.48 | 28.9 | 23.5 |
| ss | 116.04 | 113.66 | 114.85 | +2.07 | 43.7 | 36.3 |
| ff | 47.82 | 46.84 | 47.33 | +2.06 | 20.1 | 16.1 |

### x_wn1_1.10_wn2_3.84: wn1 1.10 um, wp1 1.32 um, wn2 3.84 um, wp2 3.60 um; beta1 1.20, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.09 | 72.08 | 72.59 | +1.39 | 29.2 | 23.4 |
| ss | 116.76 | 113.34 | 115.05 | +2.97 | 44.1 | 36.1 |
| ff | 48.11 | 46.71 | 47.41 | +2.95 | 20.2 | 16.0 |

### x_wn1_1.12_wn2_3.68: wn1 1.12 um, wp1 1.30 um, wn2 3.68 um, wp2 3.76 um; beta1 1.16, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.70 | 73.70 | 72.20 | -4.16 | 28.1 | 23.9 |
| ss | 112.93 | 115.94 | 114.44 | -2.63 | 42.4 | 37.0 |
| ff | 46.56 | 47.77 | 47.16 | -2.58 | 19.5 | 16.4 |

### x_wn1_1.12_wn2_3.72: wn1 1.12 um, wp1 1.30 um, wn2 3.72 um, wp2 3.72 um; beta1 1.16, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.12 | 73.49 | 72.30 | -3.28 | 28.4 | 23.9 |
| ss | 113.60 | 115.60 | 114.60 | -1.75 | 42.8 | 36.9 |
| ff | 46.84 | 47.63 | 47.23 | -1.67 | 19.7 | 16.4 |

### x_wn1_1.12_wn2_3.76: wn1 1.12 um, wp1 1.30 um, wn2 3.76 um, wp2 3.68 um; beta1 1.16, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.56 | 73.29 | 72.42 | -2.38 | 28.6 | 23.8 |
| ss | 114.28 | 115.26 | 114.77 | -0.86 | 43.1 | 36.7 |
| ff | 47.11 | 47.49 | 47.30 | -0.81 | 19.8 | 16.3 |

### x_wn1_1.12_wn2_3.80: wn1 1.12 um, wp1 1.30 um, wn2 3.80 um, wp2 3.64 um; beta1 1.16, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.00 | 73.08 | 72.54 | -1.49 | 28.9 | 23.7 |
| ss | 114.97 | 114.94 | 114.95 | +0.03 | 43.5 | 36.6 |
| ff | 47.40 | 47.35 | 47.38 | +0.11 | 20.0 | 16.2 |

### x_wn1_1.12_wn2_3.84: wn1 1.12 um, wp1 1.30 um, wn2 3.84 um, wp2 3.60 um; beta1 1.16, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.45 | 72.88 | 72.67 | -0.59 | 29.1 | 23.6 |
| ss | 115.68 | 114.62 | 115.15 | +0.92 | 43.9 | 36.4 |
| ff | 47.70 | 47.21 | 47.46 | +1.02 | 20.2 | 16.1 |

### x_wn1_1.14_wn2_3.68: wn1 1.14 um, wp1 1.28 um, wn2 3.68 um, wp2 3.76 um; beta1 1.12, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.09 | 74.53 | 72.31 | -6.15 | 28.1 | 24.2 |
| ss | 111.90 | 117.26 | 114.58 | -4.67 | 42.3 | 37.4 |
| ff | 46.16 | 48.30 | 47.23 | -4.53 | 19.4 | 16.6 |

### x_wn1_1.14_wn2_3.72: wn1 1.14 um, wp1 1.28 um, wn2 3.72 um, wp2 3.72 um; beta1 1.12, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.51 | 74.32 | 72.42 | -5.26 | 28.3 | 24.1 |
| ss | 112.57 | 116.92 | 114.74 | -3.79 | 42.6 | 37.2 |
| ff | 46.43 | 48.15 | 47.29 | -3.64 | 19.6 | 16.5 |

### x_wn1_1.14_wn2_3.76: wn1 1.14 um, wp1 1.28 um, wn2 3.76 um, wp2 3.68 um; beta1 1.12, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.95 | 74.11 | 72.53 | -4.36 | 28.5 | 24.0 |
| ss | 113.25 | 116.58 | 114.91 | -2.89 | 43.0 | 37.1 |
| ff | 46.72 | 48.01 | 47.37 | -2.72 | 19.8 | 16.4 |

### x_wn1_1.14_wn2_3.80: wn1 1.14 um, wp1 1.28 um, wn2 3.80 um, wp2 3.64 um; beta1 1.12, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.39 | 73.91 | 72.65 | -3.47 | 28.8 | 23.9 |
| ss | 113.94 | 116.25 | 115.09 | -2.01 | 43.4 | 36.9 |
| ff | 47.00 | 47.87 | 47.44 | -1.83 | 19.9 | 16.4 |

### x_wn1_1.14_wn2_3.84: wn1 1.14 um, wp1 1.28 um, wn2 3.84 um, wp2 3.60 um; beta1 1.12, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.84 | 73.71 | 72.78 | -2.56 | 29.0 | 23.8 |
| ss | 114.65 | 115.93 | 115.29 | -1.11 | 43.8 | 36.8 |
| ff | 47.28 | 47.74 | 47.51 | -0.95 | 20.1 | 16.3 |

### x_wn1_1.16_wn2_3.68: wn1 1.16 um, wp1 1.26 um, wn2 3.68 um, wp2 3.76 um; beta1 1.09, beta2 1.02

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 69.50 | 75.38 | 72.44 | -8.11 | 28.0 | 24.4 |
| ss | 110.91 | 118.60 | 114.76 | -6.71 | 42.2 | 37.7 |
| ff | 45.77 | 48.83 | 47.30 | -6.48 | 19.4 | 16.7 |

### x_wn1_1.16_wn2_3.72: wn1 1.16 um, wp1 1.26 um, wn2 3.72 um, wp2 3.72 um; beta1 1.09, beta2 1.00

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 69.92 | 75.17 | 72.54 | -7.23 | 28.2 | 24.3 |
| ss | 111.57 | 118.26 | 114.91 | -5.82 | 42.5 | 37.5 |
| ff | 46.04 | 48.68 | 47.36 | -5.57 | 19.5 | 16.7 |

### x_wn1_1.16_wn2_3.76: wn1 1.16 um, wp1 1.26 um, wn2 3.76 um, wp2 3.68 um; beta1 1.09, beta2 0.98

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.35 | 74.96 | 72.66 | -6.33 | 28.5 | 24.2 |
| ss | 112.25 | 117.92 | 115.08 | -4.93 | 42.9 | 37.4 |
| ff | 46.32 | 48.54 | 47.43 | -4.68 | 19.7 | 16.6 |

### x_wn1_1.16_wn2_3.80: wn1 1.16 um, wp1 1.26 um, wn2 3.80 um, wp2 3.64 um; beta1 1.09, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.80 | 74.75 | 72.78 | -5.43 | 28.7 | 24.1 |
| ss | 112.93 | 117.59 | 115.26 | -4.04 | 43.3 | 37.3 |
| ff | 46.61 | 48.40 | 47.50 | -3.78 | 19.9 | 16.5 |

### x_wn1_1.16_wn2_3.84: wn1 1.16 um, wp1 1.26 um, wn2 3.84 um, wp2 3.60 um; beta1 1.09, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.24 | 74.55 | 72.90 | -4.54 | 29.0 | 24.0 |
| ss | 113.64 | 117.27 | 115.45 | -3.14 | 43.6 | 37.1 |
| ff | 46.91 | 48.27 | 47.59 | -2.85 | 20.1 | 16.4 |

### kit_sg13g2_buf_4: the kit's own layout

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 81.57 | 68.19 | 74.88 | +17.86 | 28.1 | 23.5 |
| ss | 131.13 | 107.83 | 119.48 | +19.51 | 43.0 | 36.6 |
| ff | 54.07 | 44.39 | 49.23 | +19.66 | 19.7 | 16.3 |

### current: the row before this run, wn1 0.84 um, wp1 1.58 um, wn2 2.60 um, wp2 4.84 um; beta1 1.88, beta2 1.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.96 | 71.70 | 71.83 | +0.36 | 25.4 | 25.4 |
| ss | 116.62 | 113.41 | 115.01 | +2.79 | 38.9 | 39.6 |
| ff | 47.28 | 46.77 | 47.02 | +1.10 | 17.7 | 17.6 |
