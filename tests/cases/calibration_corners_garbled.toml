[[corner]]
name = "tt"
process = "tt"
vdd = 1.8 V
temp = 27
