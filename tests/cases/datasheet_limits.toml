kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 0.45
temp = 0
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 0.55
temp = 70
res = "bcs"
cap = "bcs"

[[spec]]
name = "cutoff"
figure = "trim.fc_error_pct"
min = -7
max = 7
unit = "%"
at = {vdd = [0.45, 0.5, 0.55], temp = [0, 27, 70]}
about = "cutoff after trim"

[[spec]]
name = "cutoff_mismatch"
figure = "trim.fc_error_pct"
min = -7
max = 7
unit = "%"
samples = 3
corners = ["typical", "slow", "fast"]
about = "cutoff after trim under mismatch at each corner's own supply and temperature"

[[spec]]
name = "passband"
figure = "ac.gain_db"
min = -0.5
max = 0.2
unit = "dB"
about = "gain at 100 Hz with the picked code"

[[spec]]
name = "supply_current"
figure = "top.idd_na"
max = 300
unit = "nA"
corners = ["typical"]
about = "current from VDD"

[[spec]]
name = "noise"
figure = "noise.in_uvrms"
max = 200
unit = "uVrms"
about = "input noise with the picked code"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"
about = "THD at 1 kHz with the picked code"

[[spec]]
name = "model_agreement"
figure = "model.fc_error_pct"
min = -3
max = 3
unit = "%"
about = "model cutoff against the transistors'"

[[spec]]
name = "function"
figure = "top.rejection_db"
min = 18
unit = "dB"
about = "rejection with the reset code"

[[spec]]
name = "untrimmed_cutoff"
figure = "trim.fc_untrimmed_error_pct"
unit = "%"
at = {vdd = 0.5, temp = 27}
stretch = true
about = "cutoff before trim"
