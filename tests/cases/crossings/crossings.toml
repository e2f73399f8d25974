[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.71
temp = 0
