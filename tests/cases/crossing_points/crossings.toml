# Two crossings; the included file's corners are sign-off corners, not crossings.
include = "tests/cases/sweep_report/sweep.toml"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85

[[spec]]
name = "other"
figure = "settling.error_mv"
temp = 27

[[corner]]
name = "cold_high"
process = "ss"
temp = -40
vdd = 1.32
