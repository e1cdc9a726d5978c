* Diode clamp across temperature
.lib cornerMOSlv.lib mos_ss
.param vdd=0.72

* supply
VDD vdd 0 {vdd}

* clamp fed by a current
* W = 0.30 um, L = 1.0 um is a candidate clamp size, not a design
XCLAMP out out vdd vdd sg13_lv_pmos w=0.3u l=1.0u
ICLAMP out 0 20n

* Start the clamp node inside the rails, because a zero start leaves the diode
* without conductance and the first solve singular.
.nodeset v(out)=0.4

* same clamp held at 0.20 V
XHELD held held vdd vdd sg13_lv_pmos w=0.3u l=1.0u
VHELD held 0 {vdd - 0.2}

.control
set num_threads=1
set rndseed=1

* The held clamp carries picoamperes at -40 C, so abstol must sit well below
* the default 1 pA.
option abstol=1e-16

set temps = ( -40 125 )
set labels = ( m40 125 )
let index = 1

repeat 2
  set label = $labels[$&index]
  option temp = $temps[$&index]

  * step the clamp current
  foreach current 20n 50n 100n 500n
    alter iclamp dc = $current
    op
    let vsg = v(vdd) - v(out)
    echo vsg_{$label}_$current = $&vsg
  end

  * print current at 0.20 V
  let iheld = abs(i(vheld))
  echo iclamp_vsg200m_$label = $&iheld

  let index = index + 1
end
.endc
.end
