* itsal_fill_1 schematic
.SUBCKT itsal_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
