# isk_clkbuf_4 FO4 search, extracted netlists, three corners

Run: 2026-12-22 (UTC), `python -m inskew.clkbuf_search --extracted --workers 3 --write-sizing`, corners tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C, ngspice-45, 111 runs (35 grid candidates, the kit cell and the row before this run at 3 corners each) after 37 extractions, on 3 workers, 637 s wall time.

Bench: the self-driven FO4 bench of docs/clkbuf-search.md (inskew.fo4.deck: every stage, load and terminal copy is the candidate cell; delays 50 % to 50 % named by the output edge, slews 20 % to 80 %), here on the netlist that `signoff extract` writes from the layout drawn by inskew.layout.buffer (inskew.extract: one folder and one extraction a candidate). The kit sg13g2_buf_4 is extracted by the same command from the kit's own layout. Corners from signoff/central.limits.toml: tt 1.2 V 25 C (mos_tt), ss 1.08 V 125 C (mos_ss), ff 1.32 V -40 C (mos_ff).

Sizes: the stage totals are the kit sg13g2_buf_4's, read from its netlist: first stage 2.42 um over 2 fingers, output stage 7.44 um over 4 fingers. Grid: first-stage NMOS finger 0.55 to 0.59 um, output-stage NMOS finger 0.95 to 1.01 um, in 10 nm steps (35 candidates); each PMOS finger takes the rest of its stage's finger total. 0.62 um is the least output-stage NMOS finger (PMOS finger 1.24 um, the row's widest).

The grid lies well below the schematic search's ratios (docs/clkbuf-search.md: first-stage NMOS finger 0.42 um, output stage 0.65 um): on the extracted netlist the spread of the mismatch over the corners narrows as both stages' ratios fall, so the least worst-corner point lies at lower ratios; a first run of this search on a grid around that row (first-stage NMOS finger 0.41 to 0.44 um, output stage 0.62 to 0.68 um) found its best point in that grid's corner (0.44, 0.68 um).

Chosen: least worst-corner |mismatch| among the candidates whose tt mismatch is within the specification's -5 to 5 %; ties go to the least tt average delay, then to the first. Ratios are the realised Wp/Wn; widths are totals over the fingers.

## Candidates

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_wn1_1.10_wn2_3.80 | 1.10 | 1.32 | 3.80 | 3.64 | 1.20 | 0.96 | +0.48 | +2.07 | +2.06 | 2.07 | 72.45 |
| x_wn1_1.10_wn2_3.84 | 1.10 | 1.32 | 3.84 | 3.60 | 1.20 | 0.94 | +1.39 | +2.97 | +2.95 | 2.97 | 72.59 |
| x_wn1_1.10_wn2_3.88 | 1.10 | 1.32 | 3.88 | 3.56 | 1.20 | 0.92 | +2.28 | +3.86 | +3.85 | 3.86 | 72.72 |
| x_wn1_1.10_wn2_3.92 | 1.10 | 1.32 | 3.92 | 3.52 | 1.20 | 0.90 | +3.18 | +4.76 | +4.75 | 4.76 | 72.86 |
| x_wn1_1.10_wn2_3.96 | 1.10 | 1.32 | 3.96 | 3.48 | 1.20 | 0.88 | +4.09 | +5.66 | +5.69 | 5.69 | 73.01 |
| x_wn1_1.10_wn2_4.00 | 1.10 | 1.32 | 4.00 | 3.44 | 1.20 | 0.86 | +4.99 | +6.56 | +6.57 | 6.57 | 73.16 |
| x_wn1_1.10_wn2_4.04 | 1.10 | 1.32 | 4.04 | 3.40 | 1.20 | 0.84 | +5.92 | +7.47 | +7.49 | 7.49 | 73.33 |
| x_wn1_1.12_wn2_3.80 | 1.12 | 1.30 | 3.80 | 3.64 | 1.16 | 0.96 | -1.49 | +0.03 | +0.11 | 1.49 | 72.54 |
| x_wn1_1.12_wn2_3.84 | 1.12 | 1.30 | 3.84 | 3.60 | 1.16 | 0.94 | -0.59 | +0.92 | +1.02 | 1.02 | 72.67 |
| x_wn1_1.12_wn2_3.88 | 1.12 | 1.30 | 3.88 | 3.56 | 1.16 | 0.92 | +0.31 | +1.82 | +1.91 | 1.91 | 72.80 |
| x_wn1_1.12_wn2_3.92 | 1.12 | 1.30 | 3.92 | 3.52 | 1.16 | 0.90 | +1.21 | +2.72 | +2.82 | 2.82 | 72.94 |
| x_wn1_1.12_wn2_3.96 | 1.12 | 1.30 | 3.96 | 3.48 | 1.16 | 0.88 | +2.12 | +3.62 | +3.71 | 3.71 | 73.09 |
| x_wn1_1.12_wn2_4.00 | 1.12 | 1.30 | 4.00 | 3.44 | 1.16 | 0.86 | +3.04 | +4.53 | +4.64 | 4.64 | 73.25 |
| x_wn1_1.12_wn2_4.04 | 1.12 | 1.30 | 4.04 | 3.40 | 1.16 | 0.84 | +3.94 | +5.44 | +5.56 | 5.56 | 73.40 |
| x_wn1_1.14_wn2_3.80 | 1.14 | 1.28 | 3.80 | 3.64 | 1.12 | 0.96 | -3.47 | -2.01 | -1.83 | 3.47 | 72.65 |
| x_wn1_1.14_wn2_3.84 | 1.14 | 1.28 | 3.84 | 3.60 | 1.12 | 0.94 | -2.56 | -1.11 | -0.95 | 2.56 | 72.78 |
| x_wn1_1.14_wn2_3.88 | 1.14 | 1.28 | 3.88 | 3.56 | 1.12 | 0.92 | -1.66 | -0.22 | -0.03 | 1.66 | 72.91 |
| x_wn1_1.14_wn2_3.92 | 1.14 | 1.28 | 3.92 | 3.52 | 1.12 | 0.90 | -0.77 | +0.69 | +0.88 | 0.88 | 73.04 |
| x_wn1_1.14_wn2_3.96 | 1.14 | 1.28 | 3.96 | 3.48 | 1.12 | 0.88 | +0.16 | +1.59 | +1.79 | 1.79 | 73.20 |
| x_wn1_1.14_wn2_4.00 | 1.14 | 1.28 | 4.00 | 3.44 | 1.12 | 0.86 | +1.06 | +2.50 | +2.70 | 2.70 | 73.35 |
| x_wn1_1.14_wn2_4.04 | 1.14 | 1.28 | 4.04 | 3.40 | 1.12 | 0.84 | +1.98 | +3.41 | +3.61 | 3.61 | 73.50 |
| x_wn1_1.16_wn2_3.80 | 1.16 | 1.26 | 3.80 | 3.64 | 1.09 | 0.96 | -5.43 | -4.04 | -3.78 | 5.43 | 72.78 |
| x_wn1_1.16_wn2_3.84 | 1.16 | 1.26 | 3.84 | 3.60 | 1.09 | 0.94 | -4.54 | -3.14 | -2.85 | 4.54 | 72.90 |
| x_wn1_1.16_wn2_3.88 | 1.16 | 1.26 | 3.88 | 3.56 | 1.09 | 0.92 | -3.63 | -2.25 | -1.98 | 3.63 | 73.03 |
| x_wn1_1.16_wn2_3.92 | 1.16 | 1.26 | 3.92 | 3.52 | 1.09 | 0.90 | -2.72 | -1.34 | -1.06 | 2.72 | 73.17 |
| x_wn1_1.16_wn2_3.96 | 1.16 | 1.26 | 3.96 | 3.48 | 1.09 | 0.88 | -1.82 | -0.43 | -0.14 | 1.82 | 73.31 |
| x_wn1_1.16_wn2_4.00 | 1.16 | 1.26 | 4.00 | 3.44 | 1.09 | 0.86 | -0.90 | +0.47 | +0.77 | 0.90 | 73.47 |
| x_wn1_1.16_wn2_4.04 | 1.16 | 1.26 | 4.04 | 3.40 | 1.09 | 0.84 | +0.02 | +1.39 | +1.69 | 1.69 | 73.62 |
| x_wn1_1.18_wn2_3.80 | 1.18 | 1.24 | 3.80 | 3.64 | 1.05 | 0.96 | -7.41 | -6.07 | -5.72 | 7.41 | 72.93 |
| x_wn1_1.18_wn2_3.84 | 1.18 | 1.24 | 3.84 | 3.60 | 1.05 | 0.94 | -6.51 | -5.17 | -4.83 | 6.51 | 73.05 |
| x_wn1_1.18_wn2_3.88 | 1.18 | 1.24 | 3.88 | 3.56 | 1.05 | 0.92 | -5.60 | -4.28 | -3.90 | 5.60 | 73.18 |
| x_wn1_1.18_wn2_3.92 | 1.18 | 1.24 | 3.92 | 3.52 | 1.05 | 0.90 | -4.70 | -3.37 | -2.99 | 4.70 | 73.32 |
| x_wn1_1.18_wn2_3.96 | 1.18 | 1.24 | 3.96 | 3.48 | 1.05 | 0.88 | -3.78 | -2.46 | -2.10 | 3.78 | 73.46 |
| x_wn1_1.18_wn2_4.00 | 1.18 | 1.24 | 4.00 | 3.44 | 1.05 | 0.86 | -2.86 | -1.55 | -1.16 | 2.86 | 73.61 |
| x_wn1_1.18_wn2_4.04 | 1.18 | 1.24 | 4.04 | 3.40 | 1.05 | 0.84 | -1.95 | -0.63 | -0.25 | 1.95 | 73.77 |

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | worst \|mismatch\| (%) |
|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 | 2 | 1.14 | 1.28 | 4 | 3.92 | 3.52 | 1.12 | 0.90 | 0.88 |

Run x_wn1_1.14_wn2_3.92. First-stage NMOS finger 0.57 um: inside the grid; output-stage NMOS finger 0.98 um: inside the grid. Its tt mismatch, -0.77 %, is within the specification's -5 to 5 %.

## Against the row before this run and the kit cell

| run | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) | beta1 (Wp/Wn) | beta2 (Wp/Wn) | mismatch tt (%) | mismatch ss (%) | mismatch ff (%) | worst \|mismatch\| (%) | average tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| isk_clkbuf_4 (chosen, x_wn1_1.14_wn2_3.92) | 1.14 | 1.28 | 3.92 | 3.52 | 1.12 | 0.90 | -0.77 | +0.69 | +0.88 | 0.88 | 73.04 |
| isk_clkbuf_4 (row before this run, current) | 0.84 | 1.58 | 2.60 | 4.84 | 1.88 | 1.86 | +0.36 | +2.79 | +1.10 | 2.79 | 71.83 |
| sg13g2_buf_4 (kit layout) | | | | | | | +17.86 | +19.51 | +19.66 | 19.66 | 74.88 |

## Each candidate at each corner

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

### x_wn1_1.10_wn2_3.88: wn1 1.10 um, wp1 1.32 um, wn2 3.88 um, wp2 3.56 um; beta1 1.20, beta2 0.92

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.55 | 71.89 | 72.72 | +2.28 | 29.5 | 23.3 |
| ss | 117.48 | 113.03 | 115.25 | +3.86 | 44.4 | 36.0 |
| ff | 48.41 | 46.58 | 47.49 | +3.85 | 20.4 | 16.0 |

### x_wn1_1.10_wn2_3.92: wn1 1.10 um, wp1 1.32 um, wn2 3.92 um, wp2 3.52 um; beta1 1.20, beta2 0.90

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.02 | 71.70 | 72.86 | +3.18 | 29.7 | 23.2 |
| ss | 118.22 | 112.72 | 115.47 | +4.76 | 44.8 | 35.9 |
| ff | 48.71 | 46.45 | 47.58 | +4.75 | 20.6 | 15.9 |

### x_wn1_1.10_wn2_3.96: wn1 1.10 um, wp1 1.32 um, wn2 3.96 um, wp2 3.48 um; beta1 1.20, beta2 0.88

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.50 | 71.51 | 73.01 | +4.09 | 30.0 | 23.1 |
| ss | 118.97 | 112.42 | 115.70 | +5.66 | 45.2 | 35.7 |
| ff | 49.03 | 46.32 | 47.68 | +5.69 | 20.7 | 15.9 |

### x_wn1_1.10_wn2_4.00: wn1 1.10 um, wp1 1.32 um, wn2 4.00 um, wp2 3.44 um; beta1 1.20, beta2 0.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.99 | 71.33 | 73.16 | +4.99 | 30.3 | 23.0 |
| ss | 119.74 | 112.13 | 115.94 | +6.56 | 45.7 | 35.6 |
| ff | 49.34 | 46.20 | 47.77 | +6.57 | 20.9 | 15.8 |

### x_wn1_1.10_wn2_4.04: wn1 1.10 um, wp1 1.32 um, wn2 4.04 um, wp2 3.40 um; beta1 1.20, beta2 0.84

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 75.50 | 71.16 | 73.33 | +5.92 | 30.6 | 23.0 |
| ss | 120.53 | 111.85 | 116.19 | +7.47 | 46.1 | 35.5 |
| ff | 49.66 | 46.08 | 47.87 | +7.49 | 21.1 | 15.7 |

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

### x_wn1_1.12_wn2_3.88: wn1 1.12 um, wp1 1.30 um, wn2 3.88 um, wp2 3.56 um; beta1 1.16, beta2 0.92

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.92 | 72.69 | 72.80 | +0.31 | 29.4 | 23.5 |
| ss | 116.40 | 114.30 | 115.35 | +1.82 | 44.3 | 36.3 |
| ff | 47.99 | 47.08 | 47.54 | +1.91 | 20.3 | 16.1 |

### x_wn1_1.12_wn2_3.92: wn1 1.12 um, wp1 1.30 um, wn2 3.92 um, wp2 3.52 um; beta1 1.16, beta2 0.90

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.38 | 72.50 | 72.94 | +1.21 | 29.7 | 23.4 |
| ss | 117.14 | 114.00 | 115.57 | +2.72 | 44.7 | 36.2 |
| ff | 48.30 | 46.95 | 47.62 | +2.82 | 20.5 | 16.0 |

### x_wn1_1.12_wn2_3.96: wn1 1.12 um, wp1 1.30 um, wn2 3.96 um, wp2 3.48 um; beta1 1.16, beta2 0.88

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.86 | 72.32 | 73.09 | +2.12 | 29.9 | 23.3 |
| ss | 117.89 | 113.70 | 115.79 | +3.62 | 45.1 | 36.1 |
| ff | 48.60 | 46.83 | 47.71 | +3.71 | 20.7 | 16.0 |

### x_wn1_1.12_wn2_4.00: wn1 1.12 um, wp1 1.30 um, wn2 4.00 um, wp2 3.44 um; beta1 1.16, beta2 0.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.36 | 72.13 | 73.25 | +3.04 | 30.2 | 23.3 |
| ss | 118.65 | 113.40 | 116.03 | +4.53 | 45.5 | 35.9 |
| ff | 48.92 | 46.70 | 47.81 | +4.64 | 20.9 | 15.9 |

### x_wn1_1.12_wn2_4.04: wn1 1.12 um, wp1 1.30 um, wn2 4.04 um, wp2 3.40 um; beta1 1.16, beta2 0.84

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.85 | 71.96 | 73.40 | +3.94 | 30.5 | 23.2 |
| ss | 119.44 | 113.11 | 116.28 | +5.44 | 45.9 | 35.8 |
| ff | 49.25 | 46.58 | 47.91 | +5.56 | 21.0 | 15.9 |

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

### x_wn1_1.14_wn2_3.88: wn1 1.14 um, wp1 1.28 um, wn2 3.88 um, wp2 3.56 um; beta1 1.12, beta2 0.92

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.30 | 73.52 | 72.91 | -1.66 | 29.3 | 23.7 |
| ss | 115.36 | 115.61 | 115.49 | -0.22 | 44.1 | 36.6 |
| ff | 47.59 | 47.60 | 47.60 | -0.03 | 20.3 | 16.3 |

### x_wn1_1.14_wn2_3.92: wn1 1.14 um, wp1 1.28 um, wn2 3.92 um, wp2 3.52 um; beta1 1.12, beta2 0.90

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.76 | 73.33 | 73.04 | -0.77 | 29.6 | 23.6 |
| ss | 116.10 | 115.30 | 115.70 | +0.69 | 44.6 | 36.5 |
| ff | 47.89 | 47.47 | 47.68 | +0.88 | 20.5 | 16.2 |

### x_wn1_1.14_wn2_3.96: wn1 1.14 um, wp1 1.28 um, wn2 3.96 um, wp2 3.48 um; beta1 1.12, beta2 0.88

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.25 | 73.14 | 73.20 | +0.16 | 29.9 | 23.6 |
| ss | 116.85 | 115.00 | 115.93 | +1.59 | 45.0 | 36.4 |
| ff | 48.20 | 47.35 | 47.77 | +1.79 | 20.6 | 16.1 |

### x_wn1_1.14_wn2_4.00: wn1 1.14 um, wp1 1.28 um, wn2 4.00 um, wp2 3.44 um; beta1 1.12, beta2 0.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.73 | 72.96 | 73.35 | +1.06 | 30.1 | 23.5 |
| ss | 117.61 | 114.71 | 116.16 | +2.50 | 45.4 | 36.3 |
| ff | 48.51 | 47.22 | 47.86 | +2.70 | 20.8 | 16.1 |

### x_wn1_1.14_wn2_4.04: wn1 1.14 um, wp1 1.28 um, wn2 4.04 um, wp2 3.40 um; beta1 1.12, beta2 0.84

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 74.23 | 72.78 | 73.50 | +1.98 | 30.5 | 23.4 |
| ss | 118.39 | 114.42 | 116.41 | +3.41 | 45.8 | 36.1 |
| ff | 48.83 | 47.09 | 47.96 | +3.61 | 21.0 | 16.0 |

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

### x_wn1_1.16_wn2_3.88: wn1 1.16 um, wp1 1.26 um, wn2 3.88 um, wp2 3.56 um; beta1 1.09, beta2 0.92

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.71 | 74.36 | 73.03 | -3.63 | 29.2 | 23.9 |
| ss | 114.35 | 116.95 | 115.65 | -2.25 | 44.0 | 37.0 |
| ff | 47.19 | 48.13 | 47.66 | -1.98 | 20.2 | 16.4 |

### x_wn1_1.16_wn2_3.92: wn1 1.16 um, wp1 1.26 um, wn2 3.92 um, wp2 3.52 um; beta1 1.09, beta2 0.90

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.17 | 74.17 | 73.17 | -2.72 | 29.5 | 23.9 |
| ss | 115.08 | 116.64 | 115.86 | -1.34 | 44.4 | 36.9 |
| ff | 47.49 | 48.00 | 47.75 | -1.06 | 20.4 | 16.3 |

### x_wn1_1.16_wn2_3.96: wn1 1.16 um, wp1 1.26 um, wn2 3.96 um, wp2 3.48 um; beta1 1.09, beta2 0.88

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.65 | 73.98 | 73.31 | -1.82 | 29.8 | 23.8 |
| ss | 115.83 | 116.34 | 116.08 | -0.43 | 44.9 | 36.7 |
| ff | 47.80 | 47.87 | 47.84 | -0.14 | 20.6 | 16.3 |

### x_wn1_1.16_wn2_4.00: wn1 1.16 um, wp1 1.26 um, wn2 4.00 um, wp2 3.44 um; beta1 1.09, beta2 0.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.14 | 73.79 | 73.47 | -0.90 | 30.1 | 23.7 |
| ss | 116.59 | 116.04 | 116.32 | +0.47 | 45.3 | 36.6 |
| ff | 48.12 | 47.75 | 47.93 | +0.77 | 20.8 | 16.2 |

### x_wn1_1.16_wn2_4.04: wn1 1.16 um, wp1 1.26 um, wn2 4.04 um, wp2 3.40 um; beta1 1.09, beta2 0.84

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.63 | 73.61 | 73.62 | +0.02 | 30.4 | 23.6 |
| ss | 117.37 | 115.75 | 116.56 | +1.39 | 45.7 | 36.5 |
| ff | 48.44 | 47.62 | 48.03 | +1.69 | 21.0 | 16.2 |

### x_wn1_1.18_wn2_3.80: wn1 1.18 um, wp1 1.24 um, wn2 3.80 um, wp2 3.64 um; beta1 1.05, beta2 0.96

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.23 | 75.63 | 72.93 | -7.41 | 28.7 | 24.3 |
| ss | 111.97 | 118.98 | 115.48 | -6.07 | 43.1 | 37.6 |
| ff | 46.23 | 48.95 | 47.59 | -5.72 | 19.8 | 16.6 |

### x_wn1_1.18_wn2_3.84: wn1 1.18 um, wp1 1.24 um, wn2 3.84 um, wp2 3.60 um; beta1 1.05, beta2 0.94

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 70.67 | 75.43 | 73.05 | -6.51 | 28.9 | 24.3 |
| ss | 112.67 | 118.66 | 115.66 | -5.17 | 43.5 | 37.5 |
| ff | 46.51 | 48.82 | 47.67 | -4.83 | 20.0 | 16.6 |

### x_wn1_1.18_wn2_3.88: wn1 1.18 um, wp1 1.24 um, wn2 3.88 um, wp2 3.56 um; beta1 1.05, beta2 0.92

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.14 | 75.23 | 73.18 | -5.60 | 29.2 | 24.2 |
| ss | 113.39 | 118.34 | 115.86 | -4.28 | 43.9 | 37.3 |
| ff | 46.82 | 48.68 | 47.75 | -3.90 | 20.2 | 16.5 |

### x_wn1_1.18_wn2_3.92: wn1 1.18 um, wp1 1.24 um, wn2 3.92 um, wp2 3.52 um; beta1 1.05, beta2 0.90

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 71.60 | 75.04 | 73.32 | -4.70 | 29.5 | 24.1 |
| ss | 114.11 | 118.03 | 116.07 | -3.37 | 44.3 | 37.2 |
| ff | 47.12 | 48.55 | 47.83 | -2.99 | 20.3 | 16.5 |

### x_wn1_1.18_wn2_3.96: wn1 1.18 um, wp1 1.24 um, wn2 3.96 um, wp2 3.48 um; beta1 1.05, beta2 0.88

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.07 | 74.85 | 73.46 | -3.78 | 29.8 | 24.0 |
| ss | 114.86 | 117.72 | 116.29 | -2.46 | 44.7 | 37.1 |
| ff | 47.41 | 48.42 | 47.92 | -2.10 | 20.5 | 16.4 |

### x_wn1_1.18_wn2_4.00: wn1 1.18 um, wp1 1.24 um, wn2 4.00 um, wp2 3.44 um; beta1 1.05, beta2 0.86

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 72.56 | 74.66 | 73.61 | -2.86 | 30.0 | 23.9 |
| ss | 115.62 | 117.42 | 116.52 | -1.55 | 45.2 | 37.0 |
| ff | 47.74 | 48.29 | 48.01 | -1.16 | 20.7 | 16.4 |

### x_wn1_1.18_wn2_4.04: wn1 1.18 um, wp1 1.24 um, wn2 4.04 um, wp2 3.40 um; beta1 1.05, beta2 0.84

| corner | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| tt | 73.05 | 74.48 | 73.77 | -1.95 | 30.3 | 23.9 |
| ss | 116.40 | 117.13 | 116.77 | -0.63 | 45.6 | 36.9 |
| ff | 48.05 | 48.17 | 48.11 | -0.25 | 20.9 | 16.3 |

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
