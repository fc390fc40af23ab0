# Two crossing corners for the report's tests
include = "signoff/column.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.7
temp = -20
params = {vddd = 1.6}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.7
temp = 85
res = "low"
cap = "low"
params = {vddd = 1.6}
