* itsal_fill_2 schematic
.SUBCKT itsal_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
