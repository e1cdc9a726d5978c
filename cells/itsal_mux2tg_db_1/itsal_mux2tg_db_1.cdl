* itsal_mux2tg_db_1 schematic
.SUBCKT itsal_mux2tg_db_1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 Sb S VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 Sb S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* data inverters, A0b = !A0 and A1b = !A1
MN1 A0b A0 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 A0b A0 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 A1b A1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 A1b A1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* transmission gates, X = S ? A1b : A0b
MN3 X Sb A0b VSS sg13_lv_nmos W=0.50u L=0.13u
MP3 X S A0b VDD sg13_lv_pmos W=0.74u L=0.13u
MN4 X S A1b VSS sg13_lv_nmos W=0.50u L=0.13u
MP4 X Sb A1b VDD sg13_lv_pmos W=0.74u L=0.13u
* output inverter
MN5 Y X VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 Y X VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
