* Source-coupled MUX2 with long narrow PMOS loads
.param vtarget={vdd - vsw}
.csparam vtarget={vdd - vsw}
.csparam iref={iref}

* long narrow PMOS on VBP, meant to sit in triode
.subckt load out vbp vdd
XL out vbp vdd vdd sg13_lv_pmos w=0.15u l=4u
.ends

* multiplexer of itsal_mux2scl_sd_1, tail widths scaled by scale
.subckt mux a0 a0_n a1 a1_n s s_n y y_n vbn vbp vdd vss scale=1
XT0 tail vbn vss vss sg13_lv_nmos w={2e-6*scale} l=4u ng=2
XT1 tail vbn vss vss sg13_lv_nmos w={2e-6*scale} l=4u ng=2
XS1 n1 s tail vss sg13_lv_nmos w=0.3u l=0.13u
XS0 n0 s_n tail vss sg13_lv_nmos w=0.3u l=0.13u
XA1 y_n a1 n1 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA1N y a1_n n1 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA0 y_n a0 n0 vss sg13_lv_nmos w=4u l=0.13u ng=4
XA0N y a0_n n0 vss sg13_lv_nmos w=4u l=0.13u ng=4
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
let vds_tail = v(xdut.tail)/v(ut)
let vds_select = (v(xdut.n1) - v(xdut.tail))/v(ut)
let vds_data = (v(y_n) - v(xdut.n1))/v(ut)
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
