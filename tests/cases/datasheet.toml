# ----------------------------------------------------------------------------
# datasheet.toml    Made-up configuration for the datasheet tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet.limits.toml"

[[spec]]
name   = "divider_current"
figure = "divider.current_ua"
max    = 2.0
unit   = "uA"
about  = "Divider current"

[[spec]]
name   = "iout"
figure = "iout.iout_ua"
min    = 80
unit   = "uA"
about  = "Output current"

[[spec]]
name   = "model_level"
figure = "model.level_error_mv"
max    = 8
unit   = "mV"
about  = "Model level"
