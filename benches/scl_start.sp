* Bias cell start-up from every node at VDD and at 0 V, and DC sweeps up and down
.param vsw=0.2
.param cline=2p
.param tstop={1m*100n/iref}
* initial level of every node in the transients, VDD first and then 0 V
.param level=1

* Bias fixture: the bias cell on the stated capacitance of a block's stripes,
* with VREF following VDD in the sweeps, and IREF from a PMOS mirror at VDD as
* a block's reference delivers it: the IREF node cannot rise above VDD, so a
* start-up that needs it to does not pass here
VDD vdd 0 {vdd}
IREF pg 0 {iref}
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
XMP1 iin pg vdd vdd sg13_lv_pmos w=2u l=2u
CPG pg vdd 1p
BREF vref 0 V = v(vdd) - vsw
XBIAS iin vref vbn vbp vdd 0 itsal_sclbias_1
CSN vbn 0 {cline}
CSP vbp 0 {cline}
* a first guess for the operating point, which the sweeps test
.nodeset v(vbn)=0.2 v(vbp)={vdd/2} v(iin)={vdd - vsw}
.nodeset v(xbias.dn1)={vdd - 0.35} v(xbias.dn2)={vdd - 0.35} v(xbias.dp1)={vdd - 0.35}
.nodeset v(xbias.dr2)={vdd - 0.35} v(xbias.sn)=0.2 v(xbias.sp)=0.2 v(xbias.sr)=0.2
.nodeset v(xbias.nm)=0.25 v(xbias.sg)={vdd} v(xbias.rep)={vdd - vsw} v(xbias.ni)={vdd - 0.4}
.nodeset v(xbias.nr)={vdd - 0.4} v(xbias.ti)=0.3 v(xbias.tr)=0.3

* one multiplexer on the stripes, inputs at their levels
BHI hi 0 V = v(vdd)
BLO lo 0 V = v(vdd) - vsw
XSD hi lo hi lo hi 0 y yn vbn vbp vdd 0 itsal_mux2scl_sd_1

* Probe: a copy of the reference stack with its drain held at VREF, which
* carries the tail current of a gate
BPD pd 0 V = v(vdd) - vsw
VPD pd pdi 0
XPD pdi vdd pn 0 sg13_lv_nmos w=3u l=0.13u ng=3
XPS pn vdd pt 0 sg13_lv_nmos w=0.5u l=0.13u
XP0 pt vbn 0 0 sg13_lv_nmos w=4u l=6u ng=4
XP1 pt vbn 0 0 sg13_lv_nmos w=4u l=6u ng=4

* every node of the bias cell and of the stripes and the multiplexer's outputs
.ic v(pg)={level*vdd} v(iin)={level*vdd} v(vbn)={level*vdd} v(vbp)={level*vdd} v(y)={level*vdd} v(yn)={level*vdd}
.ic v(xbias.ni)={level*vdd} v(xbias.ti)={level*vdd} v(xbias.rep)={level*vdd} v(xbias.nr)={level*vdd}
.ic v(xbias.tr)={level*vdd} v(xbias.sr)={level*vdd} v(xbias.dr2)={level*vdd} v(xbias.sn)={level*vdd}
.ic v(xbias.dn1)={level*vdd} v(xbias.dn2)={level*vdd} v(xbias.nm)={level*vdd} v(xbias.sp)={level*vdd}
.ic v(xbias.dp1)={level*vdd} v(xbias.sg)={level*vdd} v(xbias.sl0)={level*vdd} v(xbias.sl1)={level*vdd} v(xbias.sl2)={level*vdd} v(xbias.d3)={level*vdd}
.ic v(xbias.sl3)={level*vdd} v(xbias.sl4)={level*vdd}

.csparam iref={iref}
.csparam tstop={tstop}
.csparam vtop={vdd}

.control
* Where Newton's iterations miss the operating point, ngspice finds it by a
* transient from 0 V, held for 2 ms, ten times the slowest start that scl_start
* has measured
* The extracted bias cell's transient from 0 V can stall on VBN; 10 TOhm from every node to
* ground lets it through, at 0.08 pA a node
option rshunt=1e13
optran 1 1 1 1u 2m 0
option abstol=1e-15 method=gear
* The operating point that the starts must reach: .op, then held for tstop, so
* that a solution that the solver finds but the circuit leaves is not taken
op
let tmax = tstop/2000
set tm = "$&tmax"
set ts = "$&tstop"
tran $tm $ts
let ih = -i(vpd)
let n = length(ih)
let i_op = ih[n - 1]
let y_op = v(yn)[n - 1]
set iop = "$&i_op"
set yop = "$&y_op"

* start-up from VDD, then from 0 V
tran $tm $ts uic
let ie = abs(-i(vpd)/$iop - 1)
let n = length(ie)
let i_hi = abs(ie[n - 1])
let y_hi = abs(v(yn)[n - 1] - $yop)
meas tran t_hi when ie=0.01 fall=last
set ihi = "$&i_hi"
set yhi = "$&y_hi"
set thi = "$&t_hi"
alterparam level=0
reset
* reset takes the options back to the netlist's
option abstol=1e-15 method=gear rshunt=1e13
tran $tm $ts uic
let ie = abs(-i(vpd)/$iop - 1)
let n = length(ie)
let i_lo = abs(ie[n - 1])
let y_lo = abs(v(yn)[n - 1] - $yop)
meas tran t_lo when ie=0.01 fall=last
let start_iss_dev = 100*max($ihi, i_lo)
let start_low_dev = 1000*max($yhi, y_lo)
let start_time = 1e6*max($thi, t_lo)
echo start_iss_dev = $&start_iss_dev
echo start_low_dev = $&start_low_dev
echo start_time = $&start_time

* VDD swept up from 0 V and down from the operating point, and IREF swept
* up from zero and down: a second solution shows as a difference
let vstep = vtop/80
let vstepn = -vstep
let istep = iref/40
let istepn = -istep
set vs = "$&vstep"
let kv0 = 0.9*vtop/vstep - 0.5
let ki0 = 1e-7/istep - 0.5
set kvfirst = "$&kv0"
set kifirst = "$&ki0"
set vsn = "$&vstepn"
set is = "$&istep"
set isn = "$&istepn"
set vt = "$&vtop"
set it = "$&iref"
set ir = "$&iref"
dc vdd 0 $vt $vs
set p1 = $curplot
dc vdd $vt 0 $vsn
set p2 = $curplot
dc iref 0 $it $is
set p3 = $curplot
dc iref $it 0 $isn
set p4 = $curplot
let up = -1*{$p1}.vpd#branch
let dn = -1*{$p2}.vpd#branch
let upi = -1*{$p3}.vpd#branch
let dni = -1*{$p4}.vpd#branch
* Largest difference between the two directions, over the whole sweeps and
* over the operating range only: VDD from 0.9 vdd and IREF from 100 nA
let worst = 0
let inside = 0
let n = length(up)
let k = 0
while k < n
  let d = abs(up[k] - dn[n - 1 - k])
  if d > worst
    let worst = d
  end
  if k >= $kvfirst
    if d > inside
      let inside = d
    end
  end
  let k = k + 1
end
let n = length(upi)
let k = 0
while k < n
  let d = abs(upi[k] - dni[n - 1 - k])
  if d > worst
    let worst = d
  end
  if k >= $kifirst
    if d > inside
      let inside = d
    end
  end
  let k = k + 1
end
let dc_hysteresis_all = 100*worst/$ir
let dc_hysteresis = 100*inside/$ir
echo dc_hysteresis_all = $&dc_hysteresis_all
echo dc_hysteresis = $&dc_hysteresis
.endc
.end
