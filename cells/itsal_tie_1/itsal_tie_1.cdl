* itsal_tie_1 schematic
.SUBCKT itsal_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN1 LO HI VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 HI net1 VDD VDD sg13_lv_pmos W=0.80u L=0.13u
.ENDS
