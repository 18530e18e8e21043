# Limits for the rows record tests: two corners, a typical-only row, a
# mismatch row and a row whose bench is not built
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.6
temp = 27
params = {vlogic = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.52
temp = -10
res = "wcs"
params = {vlogic = 1.08}

[[spec]]
name = "gain"
figure = "conv.gain_db"
min = 8
unit = "dB"
about = "Gain, # not a comment"

[[spec]]
name = "power"
figure = "conv.power_mw"
max = 15
unit = "mW"
corners = ["typical"]   # typical only

[[spec]]
name = "leak"
figure = "leak.leak_dbm"
max = -50
unit = "dBm"
samples = 2

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
