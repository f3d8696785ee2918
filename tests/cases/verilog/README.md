# Verilog model cases

| File | Use |
|---|---|
| tb_cfglat.v | CFGLAT follows D while WE = 1 and holds while WE = 0; prints PASS or one FAIL line per wrong sample |
| tb_rmux2.v | RMUX2 follows A0 with 0 stored, ignores S while WE = 0, and follows A1 after a WE pulse with S = 1 |
| tb_inv_delay.v | prints the INV_X1 rise and fall delays seen in Icarus with `-gspecify` |
| small.lib | one INV_X1 with a 2 by 3 delay table whose index is given only in the template |
| small_cells.json | the cell list for small.lib |

At an input slew of 0.2 ns and a load of 0.05 pF, small.lib gives a rise delay of 0.525 ns and a fall delay of
0.383333 ns by bilinear interpolation.
