* Source-coupled gates: swing, headroom, tail current and replica error with the bias cell
* Bias fixture: the bias cell with VREF at VDD - VSW, its own supply for its
* current, and the stated capacitance of a block's VBN and VBP stripes. IREF
* comes from a PMOS mirror at VDD, as a block's reference delivers it, and is
* measured where it enters the cell (VIN).
.param vsw=0.2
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

* gates under test, each VSS through a probe for its tail current
VS0 s0 0 {vdd}
VS1 s1 0 0
VD0 a0 0 {vdd}
VD1 a0n 0 {vdd - vsw}
VD2 a1 0 {vdd - vsw}
VD3 a1n 0 {vdd}
VSSSD vsssd 0 0
XSD a0 a0n a1 a1n s1 s0 y yn vbn vbp vdd vsssd itsal_mux2scl_sd_1
VSSDB vssdb 0 0
XDB a0 a0n a1 a1n s1 s0 dby dbyn vbn vbp vdd vssdb itsal_mux2scl_db_1
VSSBUF vssbuf 0 0
XBUF a0 a0n bufy bufyn vbn vbp vdd vssbuf itsal_bufscl_1

* thermal voltage
BUT ut 0 V = 8.617333e-5*(temper + 273.15)

.csparam vhi={vdd}
.csparam vlo={vdd - vsw}

.control
* Where Newton's iterations miss the operating point, ngspice finds it by a
* transient from 0 V, held for 2 ms, ten times the slowest start that scl_start
* has measured
* The extracted bias cell's transient from 0 V can stall on VBN; 10 TOhm from every node to
* ground lets it through, at 0.08 pA a node
option rshunt=1e13
optran 1 1 1 1u 2m 0
option abstol=1e-15
let swings = vector(12)
let tails = vector(12)
let datas = vector(12)
let isss = vector(12)
let errs = vector(4)
let ibs = vector(4)

* select 0, A0 1, A1 0
alter vs1 dc = 0
alter vs0 dc = $&vhi
alter vd0 dc = $&vhi
alter vd1 dc = $&vlo
alter vd2 dc = $&vlo
alter vd3 dc = $&vhi
op
let ipin = i(vin)
let swings[0] = v(y) - v(yn)
let tails[0] = v(xsd.tail)/v(ut)
let datas[0] = (v(yn) - v(xsd.n0))/v(ut)
let isss[0] = i(vsssd)/ipin
let errs[0] = 1000*(v(yn) - vlo)
let ibs[0] = -i(vddb)/ipin
let swings[1] = v(dby) - v(dbyn)
let tails[1] = v(xdb.tail)/v(ut)
let datas[1] = (v(dbyn) - v(xdb.n0))/v(ut)
let isss[1] = i(vssdb)/ipin
let swings[2] = v(bufy) - v(bufyn)
let tails[2] = v(xbuf.tail)/v(ut)
let datas[2] = (v(bufyn) - v(xbuf.n))/v(ut)
let isss[2] = i(vssbuf)/ipin
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 0, A0 0, A1 1
alter vs1 dc = 0
alter vs0 dc = $&vhi
alter vd0 dc = $&vlo
alter vd1 dc = $&vhi
alter vd2 dc = $&vhi
alter vd3 dc = $&vlo
op
let ipin = i(vin)
let swings[3] = v(yn) - v(y)
let tails[3] = v(xsd.tail)/v(ut)
let datas[3] = (v(y) - v(xsd.n0))/v(ut)
let isss[3] = i(vsssd)/ipin
let errs[1] = 1000*(v(y) - vlo)
let ibs[1] = -i(vddb)/ipin
let swings[4] = v(dbyn) - v(dby)
let tails[4] = v(xdb.tail)/v(ut)
let datas[4] = (v(dby) - v(xdb.n0))/v(ut)
let isss[4] = i(vssdb)/ipin
let swings[5] = v(bufyn) - v(bufy)
let tails[5] = v(xbuf.tail)/v(ut)
let datas[5] = (v(bufy) - v(xbuf.n))/v(ut)
let isss[5] = i(vssbuf)/ipin
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 1, A0 0, A1 1
alter vs1 dc = $&vhi
alter vs0 dc = 0
alter vd0 dc = $&vlo
alter vd1 dc = $&vhi
alter vd2 dc = $&vhi
alter vd3 dc = $&vlo
op
let ipin = i(vin)
let swings[6] = v(y) - v(yn)
let tails[6] = v(xsd.tail)/v(ut)
let datas[6] = (v(yn) - v(xsd.n1))/v(ut)
let isss[6] = i(vsssd)/ipin
let errs[2] = 1000*(v(yn) - vlo)
let ibs[2] = -i(vddb)/ipin
let swings[7] = v(dby) - v(dbyn)
let tails[7] = v(xdb.tail)/v(ut)
let datas[7] = (v(dbyn) - v(xdb.n1))/v(ut)
let isss[7] = i(vssdb)/ipin
let swings[8] = v(bufyn) - v(bufy)
let tails[8] = v(xbuf.tail)/v(ut)
let datas[8] = (v(bufy) - v(xbuf.n))/v(ut)
let isss[8] = i(vssbuf)/ipin
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 1, A0 1, A1 0
alter vs1 dc = $&vhi
alter vs0 dc = 0
alter vd0 dc = $&vhi
alter vd1 dc = $&vlo
alter vd2 dc = $&vlo
alter vd3 dc = $&vhi
op
let ipin = i(vin)
let swings[9] = v(yn) - v(y)
let tails[9] = v(xsd.tail)/v(ut)
let datas[9] = (v(y) - v(xsd.n1))/v(ut)
let isss[9] = i(vsssd)/ipin
let errs[3] = 1000*(v(y) - vlo)
let ibs[3] = -i(vddb)/ipin
let swings[10] = v(dbyn) - v(dby)
let tails[10] = v(xdb.tail)/v(ut)
let datas[10] = (v(dby) - v(xdb.n1))/v(ut)
let isss[10] = i(vssdb)/ipin
let swings[11] = v(bufy) - v(bufyn)
let tails[11] = v(xbuf.tail)/v(ut)
let datas[11] = (v(bufyn) - v(xbuf.n))/v(ut)
let isss[11] = i(vssbuf)/ipin
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* worst of every state and cell
let swing_min = 1000*vecmin(swings)
let swing_max = 1000*vecmax(swings)
let vds_tail = vecmin(tails)
let vds_data = vecmin(datas)
let iss_ratio_min = vecmin(isss)
let iss_ratio_max = vecmax(isss)
echo swing_min = $&swing_min
echo swing_max = $&swing_max
echo vds_tail = $&vds_tail
echo vds_data = $&vds_data
echo iss_ratio_min = $&iss_ratio_min
echo iss_ratio_max = $&iss_ratio_max
let rep_err_min = vecmin(errs)
let rep_err_max = vecmax(errs)
let bias_current = vecmax(ibs)
echo rep_err_min = $&rep_err_min
echo rep_err_max = $&rep_err_max
echo bias_current = $&bias_current
.endc
.end
