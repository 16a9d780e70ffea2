# corners of a locked file and its crossings
include = "other.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "gain"
min = 23.5

[[corner]]
name = "ss_hot"    # ss at 85 C
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_low_passives"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
