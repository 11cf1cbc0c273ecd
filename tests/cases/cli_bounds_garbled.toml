# A bounds file cut short: the [op_vs_tran] table has no closing bracket.
[settle]
min_hold_s = 5e-6

[op_vs_tran
rel = 0.05
