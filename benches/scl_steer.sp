* Source-coupled MUX2: input swing that steers 95 % of the tail current
.param vsw=0.2
.param common={vdd - vsw/2}

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2
XD1 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2

* input levels
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}

* Hold both outputs at the low level and turn the loads off, so each branch
* current reads at a source
VY y 0 {vdd - vsw}
VYN yn 0 {vdd - vsw}

* Select pair swept. A1 and A0_N high, A1_N and A0 at VSS, so each side of the
* pair reaches one output only.
VDIFF diff 0 0
BSP sp 0 V = common + v(diff)/2
BSN sn 0 V = common - v(diff)/2
XSEL 0 hi hi 0 sp sn y yn vbn vdd vdd 0 itsal_mux2scl_sd_1

* data pair swept, S high and S_N at VSS
VZ1 z1 0 {vdd - vsw}
VZ2 z2 0 {vdd - vsw}
BAP ap 0 V = common + v(diff)/2
BAN an 0 V = common - v(diff)/2
XDAT lo hi ap an hi 0 z1 z2 vbn vdd vdd 0 itsal_mux2scl_sd_1

BUT ut 0 V = 8.617333e-5*(temper + 273.15)

.control
option abstol=1e-15
dc vdiff -0.4 0.4 0.002

* select pair: S high sends the tail to Y_N through the A1 device
let sel_share = i(vyn)/(i(vy) + i(vyn))
meas dc sel_mid find v(diff) when sel_share=0.5
meas dc sel_95 find v(diff) when sel_share=0.95
meas dc sel_05 find v(diff) when sel_share=0.05

* data pair: A1 high sends the tail to Y_N
let dat_share = i(vz2)/(i(vz1) + i(vz2))
meas dc dat_mid find v(diff) when dat_share=0.5
meas dc dat_95 find v(diff) when dat_share=0.95
meas dc dat_05 find v(diff) when dat_share=0.05

* Take the larger half of each 5-95 % span, so an offset cannot hide a slow side
let halves = vector(2)
let halves[0] = sel_95 - sel_mid
let halves[1] = sel_mid - sel_05
let sel_span = 1000*vecmax(halves)
let halves[0] = dat_95 - dat_mid
let halves[1] = dat_mid - dat_05
let dat_span = 1000*vecmax(halves)
let spans = vector(2)
let spans[0] = sel_span
let spans[1] = dat_span
let steer = vecmax(spans)
let ut = v(ut)[0]
let slope_select = sel_span/(1000*ut*ln(19))
let slope_data = dat_span/(1000*ut*ln(19))
echo steer_select = $&sel_span
echo steer_data = $&dat_span
echo steer = $&steer
echo slope_select = $&slope_select
echo slope_data = $&slope_data
.endc
.end
