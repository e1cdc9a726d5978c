* Four itsal_bufscl_1 stages in a chain: delay, energy and restored swing, with the bias cell
.param vsw=0.2
.param period={2000n*100n/iref}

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

.tran {period/2000} {period}
.csparam period={period}
.csparam tfirst={0.1*period}
.csparam thigh={0.24*period}
.csparam tlow={0.74*period}

.control
* Where Newton's iterations miss the operating point, ngspice finds it by a
* transient from 0 V, held for 2 ms, ten times the slowest start that scl_start
* has measured
* The extracted bias cell's transient from 0 V can stall on VBN; 10 TOhm from every node to
* ground lets it through, at 0.08 pA a node
option rshunt=1e13
optran 1 1 1 1u 2m 0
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
