* Single-level source-coupled MUX2 with bulk-drain PMOS loads
.param vtarget={vdd - vsw}
.csparam vtarget={vdd - vsw}
.csparam iref={iref}

* PMOS on VBP, bulk tied to its drain in its own NWell
.subckt load out vbp vdd
XL out vbp vdd out sg13_lv_pmos w=2u l=4u ng=2
.ends

* multiplexer with one pair level, tail widths scaled by scale
.subckt mux a0 a0_n a1 a1_n s s_n y y_n vbn vbp vdd vss scale=1

* steer a copy of IREF into the gate of one tail
XST0 steer vbn vss vss sg13_lv_nmos w=2u l=4u ng=2
XST1 steer vbn vss vss sg13_lv_nmos w=2u l=4u ng=2
XS1 h1 s steer vss sg13_lv_nmos w=4u l=0.13u ng=4
XS0 h0 s_n steer vss sg13_lv_nmos w=4u l=0.13u ng=4
XP1 h1 h1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XP0 h0 h0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XQ1 g1 h1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XQ0 g0 h0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* Make the tail gates' diodes and tails long and narrow. At ss, 125 C and
* 20 nA, VBN sits near 63 mV, and a tail of two 2/4 um halves with its gate at
* VSS still carries 23 % of IREF. Two 0.5/8 um halves carry 5.6 %.
XG1A g1 g1 vss vss sg13_lv_nmos w=0.5u l=8u
XG1B g1 g1 vss vss sg13_lv_nmos w=0.5u l=8u
XG0A g0 g0 vss vss sg13_lv_nmos w=0.5u l=8u
XG0B g0 g0 vss vss sg13_lv_nmos w=0.5u l=8u

* switched tails and data pairs
XT1A c1 g1 vss vss sg13_lv_nmos w={0.5e-6*scale} l=8u
XT1B c1 g1 vss vss sg13_lv_nmos w={0.5e-6*scale} l=8u
XT0A c0 g0 vss vss sg13_lv_nmos w={0.5e-6*scale} l=8u
XT0B c0 g0 vss vss sg13_lv_nmos w={0.5e-6*scale} l=8u
XA1 y_n a1 c1 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA1N y a1_n c1 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA0 y_n a0 c0 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA0N y a0_n c0 vss sg13_lv_nmos w=4u l=0.13u ng=4
XLY y vbp vdd load
XLYN y_n vbp vdd load
.ends

* supply and bias diode
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2
XD1 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2

* input levels
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}

* Replica with S and A1 high. The controlled source stands in for the bias
* amplifier and holds the replica's low output at VDD - VSW. Keep the plain
* parameter names in its expression, because braces there evaluate wrongly in
* ngspice 45.
XREP lo hi hi lo hi lo rep_y rep_yn vbn vbp vdd 0 mux
BLOOP vbp 0 V = vdd/2 + vdd/2*tanh(3000*(v(rep_yn) - vtarget))

* gate under test at the same levels, its VSS through a probe
VSSDUT vssdut 0 0
XDUT lo hi hi lo hi lo y y_n vbn vbp vdd vssdut mux scale={tailscale}

* one load alone at 0.1 V and 0.2 V
VP1 p1 0 {vdd - 0.1}
VP2 p2 0 {vdd - 0.2}
XP1 p1 vbp vdd load
XP2 p2 vbp vdd load

BUT ut 0 V = 8.617333e-5*(temper + 273.15)
.nodeset v(vbp)={vdd/2} v(rep_yn)={vdd - vsw} v(y_n)={vdd - vsw} v(y)={vdd}

.control
option abstol=1e-15
op

* swing in mV, headroom in U_T
let swing = 1000*(v(y) - v(y_n))
let vds_tail = v(xdut.c1)/v(ut)
let vds_select = (v(xdut.h1) - v(xdut.steer))/v(ut)
let vds_data = (v(y_n) - v(xdut.c1))/v(ut)
let vbp = v(vbp)
let replica_error = 1000*(v(rep_yn) - vtarget)
let load_ratio = i(vp1)/i(vp2)
let current_ratio = i(vssdut)/iref

echo swing = $&swing
echo vds_tail = $&vds_tail
echo vds_select = $&vds_select
echo vds_data = $&vds_data
echo vbp = $&vbp
echo replica_error = $&replica_error
echo load_ratio = $&load_ratio
echo current_ratio = $&current_ratio
.endc
.end
