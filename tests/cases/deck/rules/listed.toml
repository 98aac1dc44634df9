# Three-state listings: Y of the clocked inverter is high-impedance while EN is low, and
# the fighting node of zd_case_tg_fight is listed while S is low

[zd_case_einv]
inputs = ["A", "EN"]
outputs = ["Y"]
three_state = { Y = "!EN" }

[zd_case_tg_fight]
inputs = ["A", "B", "S"]
outputs = ["Z", "Y"]
three_state = { Y = "!S" }
