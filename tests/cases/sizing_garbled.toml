l = 0.13
grid = 0.01
[isk_inv_1
kind = "inv"
ng = = 1
