# A crossing without its supply.
[[corner]]
name = "hot"
process = "ff"
temp = 85
