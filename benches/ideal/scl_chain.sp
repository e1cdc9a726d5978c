* Four itsal_bufscl_1 stages in a chain: delay, energy and restored swing
.param vsw=0.2
.param vtarget={vdd - vsw}
.param period={2000n*100n/iref}

* Select low level and bias diode, as the cells are drawn. The sizing study
* overrides these lines for its candidates.
.param slo=0
.param tailw=4u
.param taill=6u
.param tailng=4

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}
XD1 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}

* Replica: a whole gate with S and A1 high. The controlled source stands in for
* the bias amplifier and holds the replica's low output at VDD - VSW.
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
VSLO selo 0 {slo}
XREP hi lo hi lo hi selo rep_y rep_yn vbn vbp vdd 0 itsal_mux2scl_sd_1
BLOOP loop 0 V = vdd/2 + vdd/2*tanh(3000*(v(rep_yn) - vtarget))

* Hold VBP in transients, because the load's gate-drain capacitance closes a
* fast positive loop around a source with no pole of its own.
RLOOP loop vbp 1g
CLOOP vbp 0 1p

* differential input at the swing's levels, one rise and one fall
VA a0 0 PULSE({vdd - vsw} {vdd} {period/4} {period/50} {period/50} {period/2} {2*period})
VAN a0n 0 PULSE({vdd} {vdd - vsw} {period/4} {period/50} {period/50} {period/2} {2*period})

* chain, the fifth stage a load only, 2 fF of wire on each output
X1 a0 a0n y1 y1n vbn vbp vdd 0 itsal_bufscl_1
X2 y1 y1n y2 y2n vbn vbp vdd 0 itsal_bufscl_1
VSS3 vss3 0 0
X3 y2 y2n y3 y3n vbn vbp vdd vss3 itsal_bufscl_1
X4 y3 y3n y4 y4n vbn vbp vdd 0 itsal_bufscl_1
X5 y4 y4n y5 y5n vbn vbp vdd 0 itsal_bufscl_1
C1 y1 0 2f
C1N y1n 0 2f
C2 y2 0 2f
C2N y2n 0 2f
C3 y3 0 2f
C3N y3n 0 2f
C4 y4 0 2f
C4N y4n 0 2f

.nodeset v(vbp)={vdd/2} v(loop)={vdd/2} v(rep_yn)={vdd - vsw}

.tran {period/2000} {period}
.csparam period={period}
.csparam tfirst={0.1*period}
.csparam thigh={0.24*period}
.csparam tlow={0.74*period}

.control
option abstol=1e-15
run
let d1 = v(y1) - v(y1n)
let d4 = v(y4) - v(y4n)

* stage delays from the first to the fourth output, rising and falling
meas tran t1r when d1=0 rise=1
meas tran t4r when d4=0 rise=1
meas tran t1f when d1=0 fall=1
meas tran t4f when d4=0 fall=1
let delays = vector(2)
let delays[0] = (t4r - t1r)/3
let delays[1] = (t4f - t1f)/3
let delay_ns = 1e9*vecmax(delays)

* swing at the fourth output, settled before each input edge
meas tran high4 find d4 at=$&thigh
meas tran low4 find d4 at=$&tlow
let swings = vector(2)
let swings[0] = abs(high4)
let swings[1] = abs(low4)
let chain_swing_min = 1000*vecmin(swings)
let chain_swing_max = 1000*vecmax(swings)

* Charge one stage with its standing current over one stage delay.
meas tran iss3 avg i(vss3) from=$&tfirst to=$&period
let energy_fj = 1e15*v(vdd)[0]*iss3*delay_ns*1e-9
echo stage_delay = $&delay_ns
echo stage_energy = $&energy_fj
echo chain_swing_min = $&chain_swing_min
echo chain_swing_max = $&chain_swing_max
.endc
.end
