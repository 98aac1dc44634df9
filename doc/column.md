# Decoder column

The column zd_col16 is not built yet (`plan:column:zd_col16` in `signoff/pending`). It tiles 16 rows, each a zd_nand4_1 abutted to a zd_inv_2, with every second row flipped to share rails. Four predecode groups of four lines each run beside the slices, and each row takes one line of each group.

## Decode bench

The bench drives the column at tt and ss and prints the number of wrong word lines, the slowest word-line rise and the energy per access. The 16 addresses of one segment keep two of the groups on one line throughout, so driving those 16 alone would pass a row that is wired to the wrong line of such a group. For each row the bench therefore also moves each predecode group in turn to another line and back. The expected word lines are derived from the address, never from the row table, and the word-line rises caused by these group moves count towards the slowest rise (`plan:column:group_moves`).
