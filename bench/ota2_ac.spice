ota2_ac: integ2 loop gain and cmfb loop gain

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* supply, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 1.4
vrn vrefn_source 0 0.4
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* integ1 as the driver, input and dac at mid-scale
vsp vinp_source 0 0.9
vsn vinn_source 0 0.9
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k
vdac dac_source 0 0.9
rdp dac_source dacp 50
rdn dac_source dacn 50
xi1 vinp vinn dacp dacn vg1p vg1n vg1p vg1n x1p x1n cm1 cm1 vcm ib1 vdd vss integ1

* integ2 with both loops opened for injection
* Neither integrator has dc feedback in this bench, so the operating point rests
* on the symmetry of the nominal circuit. Do not run it with mismatch samples.
xi2 x1p x1n vgp vgn cfp cfn x2p x2n cmo cmi vcm ib2 vdd vss integ2
vip vgp cfp dc 0 ac 0
vin cfn vgn dc 0 ac 0
iip 0 vgp dc 0 ac 0
iin vgn 0 dc 0 ac 0
vic cmi cmo dc 0 ac 0
iic 0 cmi dc 0 ac 0

* summer and comparator as the load
xsum x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomp sump sumn clk bit bitb vdd vss comparator
vclk clk_source 0 0
rclk clk_source clk 50

.control
save vgp vgn cfp cfn cmi cmo i(vip) i(vin) i(vic)

* differential loop, voltage then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 10 1g
let tv = -(v(cfp) - v(cfn))/(v(vgp) - v(vgn))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 10 1g
let iy = i(vip) + i(vin)
let ti = iy/(2 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
let cmtv = -v(cmo)/v(cmi)
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 40 10 1g
let cmti = i(vic)/(1 - i(vic))
let cmt = (ac3.cmtv*cmti - 1)/(ac3.cmtv + cmti + 2)
let cmdb = db(cmt)
let cmph = 180/pi*cph(cmt)
meas ac cmugf when cmdb=0 fall=last
meas ac cmphu find cmph when cmdb=0 fall=last
* phase folded into (-360, 0] before the margin is taken
let cmfb_pm_deg = 180 + cmphu - 360*ceil(cmphu/360)
let cmfb_ugf_mhz = cmugf/1e6
print cmfb_pm_deg cmfb_ugf_mhz
.endc
.end
