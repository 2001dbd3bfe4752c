# ----------------------------------------------------------------------------
# demo.limits.toml : made-up rows and corners for the datasheet table tests
# ----------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name    = "conv_typ"
figure  = "conv_fast.code_error_lsb"
max     = 1
unit    = "LSB"
corners = ["tt"]
samples = 2

[[spec]]
name   = "ota_gain"
figure = "ota_loop.gain_db"
min    = 66
unit   = "dB"
at     = {slow = [0, 1]}

[[spec]]
name    = "sndr_fast"
figure  = "model.sndr_fast_db"
min     = 46
unit    = "dB"
corners = ["ss_cold"]

[[spec]]
name    = "sndr_slow"
figure  = "model.sndr_slow_db"
min     = 48
unit    = "dB"
stretch = true

[[spec]]
name   = "settling"
figure = "settle.error_mv"
max    = 1.5
unit   = "mV"
