[[corner]]
name = "fast"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"

[[spec]]
name = "other"
figure = "settling.error_mv"
max = 1

[[corner]]
name = "slow"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
