name = "hr_twodevices_x1"
recipe = "maj3"
sites = 8
function = "Y = A&B | A&C | B&C"

[[ports]]
name = "A"
direction = "input"

[[ports]]
name = "B"
direction = "input"

[[ports]]
name = "C"
direction = "input"

[[ports]]
name = "Y"
direction = "output"

[[ports]]
name = "VDD"
direction = "power"

[[ports]]
name = "VSS"
direction = "ground"
