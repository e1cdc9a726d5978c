* rejected bias candidate v9, kept with the numbers that rejected it (Source-coupled gates, Bias cell)
* IREF in, VREF (the replica's target, VDD - VSW) in, VBN and VBP out
.SUBCKT sclbias_candidate_v9 IREF VREF VBN VBP VDD VSS
*.PININFO IREF:I VREF:I VBN:O VBP:O VDD:B VSS:B
* reference stack: IREF into a copy of a gate's conducting path, so that the
* reference tail carries IREF at a gate's tail voltage
MDI IREF VDD NI VSS sg13_lv_nmos W=3.00u L=0.13u ng=3
MSI NI VDD TI VSS sg13_lv_nmos W=0.50u L=0.13u
MTI0 TI VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
MTI1 TI VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
* replica: both tail halves, the switch and one data device fully on, one full load
MLR REP VBP VDD REP sg13_lv_pmos W=2.00u L=2.00u ng=2
MDR REP VDD NR VSS sg13_lv_nmos W=3.00u L=0.13u ng=3
MSR NR VDD TR VSS sg13_lv_nmos W=0.50u L=0.13u
MTR0 TR VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
MTR1 TR VBN VSS VSS sg13_lv_nmos W=4.00u L=6.00u ng=4
* IREF node termination: a pair with its own input as the output, 1/gm to VREF
MAR1 IREF IREF SR VSS sg13_lv_nmos W=0.30u L=4.00u
MAR2 DR2 VREF SR VSS sg13_lv_nmos W=0.30u L=4.00u
MART SR VBN VSS VSS sg13_lv_nmos W=1.00u L=6.00u
MARP2 DR2 DR2 VDD VDD sg13_lv_pmos W=1.00u L=2.00u
MARP1 IREF DR2 VDD VDD sg13_lv_pmos W=1.00u L=2.00u
* VBN integrator: a pair compares the IREF node with VREF; its two sides,
* mirrored at a quarter, charge and discharge VBN, whose capacitance sets the pole
MAN1 DN1 IREF SN VSS sg13_lv_nmos W=0.30u L=4.00u
MAN2 DN2 VREF SN VSS sg13_lv_nmos W=0.30u L=4.00u
MANT SN VBN VSS VSS sg13_lv_nmos W=2.00u L=6.00u
MANP1 DN1 DN1 VDD VDD sg13_lv_pmos W=2.00u L=1.00u
MANP2 DN2 DN2 VDD VDD sg13_lv_pmos W=2.00u L=1.00u
MNO VBN DN1 VDD VDD sg13_lv_pmos W=0.50u L=1.00u
MNQ NM DN2 VDD VDD sg13_lv_pmos W=0.50u L=1.00u
MNM NM NM VSS VSS sg13_lv_nmos W=0.50u L=1.00u
MNS VBN NM VSS VSS sg13_lv_nmos W=0.50u L=1.00u
* VBP amplifier: holds the replica's output at VREF and drives VBP
MAP1 DP1 REP SP VSS sg13_lv_nmos W=0.15u L=8.00u
MAP2 VBP VREF SP VSS sg13_lv_nmos W=0.15u L=8.00u
MAPT SP VBN VSS VSS sg13_lv_nmos W=2.00u L=6.00u ng=2
MAPP1 DP1 DP1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
MAPP2 VBP DP1 VDD VDD sg13_lv_pmos W=2.00u L=4.00u
* start-up: MS3, a copy of a sixteenth of a tail, carries IREF/16 whenever VBN
* is right; MSP and MS2 mirror twice that into SG and hold it at VDD, so
* MS1 is off. With no current in MS3, six thick-oxide devices on VDD pull SG
* low and MS1 charges VBN.
MS3 D3 VBN VSS VSS sg13_lv_nmos W=0.50u L=6.00u
MSP D3 D3 VDD VDD sg13_lv_pmos W=0.50u L=1.00u
MS2 SG D3 VDD VDD sg13_lv_pmos W=1.00u L=1.00u
MS1 VBN SG VDD VDD sg13_lv_pmos W=0.15u L=1.00u
MSL0 SG VDD SL0 VSS sg13_hv_nmos W=0.15u L=10.00u
MSL1 SL0 VDD SL1 VSS sg13_hv_nmos W=0.15u L=10.00u
MSL2 SL1 VDD SL2 VSS sg13_hv_nmos W=0.15u L=10.00u
MSL3 SL2 VDD SL3 VSS sg13_hv_nmos W=0.15u L=10.00u
MSL4 SL3 VDD SL4 VSS sg13_hv_nmos W=0.15u L=10.00u
MSL5 SL4 VDD VSS VSS sg13_hv_nmos W=0.15u L=10.00u
.ENDS
