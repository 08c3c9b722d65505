kind = "analog"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = "hot"
