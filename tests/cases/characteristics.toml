# ============================================================================
# characteristics.toml    Small configuration case of the characteristics table
# ============================================================================

include = "tests/cases/characteristics.limits.toml"
name    = "characteristics"

[[corner]]
name    = "fast_hot"
process = "ff"

[library]
cells = ["lna", "buffer"]

[[spec]]
name    = "chain_gain_fast_hot"
figure  = "sparam.s21_min_db"
min     = 0.0
unit    = "dB"
corners = ["fast_hot"]

[[spec]]
name    = "noise_figure"
figure  = "noise.nf_db"
max     = 6.0
unit    = "dB"
corners = ["slow_hot", "fast_hot"]

[[spec]]
name    = "gain_difference_mismatch"
figure  = "sparam.gain_diff_db"
max     = 1.0
unit    = "dB"
samples = 30

[[spec]]
name    = "lattice_equation_phase"
figure  = "lattice.lattice_phase_diff_deg"
max     = 0.5
corners = ["tt"]
