bias: mirror outputs into both otas and vcm against the references

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/integ2.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 1.4
vrn vrefn_source 0 0.4
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* each ota's bias diode as the load, through an ammeter
vib1 ib1 ib1_ota 0
vib2 ib2 ib2_ota 0

* both integrators at mid-scale with their loops closed as in the top level
vsp vinp_source 0 0.9
vsn vinn_source 0 0.9
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k
vdac dac_source 0 0.9
rdp dac_source dacp 50
rdn dac_source dacn 50
xi1 vinp vinn dacp dacn vg1p vg1n vg1p vg1n x1p x1n cm1 cm1 vcm ib1_ota vdd vss integ1
xi2 x1p x1n vg2p vg2n vg2p vg2n x2p x2n cm2 cm2 vcm ib2_ota vdd vss integ2

* Neither integrator has dc feedback of its own, so these hold the operating
* point, as in the loop-gain benches.
rf1p vg1p x1p 10meg
rf1n vg1n x1n 10meg
rf2p vg2p x2p 4meg
rf2n vg2n x2n 4meg

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(vg1p)=0.9 v(vg1n)=0.9 v(vg2p)=0.9 v(vg2n)=0.9
.nodeset v(xi1.xota.d1a)={vdd-0.62} v(xi1.xota.d1b)={vdd-0.62}
.nodeset v(xi2.xota.d1a)={vdd-0.62} v(xi2.xota.d1b)={vdd-0.62}
.nodeset v(ib1)=0.6 v(ib2)=0.6
.nodeset v(ibias)=1.25 v(xbias.nb)=0.65 v(xbias.nm)=0.65 v(xbias.pref)={vdd-0.75}

.include $ROOT/bench/bias_figures.spice
.end
