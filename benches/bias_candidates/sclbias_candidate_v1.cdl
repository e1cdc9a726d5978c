* rejected bias candidate v1, kept with the numbers that rejected it (Source-coupled gates, Bias cell)
.SUBCKT sclbias_candidate_v1 IREF VREF VBN VBP VDD VSS
*.PININFO IREF:I VREF:I VBN:O VBP:O VDD:B VSS:B
* reference stack: IREF through a copy of a gate's conducting path
MDI IREF VDD NI VSS sg13_lv_nmos W=3.00u L=0.13u ng=3
MSI NI VDD TI VSS sg13_lv_nmos W=0.50u L=0.13u
MTI0 TI VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
MTI1 TI VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
* replica: a whole conducting path into one full load
MLR REP VBP VDD REP sg13_lv_pmos W=2.00u L=2.00u ng=2
MDR REP VDD NR VSS sg13_lv_nmos W=3.00u L=0.13u ng=3
MSR NR VDD TR VSS sg13_lv_nmos W=0.50u L=0.13u
MTR0 TR VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
MTR1 TR VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
* VBN amplifier: holds the reference stack's drain at VREF
MAN1 DN1 VREF SN VSS sg13_lv_nmos W=0.15u L=8.00u
MAN2 ZN IREF SN VSS sg13_lv_nmos W=0.15u L=8.00u
MANT SN VBN VSS VSS sg13_lv_nmos W=2.00u L=6.00u ng=2
MANP1 DN1 DN1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
MANP2 ZN DN1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
* VBN driver into the bias diode, Miller capacitor across the amplifier
MNO VBN ZN VDD VDD sg13_lv_pmos W=8.00u L=2.00u ng=2
MNB0 VBN VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
MNB1 VBN VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
CN IREF ZN 1p
* VBP amplifier: holds the replica's output at VREF and drives VBP
MAP1 DP1 REP SP VSS sg13_lv_nmos W=0.15u L=8.00u
MAP2 VBP VREF SP VSS sg13_lv_nmos W=0.15u L=8.00u
MAPT SP VBN VSS VSS sg13_lv_nmos W=2.00u L=6.00u ng=2
MAPP1 DP1 DP1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
MAPP2 VBP DP1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
CP VBP VSS 1p
* start-up: pulls VBN up while the reference stack carries nothing
MSU VDD IREF VBN VSS sg13_hv_nmos W=0.30u L=2.00u
.ENDS
