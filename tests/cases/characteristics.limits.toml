# ============================================================================
# characteristics.limits.toml    Small limits case of the characteristics table
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "slow_hot"
process = "ss"

[[corner]]
name    = "slow_hot_bcs"
process = "ss"

[[corner]]
name    = "slow_cold"
process = "ss"

[[corner]]
name    = "fast_cold"
process = "ff"

[[spec]]
name   = "phase_difference"
figure = "sparam.phase_err_deg"
max    = 6.0
unit   = "deg"
about  = "held at every corner"

[[spec]]
name    = "phase_difference_mismatch"
figure  = "sparam.phase_err_deg"
max     = 6.0
unit    = "deg"
samples = 30

[[spec]]
name    = "chain_gain"
figure  = "sparam.s21_min_db"
min     = 0.0
unit    = "dB"
corners = ["slow_hot", "slow_hot_bcs"]
reason  = "held at two corners"

[[spec]]
name   = "function_corners"
figure = "switch.flip_deg"
min    = 174.0
max    = 186.0
unit   = "deg"

[[spec]]
name   = "model_agreement"
figure = "model.dphi_err_deg"
max    = 1.5

[[spec]]
name    = "noise_figure_typical"
figure  = "noise.nf_db"
max     = 4.5
unit    = "dB"
corners = ["tt"]
stretch = true
