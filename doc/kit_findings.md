# Kit findings

The pass-network deck runs over sg13g2_stdcell in library mode on every CI run (`make kit-deck`). All 84 cells of the kit's GDS are placed apart in a generated top cell, and the kit's LVS deck extracts them in one run. Each cell is then judged inside its own circuit, with its ports, directions and three-state pins taken by net name from the kit's LEF and typical Liberty. The figures below come from the `kit deck` step of the clean-clone CI run of commit e0d19be, held to two cores with `taskset -c 0,1` (report in `build/deck/library/report.txt` of that run). The step took 17 s with its extraction, against a budget of 3 minutes, and the analysis alone (rules a, b and c over 80 cells) took 3.5 s, against a budget of 10 s.

## Findings by rule and cell

| rule | cells with findings | findings | judged true | judged false |
|---|---|---|---|---|
| a, degraded level | none | 0 | 0 | 0 |
| b, floating node | none | 0 | 0 | 0 |
| b, contention | none | 0 | 0 | 0 |
| c, pairing | none | 0 | 0 | 0 |
| c, series | none | 0 | 0 | 0 |

The deck gives no finding over the kit, rule a included, so `tests/cases/kit_findings.expected` holds no row and there is nothing to judge true or false. A new finding fails `tests/test_deck.py` until it is labelled there.

## What was judged

| cells | count | how the deck sees them |
|---|---|---|
| sg13g2_fill_1, _2, _4, _8 | 4 | no devices; the extraction writes no circuit for them |
| sg13g2_decap_4, _8 | 2 | every channel lies between the rails, so there is no net to judge |
| sg13g2_antennanp | 1 | diodes only (dantenna, dpantenna), named as non-switch devices |
| sg13g2_tiehi, sg13g2_tielo | 2 | the diode-connected device is weak and always on, so its net holds its rail and the output is driven |
| sg13g2_sighold | 1 | the back inverter onto SH is a weak keeper; SH is an inout and is driven like an input |
| sg13g2_ebufn_2, _4, _8 and sg13g2_einvn_2, _4, _8 | 6 | Z floats only while TE_B is high, which is the pin's Liberty three_state function |
| latches, flip-flops and clock gates | 16 | one or two cut nets each, up to 8 free variables (sg13g2_sdfbbp_1: 6 inputs and 2 cut nets) |
| the other combinational cells, sg13g2_mux2_1, _2 and sg13g2_mux4_1 among them | 52 | no loop; every transmission gate's gates are complementary in every vector |

Rule a finds every gate net and output of every cell at its level over a full-swing path in every judged state. Where the kit passes a signal through channels (the transmission gates of sg13g2_mux4_1, the flip-flops and sg13g2_slgcp_1), the gate is complete, and its pMOS carries the 1 and its nMOS the 0.

Every cell was decided by enumeration, and `tests/test_deck.py` runs z3 over the same netlist and gets the same answer for all 80 cells with devices. Series stack nodes that float in some state are a count a cell, 217 over the kit, and no finding.

## The series form of rule c

Read plainly, the series form of rule c ("an nMOS and a pMOS in series with complementary gates") matches every clocked inverter. A probe of that plain form over the same extracted netlist, run once while the deck was written and not committed, matched these 17 cells: sg13g2_dfrbp_1, _2, sg13g2_dfrbpq_1, _2, sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dlhrq_1, sg13g2_dllr_1, sg13g2_dllrq_1, sg13g2_lgcp_1, sg13g2_mux4_1, sg13g2_sdfbbp_1, sg13g2_sdfrbp_1, _2, sg13g2_sdfrbpq_1, _2 and sg13g2_slgcp_1. Each such middle node carries four to six channels, and most of them drive a gate. The deck flags the series form only where the middle node carries exactly the two channels, drives no gate and is no port, and then none of the 17 is flagged. The fault `tg_series` shows that a transmission gate drawn in series is still caught.

## The kit's schematic netlists

`tests/test_user_netlists.py` also runs the library mode over the kit's CDL netlist (`cdl/sg13g2_stdcell.cdl`), once with the kit's LEF and once with `--no-lef`, so that every direction comes from the cell's `*.PININFO` line, and over the kit's xschem netlist (`spice/sg13g2_stdcell.spice`), whose devices are X cards. All three give no finding for the 80 cells with devices, and the test holds them to `tests/cases/kit_findings.expected` by rule, cell and net, since the schematic names its devices otherwise. Each cell also has the same free variables, number of cut nets and floating stack nets as in the extraction. Only the names of the cut nets differ, because the extraction has no names for internal nets (sg13g2_dlhq_1 is cut at QINT in the schematic and at $2 in the layout).

## Limits of this result

- An inout pin is driven like an input, so a float on sg13g2_sighold's SH is not judged.
- A net at X because a gate above it floats or fights is not a finding of its own; the float or fight above it is.
- Keepers are recognised by structure (a rail device whose gate is an inverter of its drain), not by size. A keeper drawn as strong as the path it holds would still be taken as weak.
