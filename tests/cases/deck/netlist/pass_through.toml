[zd_case_pass_through]
inputs = ["A", "P"]
outputs = ["Y"]
unconnected = ["P"]
