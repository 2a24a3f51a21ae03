# ---------------------------------------------------------------------------
# datasheet_config.toml    project rows of the datasheet tests
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"
name    = "soar"

[library]
cells     = ["soar_latch",
             "soar_lvlshift"]
schematic = "cir/{cell}.spice"

[[bench]]
name = "latch"
deck = "bench/latch.sp"

[[spec]]
name   = "latch_swing"
figure = "latch.out_swing_mv"
min    = 250
unit   = "mV"
about  = "swing of one output line, # not a comment"

[[spec]]
name   = "latch_resolve"
figure = "latch.resolve_ps"
max    = 250
unit   = "ps"

[[spec]]
name    = "lvlshift_delay"
figure  = "lvlshift.lvl_delay_ns"
max     = 2
unit    = "ns"
corners = ["tt"]
reason  = "one corner for the test"
