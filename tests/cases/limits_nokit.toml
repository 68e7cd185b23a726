kind = "analog"
kit = "nokit"

[[corner]]
name = "nokit_typical"
process = "tt"
vdd = 1.2
temp = 25
