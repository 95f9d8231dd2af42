.control
save x1p x1n x2p x2n vcm vgp vgn cfp cfn cmi cmo i(vip) i(vin) i(vic)

* operating point of both integrators
* A railed output gives the loop gain of another circuit, so the figures are
* left out unless both outputs sit within 0.5 V differential and 0.1 V common
* mode of vcm, where every output device still has room at 1.62 V. An ota1
* offset of 0.5 mV moves x1 by 40 mV and x2 by 0.3 V through the bench
* resistors; railed or latched outputs sit 0.7 V and more away.
unset on_point
op
let off_point = 1
let x1_diff = v(x1p) - v(x1n)
let x2_diff = v(x2p) - v(x2n)
let x1_cm = (v(x1p) + v(x1n))/2 - v(vcm)
let x2_cm = (v(x2p) + v(x2n))/2 - v(vcm)
let off_point = (abs(x1_diff) ge 0.5) or (abs(x2_diff) ge 0.5) or (abs(x1_cm) ge 0.1) or (abs(x2_cm) ge 0.1)
if off_point
  echo "loop gain: integrator outputs off their operating point, no figures"
  echo "loop gain: x1 $&x1_diff V and x2 $&x2_diff V differential, $&x1_cm V and $&x2_cm V common mode from vcm"
else
  set on_point
end

* In an included file a $ after a blank starts a comment, so no $ below
* follows a blank.
if ($?on_point)

* differential loop, voltage then current injection
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  ac dec 40 10 1g
  set tv_plot=$curplot
  let tv = -(v(cfp) - v(cfn))/(v(vgp) - v(vgn))
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  ac dec 40 10 1g
  let iy = i(vip) + i(vin)
  let ti = iy/(2 - iy)
  let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
* x2 feeds back into x1 through the summer below a few kilohertz, so the loop
* gain may cross unity there as well. The last falling crossing is the one taken.
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  let ugf_mhz = ugf/1e6
* phase folded into (-360, 0] before the margin is taken
  let pm_deg = 180 + phu - 360*ceil(phu/360)
  print ugf_mhz pm_deg

* common-mode loop
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  alter @vic[acmag] = 1
  ac dec 40 10 1g
  set cmtv_plot=$curplot
  let cmtv = -v(cmo)/v(cmi)
  alter @vic[acmag] = 0
  alter @iic[acmag] = 1
  ac dec 40 10 1g
  let cmti = i(vic)/(1 - i(vic))
  let cmt = ({$cmtv_plot}.cmtv*cmti - 1)/({$cmtv_plot}.cmtv + cmti + 2)
  let cmdb = db(cmt)
  let cmph = 180/pi*cph(cmt)
  meas ac cmugf when cmdb=0 fall=last
  meas ac cmphu find cmph when cmdb=0 fall=last
* phase folded into (-360, 0] before the margin is taken
  let cmfb_pm_deg = 180 + cmphu - 360*ceil(cmphu/360)
  let cmfb_ugf_mhz = cmugf/1e6
  print cmfb_pm_deg cmfb_ugf_mhz
  alter @iic[acmag] = 0
end
.endc
