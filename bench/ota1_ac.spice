ota1_ac: integ1 loop gain, cmfb loop gain, headroom and noise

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

* input at mid-scale through the 1 kohm source
vsp vinp_source 0 dc 0.9 ac 0
vsn vinn_source 0 0.9
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k

* dac held at mid-level
vdac dac_source 0 0.9
rdp dac_source dacp 50
rdn dac_source dacn 50

* integ1 with both loops opened for injection
* Neither integrator has dc feedback in this bench, so the operating point rests
* on the symmetry of the nominal circuit. Do not run it with mismatch samples.
xi1 vinp vinn dacp dacn vgp vgn cfp cfn x1p x1n cmo cmi vcm ib1 vdd vss integ1
vip vgp cfp dc 0 ac 0
vin cfn vgn dc 0 ac 0
iip 0 vgp dc 0 ac 0
iin vgn 0 dc 0 ac 0
vic cmi cmo dc 0 ac 0
iic 0 cmi dc 0 ac 0

* next stages as loads
xi2 x1p x1n vg2p vg2n vg2p vg2n x2p x2n cm2 cm2 vcm ib2 vdd vss integ2
xsum x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomp sump sumn clk bit bitb vdd vss comparator
vclk clk_source 0 0
rclk clk_source clk 50

* ota1 alone for its own input noise
* inn follows outp only at dc, so the ota runs open loop above a fraction of a hertz
* and the divider noise on vcm2 stays out of the differential output.
iref2 vdd ibias2 5u
xbias2 ibias2 vrefp vrefn vcm2 ib3 ib4 vdd vss bias
xotan ninp ninn noutp noutn ncm ncm vcm2 ib3 vdd vss ota1
vnt ninp 0 dc 0.9 ac 0
rnf noutp ninn 1g noisy=0
cnf ninn 0 1

.control
save vgp vgn cfp cfn cmi cmo i(vip) i(vin) i(vic) xi1.xota.d1a xi1.xota.d1b xi1.xota.tail

op
let vds_a = v(xi1.xota.d1a) - v(xi1.xota.tail)
let vds_b = v(xi1.xota.d1b) - v(xi1.xota.tail)
let pair_vds_mv = 1000*(vds_a + vds_b - abs(vds_a - vds_b))/2
print pair_vds_mv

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
alter @iic[acmag] = 0

* noise in the signal band, referred to the modulator input
* noise saves its own vectors only when every node is saved
save all
alter @vsp[acmag] = 1
noise v(x1p, x1n) vsp dec 20 23 4k
let noise_in_uv = 1e6*inoise_total
print noise_in_uv

* ota1 input noise density
alter @vnt[acmag] = 1
noise v(noutp, noutn) vnt lin 2 1k 200k
setplot previous
let ota_noise_1k_nv = 1e9*inoise_spectrum[0]
let ota_noise_white_nv = 1e9*inoise_spectrum[1]
print ota_noise_1k_nv ota_noise_white_nv
.endc
.end
