* Source-coupled MUX2: input swing that steers 95 % of the tail current past a 3 sigma pair offset, with the bias cell
.param vsw=0.2
.param common={vdd - vsw/2}

* data pair, as the cells are drawn
.param dataw=3
.param datal=0.13

* Input offset of the pair at three sigma, from the kit's lv NMOS threshold
* mismatch of 3.9 mV um for each of its two devices. It is applied as a fixed
* source, because thirty samples reach only about two sigma.
.param offset3={3*sqrt(2)*3.9e-3/sqrt(dataw*datal)}

* Bias fixture: the bias cell with VREF at VDD - VSW, its own supply for its
* current, and the stated capacitance of a block's VBN and VBP stripes. IREF
* comes from a PMOS mirror at VDD, as a block's reference delivers it, and is
* measured where it enters the cell (VIN).
.param cline=2p
VDD vdd 0 {vdd}
IREF pg 0 {iref}
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
XMP1 ip pg vdd vdd sg13_lv_pmos w=2u l=2u
CPG pg vdd 50f
VIN ip iin 0
VREF vref 0 {vdd - vsw}
VDDB vddb 0 {vdd}
XBIAS iin vref vbn vbp vddb 0 itsal_sclbias_1
CSN vbn 0 {cline}
CSP vbp 0 {cline}
* a first guess for the operating point of every bias node; scl_start shows
* that the bias cell has only one
.nodeset v(vbn)=0.2 v(vbp)={vdd/2} v(iin)={vdd - vsw}
.nodeset v(xbias.dn1)={vdd - 0.35} v(xbias.dn2)={vdd - 0.35} v(xbias.dp1)={vdd - 0.35}
.nodeset v(xbias.dr2)={vdd - 0.35} v(xbias.sn)=0.2 v(xbias.sp)=0.2 v(xbias.sr)=0.2
.nodeset v(xbias.nm)=0.25 v(xbias.sg)={vdd} v(xbias.rep)={vdd - vsw} v(xbias.ni)={vdd - 0.4}
.nodeset v(xbias.nr)={vdd - 0.4} v(xbias.ti)=0.3 v(xbias.tr)=0.3

* data levels
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}

* A1 pair swept with S high and S_N at VSS. Both outputs sit at the low level
* with the loads off, so each branch current reads at a source.
VZ1 z1 0 {vdd - vsw}
VZ2 z2 0 {vdd - vsw}
VDIFF diff 0 0
VOFF off 0 0
BAP ap 0 V = common + v(diff)/2 + v(off)/2
BAN an 0 V = common - v(diff)/2 - v(off)/2
XDAT lo hi ap an hi 0 z1 z2 vbn vdd vdd 0 itsal_mux2scl_sd_1

BUT ut 0 V = 8.617333e-5*(temper + 273.15)

.csparam offset3={offset3}

.control
* Where Newton's iterations miss the operating point, ngspice finds it by a
* transient from 0 V, held for 2 ms, ten times the slowest start that scl_start
* has measured
* The extracted bias cell's transient from 0 V can stall on VBN; 10 TOhm from every node to
* ground lets it through, at 0.08 pA a node
option rshunt=1e13
optran 1 1 1 1u 2m 0
option abstol=1e-15

* sweep with no offset, then with the offset in each sign
let spans = vector(3)
let signs = vector(3)
let signs[0] = 0
let signs[1] = 1
let signs[2] = -1
let index = 0
while index < 3
  alter voff dc = signs[index]*offset3
  dc vdiff -0.4 0.4 0.002
  let share = i(vz2)/(i(vz1) + i(vz2))
  meas dc up find v(diff) when share=0.95
  meas dc down find v(diff) when share=0.05
  let halves = vector(2)
  let halves[0] = up
  let halves[1] = -down
  let spans[index] = 1000*vecmax(halves)
  let index = index + 1
end

* Take the swing from balance to 95 % in the worse direction
let steer_nominal = spans[0]
let spans_offset = vector(2)
let spans_offset[0] = spans[1]
let spans_offset[1] = spans[2]
let steer = vecmax(spans_offset)
let ut = v(ut)[0]
let slope_data = steer_nominal/(1000*ut*ln(19))
let offset_mv = 1000*offset3
echo steer = $&steer
echo steer_nominal = $&steer_nominal
echo slope_data = $&slope_data
echo offset_mv = $&offset_mv
.endc
.end
