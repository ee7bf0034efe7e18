# Test input written for tests/test_study_checkset.py: a study report without its check-set section

## 6. Something else

| check | value | unit | tolerance (%) |
|---|---|---|---|
| strength r (Ieff n/p) | 1.9806 | - | 0.2 |
