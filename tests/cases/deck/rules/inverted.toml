# A three-state listing with the wrong sense: it accepts the float while EN is high

[zd_case_einv]
inputs = ["A", "EN"]
outputs = ["Y"]
three_state = { Y = "EN" }
