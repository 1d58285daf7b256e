kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "settling"
figure = "settling.error_mv"
max = 0.4
unit = "mV"

[[spec]]
name = "phase_margin"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 57
unit = "dB"
stretch = true
