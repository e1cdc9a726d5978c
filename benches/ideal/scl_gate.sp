* Source-coupled gates: swing, headroom and tail current with an ideal replica loop
.param vsw=0.2

* Select low level and bias diode, as the cells are drawn. The sizing study
* overrides these lines for its candidates.
.param slo=0
.param tailw=4u
.param taill=6u
.param tailng=4

* supply and reference current, the diode two tail halves
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}
XD1 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}

* data levels, select at the rails
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
VSLO selo 0 {slo}

* Replica: a whole gate with S and A1 high. The controlled source stands in for
* the bias amplifier and holds the replica's low output at VDD - VSW.
XREP hi lo hi lo hi selo rep_y rep_yn vbn vbp vdd 0 itsal_mux2scl_sd_1
.param vtarget={vdd - vsw}
BLOOP loop 0 V = vdd/2 + vdd/2*tanh(3000*(v(rep_yn) - vtarget))

* Hold VBP in transients, because the load's gate-drain capacitance closes a
* fast positive loop around a source with no pole of its own.
RLOOP loop vbp 1g
CLOOP vbp 0 1p

* gates under test, each VSS through a probe for its tail current
VS0 s0 0 {vdd}
VS1 s1 0 {slo}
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

.nodeset v(vbp)={vdd/2} v(loop)={vdd/2} v(rep_yn)={vdd - vsw}

.csparam vhi={vdd}
.csparam vlo={vdd - vsw}
.csparam slo={slo}
.csparam iref={iref}

.control
option abstol=1e-15
let swings = vector(12)
let tails = vector(12)
let datas = vector(12)
let isss = vector(12)

* select 0, A0 1, A1 0
alter vs1 dc = $&slo
alter vs0 dc = $&vhi
alter vd0 dc = $&vhi
alter vd1 dc = $&vlo
alter vd2 dc = $&vlo
alter vd3 dc = $&vhi
op
let swings[0] = v(y) - v(yn)
let tails[0] = v(xsd.tail)/v(ut)
let datas[0] = (v(yn) - v(xsd.n0))/v(ut)
let isss[0] = i(vsssd)/iref
let swings[1] = v(dby) - v(dbyn)
let tails[1] = v(xdb.tail)/v(ut)
let datas[1] = (v(dbyn) - v(xdb.n0))/v(ut)
let isss[1] = i(vssdb)/iref
let swings[2] = v(bufy) - v(bufyn)
let tails[2] = v(xbuf.tail)/v(ut)
let datas[2] = (v(bufyn) - v(xbuf.n))/v(ut)
let isss[2] = i(vssbuf)/iref
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 0, A0 0, A1 1
alter vs1 dc = $&slo
alter vs0 dc = $&vhi
alter vd0 dc = $&vlo
alter vd1 dc = $&vhi
alter vd2 dc = $&vhi
alter vd3 dc = $&vlo
op
let swings[3] = v(yn) - v(y)
let tails[3] = v(xsd.tail)/v(ut)
let datas[3] = (v(y) - v(xsd.n0))/v(ut)
let isss[3] = i(vsssd)/iref
let swings[4] = v(dbyn) - v(dby)
let tails[4] = v(xdb.tail)/v(ut)
let datas[4] = (v(dby) - v(xdb.n0))/v(ut)
let isss[4] = i(vssdb)/iref
let swings[5] = v(bufyn) - v(bufy)
let tails[5] = v(xbuf.tail)/v(ut)
let datas[5] = (v(bufy) - v(xbuf.n))/v(ut)
let isss[5] = i(vssbuf)/iref
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 1, A0 0, A1 1
alter vs1 dc = $&vhi
alter vs0 dc = $&slo
alter vd0 dc = $&vlo
alter vd1 dc = $&vhi
alter vd2 dc = $&vhi
alter vd3 dc = $&vlo
op
let swings[6] = v(y) - v(yn)
let tails[6] = v(xsd.tail)/v(ut)
let datas[6] = (v(yn) - v(xsd.n1))/v(ut)
let isss[6] = i(vsssd)/iref
let swings[7] = v(dby) - v(dbyn)
let tails[7] = v(xdb.tail)/v(ut)
let datas[7] = (v(dbyn) - v(xdb.n1))/v(ut)
let isss[7] = i(vssdb)/iref
let swings[8] = v(bufyn) - v(bufy)
let tails[8] = v(xbuf.tail)/v(ut)
let datas[8] = (v(bufy) - v(xbuf.n))/v(ut)
let isss[8] = i(vssbuf)/iref
echo select $&v(s1) A0 $&v(a0) A1 $&v(a1): sd $&v(y) $&v(yn), db $&v(dby) $&v(dbyn), buf $&v(bufy) $&v(bufyn)

* select 1, A0 1, A1 0
alter vs1 dc = $&vhi
alter vs0 dc = $&slo
alter vd0 dc = $&vhi
alter vd1 dc = $&vlo
alter vd2 dc = $&vlo
alter vd3 dc = $&vhi
op
let swings[9] = v(yn) - v(y)
let tails[9] = v(xsd.tail)/v(ut)
let datas[9] = (v(y) - v(xsd.n1))/v(ut)
let isss[9] = i(vsssd)/iref
let swings[10] = v(dbyn) - v(dby)
let tails[10] = v(xdb.tail)/v(ut)
let datas[10] = (v(dby) - v(xdb.n1))/v(ut)
let isss[10] = i(vssdb)/iref
let swings[11] = v(bufy) - v(bufyn)
let tails[11] = v(xbuf.tail)/v(ut)
let datas[11] = (v(bufyn) - v(xbuf.n))/v(ut)
let isss[11] = i(vssbuf)/iref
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
.endc
.end
