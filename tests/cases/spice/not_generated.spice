* INV_X1
.subckt INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=450.00n ng=1 m=1
XP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=450.00n ng=1 m=1
.ends
