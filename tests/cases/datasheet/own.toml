include = "limits.toml"

[[bench]]
name = "thresholds"

[[spec]]
name = "threshold_hi"
figure = "thresholds.hi_mv"
min = 50
max = 150
unit = "mV"

[[spec]]
name = "stage_area"
figure = "residue_stage.area_um2"
max = 32000
unit = "um2"
