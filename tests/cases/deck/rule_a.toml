# Rule-a agreement cases. The deck judges each netlist of tests/cases/deck/rules/, and the static-current
# bench measures every receiving inverter of it at each condition, per um of that inverter's pMOS width.
# design is what the case was drawn to show (flag or clean). Each miss row is a (case, condition) where
# the deck's verdict and the measured current disagree, labelled by reading each record.

[[case]]
name = "zd_case_pass_float"
design = "flag"
about = "one nMOS pass switch into an inverter"

[[case]]
name = "zd_case_a_ppass"
design = "flag"
about = "one pMOS pass switch pulling an inverter input down"

[[case]]
name = "zd_case_a_ntree"
design = "flag"
about = "nMOS-only 4:1 select of two levels into an inverter"

[[case]]
name = "zd_case_a_nport"
design = "flag"
about = "nMOS-only 2:1 select whose tree node is the output port"

[[case]]
name = "zd_case_a_npand"
design = "flag"
about = "pass-transistor AND into an inverter"

[[case]]
name = "zd_case_tgmux2"
design = "clean"
about = "transmission-gate 2:1 select into an inverter"

[[case]]
name = "zd_case_restorer"
design = "clean"
about = "nMOS-only 2:1 select with a pMOS feedback restorer"

[[case]]
name = "zd_case_a_nand2"
design = "clean"
about = "static CMOS NAND2 into an inverter"

[[case]]
name = "zd_case_c2mos_latch"
design = "clean"
about = "latch of clocked inverters"

[[case]]
name = "zd_case_einv"
design = "clean"
about = "clocked inverter onto an output port"

[[miss]]
case = "zd_case_c2mos_latch"
condition = "slow_1p08V_125C"
reason = "in hold (D = 0, CLK = 0) the DC operating point is the latch's metastable point, with M at 0.55 V and QB at 0.53 V, so the inverters on M and QB draw 3.1 and 6.1 uA (4.9 and 5.4 uA per um of their 0.64 and 1.12 um of pMOS); 10 ns after the step they are at their leakage (0.70 and 0.44 nA). The switch-level model keeps only the two full-level states of the loop"
