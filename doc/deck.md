# Pass-network deck

The pass-network deck is not built yet (see the `plan:deck:*` rows of `signoff/pending`). This page states the rules it will check, so that the slices and the test cases can be drawn against them now. The rules below include the changes taken from the second review of the plan (cases S1, S3, S5 and S6 of `doc/design_review.rst`).

The deck reads the netlist that the kit's KLayout LVS deck extracts, never the schematic. Every net is a node of a switch graph, and every MOS channel is an edge labelled with its kind, gate net, W and L. Input ports are driven to full rails, unless the cell's deck settings declare them otherwise.

## Port declarations

A cell's deck settings may declare input ports as complementary pairs (S and SN) or as a one-hot group (S0 to S3). Both engines then judge only the vectors that meet every declaration, and the report prints the declarations it used. Without a declaration every input is free.

## Rules

| rule | flags | clean when |
|---|---|---|
| a, degraded level | a net that drives a gate or is an output port, and that for some vector is driven to 1 only through paths containing an nMOS switch (or to 0 only through paths containing a pMOS switch) | every such vector also has a full-swing path, or a feedback restorer ties the net to its rail |
| b, floating node | a net that drives a gate or is an output port, and for some vector reaches no source | the net is listed as three-state with its enable condition, and the condition holds in that vector |
| b, contention | a net that reaches both levels over strong paths | never, whatever the listing says |
| c, transmission-gate pairing | an nMOS and a pMOS between the same two signal nets whose gates are not complementary in every judged vector, or such a pair drawn in series | the pair is in parallel and its gates are proved complementary |
| d, chain length | a chain between a restoring driver and a restoring receiver that is longer than its own limit, at either corner | n <= n_max of that chain |

The three-state listing of rule b is taken from Liberty's `three_state` function of the pin (the kit's Liberty for kit cells), so a float is accepted only in the vectors where the driver is disabled. A float while the enable is asserted is a finding.

Rule d computes, for each chain and each corner, the chain's own Elmore delay t = 0.69 * sum over nodes k of C_k * (R_1 + ... + R_k), with the node capacitances of that chain. From it the chain's R_eq C follows as t / (0.345 * n * (n + 1)), then m_opt = sqrt(t_buf / (0.345 * R_eq * C)) and n_max = floor(1.5 * m_opt). A heavily loaded chain therefore gets a shorter limit than a lightly loaded chain of the same count.

## Stated limits

The static current that counts as a degraded level and the Elmore agreement tolerance against ngspice are stated here once the restorer and chain benches have measured them (`plan:deck:limits`).
