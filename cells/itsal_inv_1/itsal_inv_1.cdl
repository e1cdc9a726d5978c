* itsal_inv_1 schematic
.SUBCKT itsal_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.80u L=0.13u
.ENDS
