# Second review of the plan, case 1: buffer skew at fan-out 1 against fan-out 4

Run: 2026-12-22 (UTC), `python -m inskew.chain_load --extracted --corners tt ss ff`, corners tt (mos_tt, 1.2 V, 25 C), ss (mos_ss, 1.08 V, 125 C), ff (mos_ff, 1.32 V, -40 C), ngspice-45, 18 runs (one deck per cell, bench and corner) on 3 workers, 41 s wall time.

Benches: the FO1 chain is an ideal ramp, three shaping stages, the measured stage and two more, every stage the cell itself and each driving only the next stage's input; the FO4 bench is the one of the Inskew architecture, section 1 (inskew.fo4), self-driven. Both decks share the models, supplies, stimulus, DUT line and measures: delays 50 % to 50 % named by the output edge (t_LH: the output rises), input slews 20 % to 80 % at the kit Liberty's thresholds; skew = t_LH - t_HL. Sizes from the sizing table: isk_clkbuf_4 wn1 0.84, wp1 1.58 (ng 2), wn2 2.60, wp2 4.84 (ng 4) um; isk_buf_4 wn1 1.00, wp1 1.42 (ng 2), wn2 3.12, wp2 4.32 (ng 4) um. Netlists: every cell's, the kit's included, as `signoff extract` writes it (build/extracted/), so both sides carry the same parasitics.

## Corner tt, 1.2 V, 25 C

| cell | bench | t_LH (ps) | t_HL (ps) | skew t_LH - t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| isk_clkbuf_4 | FO1 chain | 57.25 | 57.72 | -0.46 | 17.2 | 17.3 |
| isk_clkbuf_4 | FO4 bench | 71.96 | 71.70 | +0.26 | 25.4 | 25.4 |
| isk_buf_4 | FO1 chain | 53.51 | 59.87 | -6.36 | 16.5 | 17.6 |
| isk_buf_4 | FO4 bench | 69.40 | 72.58 | -3.18 | 26.0 | 24.4 |
| sg13g2_buf_4 | FO1 chain | 65.45 | 55.63 | +9.82 | 19.2 | 16.5 |
| sg13g2_buf_4 | FO4 bench | 81.57 | 68.19 | +13.37 | 28.1 | 23.5 |

| cell | skew FO1 (ps) | skew FO4 (ps) | skew_FO1 - skew_FO4 (ps) | FO1 skew past +-2 ps | skew_FO1 - skew_FO4 past +-2 ps |
|---|---|---|---|---|---|
| isk_clkbuf_4 | -0.46 | +0.26 | -0.72 | no | no |
| isk_buf_4 | -6.36 | -3.18 | -3.18 | yes | yes |
| sg13g2_buf_4 | +9.82 | +13.37 | -3.55 | yes | yes |

The case does not hold for isk_clkbuf_4 at the typical corner: it reads +0.26 ps on the FO4 bench and -0.46 ps per stage at fan-out 1, so a fan-out-1 chain would misread its in-tree skew by 0.72 ps, within 2 ps. The load does move the skew of the buffers not matched: skew_FO1 - skew_FO4 is -3.18 ps for isk_buf_4 and -3.55 ps for sg13g2_buf_4, past 2 ps, so a chain of them at fan-out 1 would not recover the FO4 bench's skew within 2 ps. These are extracted (`signoff extract`, Magic, C only) readings.

## Corner ss, 1.08 V, 125 C

| cell | bench | t_LH (ps) | t_HL (ps) | skew t_LH - t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| isk_clkbuf_4 | FO1 chain | 94.05 | 91.14 | +2.91 | 27.1 | 27.1 |
| isk_clkbuf_4 | FO4 bench | 116.62 | 113.41 | +3.21 | 38.9 | 39.6 |
| isk_buf_4 | FO1 chain | 87.16 | 94.34 | -7.18 | 25.7 | 27.4 |
| isk_buf_4 | FO4 bench | 111.50 | 114.37 | -2.87 | 39.4 | 37.8 |
| sg13g2_buf_4 | FO1 chain | 106.56 | 87.87 | +18.69 | 30.2 | 25.7 |
| sg13g2_buf_4 | FO4 bench | 131.13 | 107.83 | +23.31 | 43.0 | 36.6 |

| cell | skew FO1 (ps) | skew FO4 (ps) | skew_FO1 - skew_FO4 (ps) | FO1 skew past +-2 ps | skew_FO1 - skew_FO4 past +-2 ps |
|---|---|---|---|---|---|
| isk_clkbuf_4 | +2.91 | +3.21 | -0.29 | yes | no |
| isk_buf_4 | -7.18 | -2.87 | -4.31 | yes | yes |
| sg13g2_buf_4 | +18.69 | +23.31 | -4.62 | yes | yes |

The case does not hold for isk_clkbuf_4 at corner ss: it reads +3.21 ps on the FO4 bench and +2.91 ps per stage at fan-out 1, so a fan-out-1 chain would misread its in-tree skew by 0.29 ps, within 2 ps. The load does move the skew of the buffers not matched: skew_FO1 - skew_FO4 is -4.31 ps for isk_buf_4 and -4.62 ps for sg13g2_buf_4, past 2 ps, so a chain of them at fan-out 1 would not recover the FO4 bench's skew within 2 ps. These are extracted (`signoff extract`, Magic, C only) readings.

## Corner ff, 1.32 V, -40 C

| cell | bench | t_LH (ps) | t_HL (ps) | skew t_LH - t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| isk_clkbuf_4 | FO1 chain | 37.59 | 37.18 | +0.41 | 12.0 | 11.7 |
| isk_clkbuf_4 | FO4 bench | 47.28 | 46.77 | +0.52 | 17.7 | 17.6 |
| isk_buf_4 | FO1 chain | 35.32 | 38.47 | -3.15 | 11.4 | 11.8 |
| isk_buf_4 | FO4 bench | 45.71 | 47.21 | -1.50 | 18.1 | 16.8 |
| sg13g2_buf_4 | FO1 chain | 43.39 | 35.77 | +7.62 | 13.4 | 11.1 |
| sg13g2_buf_4 | FO4 bench | 54.07 | 44.39 | +9.68 | 19.7 | 16.3 |

| cell | skew FO1 (ps) | skew FO4 (ps) | skew_FO1 - skew_FO4 (ps) | FO1 skew past +-2 ps | skew_FO1 - skew_FO4 past +-2 ps |
|---|---|---|---|---|---|
| isk_clkbuf_4 | +0.41 | +0.52 | -0.11 | no | no |
| isk_buf_4 | -3.15 | -1.50 | -1.65 | yes | no |
| sg13g2_buf_4 | +7.62 | +9.68 | -2.06 | yes | yes |

The case does not hold for isk_clkbuf_4 at corner ff: it reads +0.52 ps on the FO4 bench and +0.41 ps per stage at fan-out 1, so a fan-out-1 chain would misread its in-tree skew by 0.11 ps, within 2 ps. The load does move the skew of the buffers not matched: skew_FO1 - skew_FO4 is -2.06 ps for sg13g2_buf_4, past 2 ps, so a chain of them at fan-out 1 would not recover the FO4 bench's skew within 2 ps. skew_FO1 - skew_FO4 is -1.65 ps for isk_buf_4, within 2 ps. These are extracted (`signoff extract`, Magic, C only) readings.
