* Source-coupled MUX2: input swing that steers 95 % of the tail current past a 3 sigma pair offset
.param vsw=0.2
.param common={vdd - vsw/2}

* Data pair and bias diode, as the cells are drawn. The sizing study overrides
* these lines for its candidates.
.param dataw=3
.param datal=0.13
.param tailw=4u
.param taill=6u
.param tailng=4

* Input offset of the pair at three sigma, from the kit's lv NMOS threshold
* mismatch of 3.9 mV um for each of its two devices. It is applied as a fixed
* source, because thirty samples reach only about two sigma.
.param offset3={3*sqrt(2)*3.9e-3/sqrt(dataw*datal)}

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}
XD1 vbn vbn 0 0 sg13_lv_nmos w={tailw} l={taill} ng={tailng}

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
