# Row arrangements

Each .rows file lists one row per line from the bottom, with cell names from left to right.
`ixrowdecks.rows` abuts the cells and flips every odd row, so that rows 0 and 1 share the VDD rail and rows
1 and 2 share the VSS rail. The kit's DRC must report nothing on the first four cases. Every row holds a TAP,
so LU.a and LU.b are included.

| Case | Arrangement | Design review | Kit rules at stake |
|---|---|---|---|
| r1_tap_stack.rows | one TAP in each of three rows, stacked across both rails | R1 | pSD.b between the stacked p-tie pSD islands at the VSS rail, Act.b between the mirrored n-ties at the VDD rail |
| mixed.rows | TAP with INV_X1, TIEHI and TIELO, the TAP first in row 0, in the middle of row 1 and last in row 2 | R1, R12 | pSD.b where the neighbours' pSD overhangs meet the row above at the shared VDD rail, LU.a and LU.b |
| config.rows | CFGLAT and RMUX2 beside TAP, INV_X1 and TIEHI in three rows | R12 | pSD, NWell and Metal1 where the latch cells meet their neighbours and the flipped rows, LU.a and LU.b |
| fill.rows | FILL2 between INV_X1 and BUF_X2, beside the TAP in the flipped row and on both sides of the TAP in row 2, FILL1 at a row start and between cells, a TAP in each row | R1 | pSD.b between the neighbours' 0.40 um pSD overhangs across a FILL2, which leaves 0.16 um without the fill cell's own band |
| garbled.rows | a cell list joined by a comma | | the builder refuses the line |
| unknown_cell.rows | a cell with no GDS | | the builder refuses the cell |
| empty.rows | comments only | | the builder refuses a file without rows |
| garbled.lyrdb | a report database cut off inside an item | | the report reader refuses it |
