# ---------------------------------------------------------------------------
# small.limits.toml  locked rows of the figures test
# ---------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.98
temp    = 125

[[spec]]
name   = "noise_1k"
about  = "Output noise density at 1 kHz"
figure = "noise.vref_noise_nv"
max    = 400
unit   = "nV/rtHz"
at     = { temp = [-40, 125] }

[[spec]]
name   = "psrr_1k"
about  = "PSRR at 1 kHz"
figure = "psrr.psrr_1k_db"
min    = 45
unit   = "dB"

[[spec]]
name   = "vref_corners"
about  = "Vref at the middle trim code"
figure = "dc.vref_v"
min    = 1.14
max    = 1.26
unit   = "V"

[[spec]]
name      = "vref_sigma"
about     = "1-sigma spread of Vref before trim"
figure    = "mismatch.vref_mv"
max       = 6
unit      = "mV"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "noise_lf"
about   = "0.1 to 10 Hz output noise"
figure  = "model.noise_lf_uvrms"
max     = 20
unit    = "uVrms"
stretch = true

[[spec]]
name    = "model_noise"
about   = "Model against transistors"
figure  = "model.noise_error_db"
max     = 1.5
unit    = "dB"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "lde_alpha"
about   = "Largest alpha difference"
figure  = "lde.alpha_mismatch_pct"
max     = 2
unit    = "%"
corners = ["tt"]
reason  = "geometry"
