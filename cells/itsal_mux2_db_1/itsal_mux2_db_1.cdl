* itsal_mux2_db_1 schematic
.SUBCKT itsal_mux2_db_1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* select inverter, one finger
MN0 Sb S VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 Sb S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* AOI stage, net6 = !(S ? A1 : A0)
MN2 n1 Sb VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN3 net6 A0 n1 VSS sg13_lv_nmos W=0.50u L=0.13u
MN4 net6 A1 n3 VSS sg13_lv_nmos W=0.50u L=0.13u
MN5 n3 S VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 p4 S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP3 net6 A0 p4 VDD sg13_lv_pmos W=0.74u L=0.13u
MP4 net6 A1 p5 VDD sg13_lv_pmos W=0.74u L=0.13u
MP5 p5 Sb VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* output inverter, two fingers
MN6 Y net6 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN7 Y net6 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP6 Y net6 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP7 Y net6 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
