# ----------------------------------------------------------------------------
# datasheet.limits.toml    Made-up limits for the datasheet tests
# ----------------------------------------------------------------------------

kind = "models"

[[spec]]
name   = "level"
figure = "pump.level_v"
min    = -1.025
max    = -0.975
unit   = "V"
about  = "Regulated level"

[[spec]]
name   = "ripple"
figure = "pump.ripple_mv"
max    = 60
unit   = "mV"
about  = "Ripple"
