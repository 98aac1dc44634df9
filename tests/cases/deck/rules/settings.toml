# Deck settings of the rule cases: ports, three-state functions and declarations by cell

[zd_case_einv]
inputs = ["A", "EN"]
outputs = ["Y"]

[zd_case_tg_fight]
inputs = ["A", "B", "S"]
outputs = ["Z"]

[zd_case_pass_float]
inputs = ["A", "S"]
outputs = ["Z"]

[zd_case_restorer]
inputs = ["A0", "A1", "S"]
outputs = ["X"]

[zd_case_tglatch]
inputs = ["D", "CLK"]
outputs = ["Q"]

[zd_case_c2mos_latch]
inputs = ["D", "CLK"]
outputs = ["Q"]

[zd_case_tgmux2]
inputs = ["A0", "A1", "S"]
outputs = ["XB"]

[zd_case_tg_tied]
inputs = ["A0", "A1", "S"]
outputs = ["XB"]

[zd_case_tg_series]
inputs = ["A0", "A1", "S"]
outputs = ["XB"]

[zd_case_shared_select]
inputs = ["A0", "A1", "S", "SN"]
outputs = ["XB"]

[zd_case_onehot]
inputs = ["A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3"]
outputs = ["XB"]

[zd_case_series_tapped]
inputs = ["A0", "A1", "S", "R"]
outputs = ["XB"]

[zd_case_series_port]
inputs = ["A0", "A1", "S"]
outputs = ["XB", "K"]

# Rule a cases

[zd_case_a_ppass]
inputs = ["A", "S"]
outputs = ["Z"]

[zd_case_a_ntree]
inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
outputs = ["XB"]

[zd_case_a_nport]
inputs = ["A0", "A1", "S"]
outputs = ["X"]

[zd_case_a_npand]
inputs = ["A", "B"]
outputs = ["Y"]

[zd_case_a_nand2]
inputs = ["A", "B"]
outputs = ["X"]
