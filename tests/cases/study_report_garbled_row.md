# Test input written for tests/test_study_checkset.py: a check-set row whose value is garbled

## 7. Check set (CI)

| check | value | unit | tolerance (%) |
|---|---|---|---|
| strength r (Ieff n/p) | 1.98x6 | - | 0.2 |
| grid s 0.0186 g 1 beta 1.4000 tpd_hl_y | 20.1234 | ps | 0.5 |
