# The same cells with their select ports declared

[zd_case_shared_select]
inputs = ["A0", "A1", "S", "SN"]
outputs = ["XB"]
complementary = [["S", "SN"]]

[zd_case_onehot]
inputs = ["A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3"]
outputs = ["XB"]
one_hot = [["S0", "S1", "S2", "S3"]]
