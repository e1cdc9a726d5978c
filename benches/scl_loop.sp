* Bias cell loops: phase margin from .ac and settling after an IREF step
.param vsw=0.2
.param tstep={20u*100n/iref}
.param tstop={400u*100n/iref}

* Bias fixture: the bias cell with VREF at VDD - VSW, its own supply, and the
* stated capacitance of a block's VBN and VBP stripes (cline, set by the row).
* IREF comes from a PMOS mirror at VDD, as a block's reference delivers it, and
* is measured where it enters the cell (VIN); it steps up by 20 % at tstep in
* the transient.
VDD vdd 0 {vdd}
IREF pg 0 DC {iref} AC 1 PWL(0 {iref} {tstep} {iref} {tstep + 10n} {1.2*iref})
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
XMP1 ip pg vdd vdd sg13_lv_pmos w=2u l=2u
CPG pg vdd 50f
VIN ip iin 0
VREF vref 0 DC {vdd - vsw} AC 0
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

* one of each source-coupled gate on the stripes, inputs at their levels
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
XSD hi lo hi lo hi 0 y yn vbn vbp vdd 0 itsal_mux2scl_sd_1
XDB hi lo hi lo hi 0 dby dbyn vbn vbp vdd 0 itsal_mux2scl_db_1
XBUF hi lo bufy bufyn vbn vbp vdd 0 itsal_bufscl_1

* Probe: a copy of the reference stack with its drain held at VREF. Its
* current is the stack's, so its response to an IREF signal is T/(1 + T) of
* the VBN loop.
VPD pd 0 {vdd - vsw}
XPD pd vdd pn 0 sg13_lv_nmos w=3u l=0.13u ng=3
XPS pn vdd pt 0 sg13_lv_nmos w=0.5u l=0.13u
XP0 pt vbn 0 0 sg13_lv_nmos w=4u l=6u ng=4
XP1 pt vbn 0 0 sg13_lv_nmos w=4u l=6u ng=4

.csparam tstep={tstep}
.csparam tstop={tstop}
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
op
let probe_ratio = -i(vpd)/i(vin)
echo probe_ratio = $&probe_ratio

* VBN loop: the IREF signal at the pin into the probe's current
ac dec 40 1 1e9
let h = -i(vpd)/i(vin)
let t = h/(1 - h)
let tm = abs(t)
let tp = 180/pi*cph(t)
meas ac f_n when tm=1 fall=1
meas ac p_n find tp at=f_n
let pm_vbn = 180 + p_n
let fc_vbn_khz = f_n/1000
echo pm_vbn = $&pm_vbn
echo fc_vbn = $&fc_vbn_khz

* VBP loop: VREF signal into the replica's output
alter @iref[acmag] = 0
alter @vref[acmag] = 1
ac dec 40 1 1e9
let h = v(xbias.rep)
let t = h/(1 - h)
let tm = abs(t)
let tp = 180/pi*cph(t)
meas ac f_p when tm=1 fall=1
meas ac p_p find tp at=f_p
let pm_vbp = 180 + p_p
let fc_vbp_khz = f_p/1000
echo pm_vbp = $&pm_vbp
echo fc_vbp = $&fc_vbp_khz

* settling after the IREF step: the probe's current within 1 % and the
* multiplexer's low output within 1 mV of their final values
let tmax = tstop/4000
tran $&tmax $&tstop
let ip = -i(vpd)
let ipe = abs(ip/ip[length(ip) - 1] - 1)
let yne = abs(v(yn) - v(yn)[length(v(yn)) - 1])
meas tran tn when ipe=0.01 fall=last
meas tran tp when yne=0.001 fall=last
let settle_vbn = 1e6*(tn - tstep)
let settle_vbp = 1e6*(tp - tstep)
echo settle_vbn = $&settle_vbn
echo settle_vbp = $&settle_vbp
.endc
.end
