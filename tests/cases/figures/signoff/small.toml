# ---------------------------------------------------------------------------
# small.toml  configuration of the figures test
# ---------------------------------------------------------------------------

include = "signoff/small.limits.toml"

[library]
cells     = ["lbg_core", "lbg_amp", "lbg_bias"]
schematic = "circuit/{cell}.spice"

[[cell]]
name      = "lbg_core"
layout    = "build/layout/lbg_core.gds"
extracted = "build/layout/lbg_core_annotated.spice"

[[bench]]
name    = "dc"
command = "python3 bench/run.py bench/dc.sp"

[[bench]]
name       = "lde"
command    = "python3 bench/lde.py"
no_corners = "geometry"

[[spec]]
name    = "restart_mismatch"
about   = "Start-up, every one of the mismatch samples"
figure  = "restart_mismatch.settle_us"
max     = 100
unit    = "us"
samples = 3

[[spec]]
name   = "settle_offset"
about  = "Settling with pair offset"
figure = "offset_start.settle_us"
max    = 100
unit   = "us"

[[spec]]
name   = "kick_once"
about  = "Kick pulses: exactly one"
figure = "restart.kick_pulses"
min    = 1
max    = 1

[[fault]]
name  = "pair_dummies_one_end"
patch = "planted_fault.txt"
fails = "spec:lde_alpha"
