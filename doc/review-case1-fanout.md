# Second review of the plan, case 1: buffer skew at fan-out 1 against fan-out 4

Run: 2026-12-22 (UTC), `python -m inskew.chain_load`, corners tt (mos_tt, 1.2 V, 25 C), ngspice-45, 6 runs (one deck per cell, bench and corner) on 3 workers, 6 s wall time.

Benches: the FO1 chain is an ideal ramp, three shaping stages, the measured stage and two more, every stage the cell itself and each driving only the next stage's input; the FO4 bench is the one of the Inskew architecture, section 1 (inskew.fo4), self-driven. Both decks share the models, supplies, stimulus, DUT line and measures: delays 50 % to 50 % named by the output edge (t_LH: the output rises), input slews 20 % to 80 % at the kit Liberty's thresholds; skew = t_LH - t_HL. Sizes from the sizing table: isk_clkbuf_4 wn1 0.84, wp1 1.58 (ng 2), wn2 2.60, wp2 4.84 (ng 4) um; isk_buf_4 wn1 1.00, wp1 1.42 (ng 2), wn2 3.12, wp2 4.32 (ng 4) um. sg13g2_buf_4 is the kit's schematic netlist by .include. These are schematic-level readings (no parasitics), not extracted ones; the extracted cells may read differently.

| cell | bench | t_LH (ps) | t_HL (ps) | skew t_LH - t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|
| isk_clkbuf_4 | FO1 chain | 58.66 | 59.98 | -1.31 | 17.0 | 16.8 |
| isk_clkbuf_4 | FO4 bench | 74.85 | 75.11 | -0.26 | 25.9 | 25.5 |
| isk_buf_4 | FO1 chain | 54.19 | 61.57 | -7.38 | 16.0 | 17.0 |
| isk_buf_4 | FO4 bench | 71.36 | 75.24 | -3.87 | 26.2 | 24.4 |
| sg13g2_buf_4 | FO1 chain | 65.32 | 56.09 | +9.23 | 18.5 | 15.8 |
| sg13g2_buf_4 | FO4 bench | 83.41 | 70.02 | +13.38 | 28.5 | 23.7 |

| cell | skew FO1 (ps) | skew FO4 (ps) | skew_FO1 - skew_FO4 (ps) | FO1 skew past +-2 ps | skew_FO1 - skew_FO4 past +-2 ps |
|---|---|---|---|---|---|
| isk_clkbuf_4 | -1.31 | -0.26 | -1.05 | no | no |
| isk_buf_4 | -7.38 | -3.87 | -3.50 | yes | yes |
| sg13g2_buf_4 | +9.23 | +13.38 | -4.16 | yes | yes |

The case does not hold for isk_clkbuf_4 at the typical corner: it reads -0.26 ps on the FO4 bench and -1.31 ps per stage at fan-out 1, so a fan-out-1 chain would misread its in-tree skew by 1.05 ps, within 2 ps. The load does move the skew of the buffers not matched: skew_FO1 - skew_FO4 is -3.50 ps for isk_buf_4 and -4.16 ps for sg13g2_buf_4, past 2 ps, so a chain of them at fan-out 1 would not recover the FO4 bench's skew within 2 ps. These are schematic-level readings at one corner, not extracted: the extracted cells and the other corners are not run here.
