* block simulations for the real-number model, after the header and the cells

.include $ROOT/spice/integ2.spice

* supply, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 dc 1.4 ac 0
vrn vrefn_source 0 dc 0.4 ac 0
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* input through the 1 kohm source, at the dac's level
vsp vinp_source 0 dc 1.4 ac 0
vsn vinn_source 0 dc 0.4 ac 0
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k

* dac held at one decision
vbit bit 0 {vdd}
vbitb bitb 0 0
xdac bit bitb vrefp vrefn dacp dacn vdd vss dac

* integrators with their loops closed as at the top level
xi1 vinp vinn dacp dacn vg1p vg1n vg1p vg1n x1p x1n cm1 cm1 vcm ib1 vdd vss integ1
xi2 x1p x1n vg2p vg2n vg2p vg2n x2p x2n cm2 cm2 vcm ib2 vdd vss integ2

* Bench resistors across c1 and c2 give the operating point, and the fit takes
* their poles out. Across c1 it is 2.5 Mohm, not the loop-gain benches' 10 Mohm,
* because the input and dac resistors differ by the 1 kohm source, and at a dc
* gain of 40 that alone put x2 near 0.8 V.
rf1p vg1p x1p 2.5meg noisy=0
rf1n vg1n x1n 2.5meg noisy=0
rf2p vg2p x2p 4meg noisy=0
rf2n vg2n x2n 4meg noisy=0
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(vg1p)=0.9 v(vg1n)=0.9 v(vg2p)=0.9 v(vg2n)=0.9
.nodeset v(xi1.xota.d1a)={vdd-0.62} v(xi1.xota.d1b)={vdd-0.62}
.nodeset v(xi2.xota.d1a)={vdd-0.62} v(xi2.xota.d1b)={vdd-0.62}
.nodeset v(xcomp.ck)=0 v(xcomp.ckb)={vdd} v(xwcomp.ck)=0 v(xwcomp.ckb)={vdd}
.nodeset v(ib1)=0.6 v(ib2)=0.6
.nodeset v(ibias)=1.25 v(xbias.nb)=0.65 v(xbias.nm)=0.65 v(xbias.pref)={vdd-0.75}

* summer and comparator as loads
xsum x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomp sump sumn clk cbit cbitb vdd vss comparator
vclk clk_source 0 0
rclk clk_source clk 50

* summer alone, driven at its ports, for its weights and pole
vwx1p wx1p 0 dc 0.9 ac 0
vwx1n wx1n 0 dc 0.9 ac 0
vwx2p wx2p 0 dc 0.9 ac 0
vwx2n wx2n 0 dc 0.9 ac 0
vwdp wdacp 0 dc 0.9 ac 0
vwdn wdacn 0 dc 0.9 ac 0
xwsum wx1p wx1n wx2p wx2n wdacp wdacn wsump wsumn vss summer
xwcomp wsump wsumn clk wbit wbitb vdd vss comparator

* First integrator again, with the summer driving its summing node and the
* dac's own devices on its dac nodes, for the virtual ground's share of x1 and
* of the summing node across the band. OTA1's finite transconductance turns
* the current that r1s carries from the summing node into an input error, and
* the current that r0 carries moves the dac nodes through the dac's
* on-resistance, which rdac takes in like an input. The summing node moves
* with x1 and with x2, so two excitations, one at the input and one at the
* summer's x2 ports, separate the two shares. The copy has its own bias,
* references and dac so that the loop's copy keeps its own.
iport vdd pibias 5u
vprp pvrefp_source 0 dc 1.4
vprn pvrefn_source 0 dc 0.4
rprp pvrefp_source pvrefp 50
rprn pvrefn_source pvrefn 50
xpbias pibias pvrefp pvrefn pvcm pib1 pib2 vdd vss bias
vpsp pinp_source 0 dc 1.4 ac 0
vpsn pinn_source 0 dc 0.4 ac 0
rpsp pinp_source pinp 1k
rpsn pinn_source pinn 1k
vpbit pbit 0 {vdd}
vpbitb pbitb 0 0
xpdac pbit pbitb pvrefp pvrefn pdacp pdacn vdd vss dac
xp1 pinp pinn pdacp pdacn pg1p pg1n pg1p pg1n px1p px1n pcm1 pcm1 pvcm pib1 vdd vss integ1
xp2 px1p px1n pg2p pg2n pg2p pg2n py2p py2n pcm2 pcm2 pvcm pib2 vdd vss integ2
rpf1p pg1p px1p 2.5meg noisy=0
rpf1n pg1n px1n 2.5meg noisy=0
rpf2p pg2p py2p 4meg noisy=0
rpf2n pg2n py2n 4meg noisy=0
vpx2p px2p 0 dc 0.9 ac 0
vpx2n px2n 0 dc 0.9 ac 0
xpsum px1p px1n px2p px2n pdacp pdacn psump psumn vss summer
xpcomp psump psumn clk pbit_out pbitb_out vdd vss comparator
.nodeset v(px1p)=0.9 v(px1n)=0.9 v(py2p)=0.9 v(py2n)=0.9
.nodeset v(pg1p)=0.9 v(pg1n)=0.9 v(pg2p)=0.9 v(pg2n)=0.9
.nodeset v(xp1.xota.d1a)={vdd-0.62} v(xp1.xota.d1b)={vdd-0.62}
.nodeset v(xp2.xota.d1a)={vdd-0.62} v(xp2.xota.d1b)={vdd-0.62}
.nodeset v(xpcomp.ck)=0 v(xpcomp.ckb)={vdd}
.nodeset v(pib1)=0.6 v(pib2)=0.6
.nodeset v(pibias)=1.25 v(xpbias.nb)=0.65 v(xpbias.nm)=0.65 v(xpbias.pref)={vdd-0.75}

* A shunt of 1e12 ohm on every node lets each operating point converge
* directly. Without it the held low decision at tt and 27 C failed every
* stepping method and ngspice took an unsettled transient, with both virtual
* grounds' common mode 11 and 35 mV high; with it x1 moved by 0.03 %.
.option rshunt=1e12

.control
save all

* Where Newton and both stepping methods fail, ngspice falls back on a
* transient of 10 us, far short of the bench resistors' 49 us across c1, and
* the integrators stayed off their point at tt, -20 C. 3 ms settles them.
optran 1 1 1 10u 3m 0

* dc gains from the input and from the dac nodes, both excitations at 1 mhz
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 1m 1m
let x1v_0 = v(x1p) - v(x1n)
let ddv_0 = v(dacp) - v(dacn)
print x1v_0 ddv_0
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
alter @vrn[acphase] = 180
ac lin 1 1m 1m
let x1d_0 = v(x1p) - v(x1n)
let ddd_0 = v(dacp) - v(dacn)
print x1d_0 ddd_0
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0

* both decisions, each with the input at the dac's level
op
let x1_high = v(x1p) - v(x1n)
let x2_high = v(x2p) - v(x2n)
let x1_cm_high = (v(x1p) + v(x1n))/2 - v(vcm)
let x2_cm_high = (v(x2p) + v(x2n))/2 - v(vcm)
let vg1_high = v(vg1p) - v(vg1n)
let vg2_high = v(vg2p) - v(vg2n)
let vg1_cm_high = (v(vg1p) + v(vg1n))/2 - v(vcm)
let vg2_cm_high = (v(vg2p) + v(vg2n))/2 - v(vcm)
let dac_high = v(dacp) - v(dacn)
let vin_high = v(vinp_source) - v(vinn_source)
print vin_high x1_high x2_high x1_cm_high x2_cm_high vg1_high vg2_high dac_high
print vg1_cm_high vg2_cm_high
let x1_copy = v(px1p) - v(px1n)
let x1_cm_copy = (v(px1p) + v(px1n))/2 - v(pvcm)
let vg1_copy = v(pg1p) - v(pg1n)
let vg1_cm_copy = (v(pg1p) + v(pg1n))/2 - v(pvcm)
print x1_copy x1_cm_copy vg1_copy vg1_cm_copy
alter vbit dc = 0
alter vbitb dc = {vdd}
alter vsp dc = 0.4
alter vsn dc = 1.4
op
let x1_low = v(x1p) - v(x1n)
let x2_low = v(x2p) - v(x2n)
let x1_cm_low = (v(x1p) + v(x1n))/2 - v(vcm)
let x2_cm_low = (v(x2p) + v(x2n))/2 - v(vcm)
let vg1_low = v(vg1p) - v(vg1n)
let vg2_low = v(vg2p) - v(vg2n)
let vg1_cm_low = (v(vg1p) + v(vg1n))/2 - v(vcm)
let vg2_cm_low = (v(vg2p) + v(vg2n))/2 - v(vcm)
let dac_low = v(dacp) - v(dacn)
let vin_low = v(vinp_source) - v(vinn_source)
print vin_low x1_low x2_low x1_cm_low x2_cm_low vg1_low vg2_low dac_low
print vg1_cm_low vg2_cm_low
alter vbit dc = {vdd}
alter vbitb dc = 0
alter vsp dc = 1.4
alter vsn dc = 0.4

* second amplifier gain at 10 hz, integrators at 25 khz and 250 khz, from the input
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac lin 1 10 10
let ota2_gain = abs((v(x2p) - v(x2n))/(v(vg2p) - v(vg2n)))
print ota2_gain
ac lin 1 25k 25k
let x1v_a = v(x1p) - v(x1n)
let ddv_a = v(dacp) - v(dacn)
let h2_a = (v(x2p) - v(x2n))/(v(x1p) - v(x1n))
print x1v_a ddv_a h2_a
ac lin 1 250k 250k
let x1v_b = v(x1p) - v(x1n)
let ddv_b = v(dacp) - v(dacn)
let h2_b = (v(x2p) - v(x2n))/(v(x1p) - v(x1n))
print x1v_b ddv_b h2_b
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* the same from the dac, through the dac's own devices
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
ac lin 1 25k 25k
let x1d_a = v(x1p) - v(x1n)
let ddd_a = v(dacp) - v(dacn)
print x1d_a ddd_a
ac lin 1 250k 250k
let x1d_b = v(x1p) - v(x1n)
let ddd_b = v(dacp) - v(dacn)
print x1d_b ddd_b
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0

* virtual ground, x1, summing node and dac nodes of the copy at three
* frequencies in the band, from the input and then from x2
alter @vpsp[acmag] = 0.5
alter @vpsn[acmag] = 0.5
alter @vpsn[acphase] = 180
ac lin 1 100 100
let share_in_100_vg = v(pg1p) - v(pg1n)
let share_in_100_x1 = v(px1p) - v(px1n)
let share_in_100_sum = v(psump) - v(psumn)
let share_in_100_dac = v(pdacp) - v(pdacn)
print share_in_100_vg share_in_100_x1 share_in_100_sum share_in_100_dac
ac lin 1 1k 1k
let share_in_1k_vg = v(pg1p) - v(pg1n)
let share_in_1k_x1 = v(px1p) - v(px1n)
let share_in_1k_sum = v(psump) - v(psumn)
let share_in_1k_dac = v(pdacp) - v(pdacn)
print share_in_1k_vg share_in_1k_x1 share_in_1k_sum share_in_1k_dac
ac lin 1 4k 4k
let share_in_4k_vg = v(pg1p) - v(pg1n)
let share_in_4k_x1 = v(px1p) - v(px1n)
let share_in_4k_sum = v(psump) - v(psumn)
let share_in_4k_dac = v(pdacp) - v(pdacn)
print share_in_4k_vg share_in_4k_x1 share_in_4k_sum share_in_4k_dac
alter @vpsp[acmag] = 0
alter @vpsn[acmag] = 0
alter @vpx2p[acmag] = 0.5
alter @vpx2n[acmag] = 0.5
alter @vpx2n[acphase] = 180
ac lin 1 100 100
let share_x2_100_vg = v(pg1p) - v(pg1n)
let share_x2_100_x1 = v(px1p) - v(px1n)
let share_x2_100_sum = v(psump) - v(psumn)
let share_x2_100_dac = v(pdacp) - v(pdacn)
print share_x2_100_vg share_x2_100_x1 share_x2_100_sum share_x2_100_dac
ac lin 1 1k 1k
let share_x2_1k_vg = v(pg1p) - v(pg1n)
let share_x2_1k_x1 = v(px1p) - v(px1n)
let share_x2_1k_sum = v(psump) - v(psumn)
let share_x2_1k_dac = v(pdacp) - v(pdacn)
print share_x2_1k_vg share_x2_1k_x1 share_x2_1k_sum share_x2_1k_dac
ac lin 1 4k 4k
let share_x2_4k_vg = v(pg1p) - v(pg1n)
let share_x2_4k_x1 = v(px1p) - v(px1n)
let share_x2_4k_sum = v(psump) - v(psumn)
let share_x2_4k_dac = v(pdacp) - v(pdacn)
print share_x2_4k_vg share_x2_4k_x1 share_x2_4k_sum share_x2_4k_dac
alter @vpx2p[acmag] = 0
alter @vpx2n[acmag] = 0

* summer weights at 1 khz and its pole at 20 mhz
alter @vwx1p[acmag] = 0.5
alter @vwx1n[acmag] = 0.5
alter @vwx1n[acphase] = 180
ac lin 1 1k 1k
let weight1 = real(v(wsump) - v(wsumn))
print weight1
ac lin 1 20meg 20meg
let summer_20meg = v(wsump) - v(wsumn)
print summer_20meg
alter @vwx1p[acmag] = 0
alter @vwx1n[acmag] = 0
alter @vwx2p[acmag] = 0.5
alter @vwx2n[acmag] = 0.5
alter @vwx2n[acphase] = 180
ac lin 1 1k 1k
let weight2 = real(v(wsump) - v(wsumn))
print weight2
alter @vwx2p[acmag] = 0
alter @vwx2n[acmag] = 0
alter @vwdp[acmag] = 0.5
alter @vwdn[acmag] = 0.5
alter @vwdn[acphase] = 180
ac lin 1 1k 1k
let weight_dac = real(v(wsump) - v(wsumn))
print weight_dac
alter @vwdp[acmag] = 0
alter @vwdn[acmag] = 0

* first integrator noise with rin, rdac and the dac, referred to the input
alter @vsp[acmag] = 1
noise v(x1p, x1n) vsp dec 10 1 1meg
setplot previous
wrdata noise_density.txt inoise_spectrum
noise v(x1p, x1n) vsp dec 20 23 4k
let noise_in_uv = 1e6*inoise_total
print noise_in_uv
.endc
