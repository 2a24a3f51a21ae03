# ---------------------------------------------------------------------------
# datasheet_limits.toml    locked rows of the datasheet tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = { vdig = 1.2 }

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.135
temp    = 0

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.465
temp    = 85

[[spec]]
name   = "bandwidth"
figure = "frontend.bw_ghz"
min    = 5
unit   = "GHz"

[[spec]]
name    = "group_delay_spread"
figure  = "frontend.gd_spread_ps"
max     = 5
unit    = "ps"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name    = "offset_before_trim"
figure  = "linearity.offset_pretrim_mv"
unit    = "mV"
stretch = true    # reported only
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name    = "model_enob"
figure  = "model.enob"
min     = 2.6
unit    = "bit"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name    = "model_agreement"
figure  = "model.agreement_lsb"
max     = 0.1
unit    = "LSB"
