# ----------------------------------------------------------------------------
# no_values.toml : made-up configuration for the datasheet table tests
# ----------------------------------------------------------------------------

include = "signoff/demo.limits.toml"

[[bench]]
name = "ota_loop"
deck = "benches/ota_loop.sp"

[[bench]]
name    = "model"
command = "python3 benches/model/model_bench.py"

[[spec]]
name   = "fcl_fast"
figure = "ota_loop.fcl_fast_mhz"
min    = 5.3
unit   = "MHz"
