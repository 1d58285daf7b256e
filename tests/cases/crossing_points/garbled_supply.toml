# A crossing whose supply is not a number.
[[corner]]
name = "hot"
process = "ff"
temp = 85
vdd = "high"
