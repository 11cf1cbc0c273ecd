# The [vary] table of spec/bounds.toml with a seed of -1, which numpy's default_rng refuses.
[vary]
samples = 100
seed = -1
sigma_rel_vdd = 0.10
sigma_rel_tox = 0.10
