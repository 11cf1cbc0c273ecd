# The [vary] table of spec/bounds.toml with two samples, one fewer than Shapiro-Wilk takes.
[vary]
samples = 2
seed = 7
sigma_rel_vdd = 0.10
sigma_rel_tox = 0.10
