* itsal_tap_1 schematic
.SUBCKT itsal_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
