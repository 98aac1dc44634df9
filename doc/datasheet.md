# Datasheet

zonedeck's slices are row cells on the kit's CoreSite, 3.78 um high and a whole number of 0.48 um sites wide. They abut the kit's cells in either order and flip. Their signal pins are on Metal2 at the tech LEF's track positions (x = k * 0.48 um), where the kit's cells have their pins on Metal1.

## Area

The slice figures in the last column are signoff's `CELL.area_um2` from `signoff run signoff/zonedeck.toml`, run on 2026-12-19 on the commit that added this page (report in `build/signoff/zonedeck/report.json`). The kit cells' widths are read from `sg13g2_stdcell.lef`, and their areas are width times 3.78 um.

| cell | width (um) | sites | area (um2) | area bar (um2) | signoff area figure (um2) |
|---|---|---|---|---|---|
| zd_inv_2 | 1.92 | 4 | 7.258 | 9.072 | 7.2576 |
| sg13g2_inv_1 | 1.44 | 3 | 5.443 | | |
| sg13g2_inv_2 | 1.92 | 4 | 7.258 | | |
| zd_nand4_1 | 2.88 | 6 | 10.886 | 12.701 | 10.886 |
| sg13g2_nand4_1 | 2.88 | 6 | 10.886 | | |

Both slices come out at their kit cell's width, one site inside their area bar.

## Pins

| slice | pin | direction | Metal2 track k | x (um) |
|---|---|---|---|---|
| zd_inv_2 | A | input | 1 | 0.48 |
| zd_inv_2 | Y | output | 2 | 0.96 |
| zd_nand4_1 | Y | output | 1 | 0.48 |
| zd_nand4_1 | A | input | 2 | 0.96 |
| zd_nand4_1 | B | input | 3 | 1.44 |
| zd_nand4_1 | C | input | 4 | 1.92 |
| zd_nand4_1 | D | input | 5 | 2.40 |

Every pin runs from y = 0.60 um to 3.20 um, inside the Metal2 keep-out of 0.46 um from each rail centre line. In zd_nand4_1, input A drives the nMOS next to the output and D the one next to VSS.

## Devices

| slice | nMOS | pMOS |
|---|---|---|
| zd_inv_2 | 2 x 0.74 um / 0.13 um in parallel | 2 x 1.12 um / 0.13 um in parallel |
| zd_nand4_1 | 4 x 0.74 um / 0.13 um in series | 4 x 1.12 um / 0.13 um in parallel |

The devices are sg13_lv_nmos and sg13_lv_pmos, sized as the kit's sg13g2_inv_2 and sg13g2_nand4_1. Delay, slew, pin capacitance, energy and leakage follow once the characteriser is built (`plan:characterisation` in `signoff/pending`). The select arcs of the two tree selects will be measured with the data pins held through the weakest driver that this datasheet allows, and that driver will be stated here (`plan:characterisation:select_driver`).
