ota2_ac: integ2 loop gain and cmfb loop gain

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/ota1.spice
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

* Neither integrator has dc feedback of its own, so without these resistors the
* operating point rests on symmetry and 0.2 mV of offset rails x1 at a slow corner.
* They sit across the capacitors, behind the injection sources, and put their
* poles near 0.8 kHz for c1 and 10 kHz for c2, far below the loop crossing.
* Across c2 it is 4 Mohm, not 1 Mohm: at 1 Mohm a third of x2's common mode
* reaches ota2's input pair, and at -20 C the op settles with the tail
* starved and both outputs near 0.03 V.
rf1p vg1p x1p 10meg
rf1n vg1n x1n 10meg

* integ2 with both loops opened for injection
xi2 x1p x1n vgp vgn cfp cfn x2p x2n cmo cmi vcm ib2 vdd vss integ2
vip vgp cfp dc 0 ac 0
vin cfn vgn dc 0 ac 0
iip 0 vgp dc 0 ac 0
iin vgn 0 dc 0 ac 0
vic cmi cmo dc 0 ac 0
iic 0 cmi dc 0 ac 0
rf2p cfp x2p 4meg
rf2n cfn x2n 4meg

* Newton alone converges only from near the answer, so every analysis starts
* from the ota outputs at vcm, the virtual grounds at the input and the first
* stages at a second-stage gate voltage below vdd, the mirror gates from the
* bias block near an nmos diode's vgs with its cascoded input two gates up,
* and the held clock's buffer in its state.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(vg1p)=0.9 v(vg1n)=0.9 v(vgp)=0.9 v(vgn)=0.9
.nodeset v(xi1.xota.d1a)={vdd-0.62} v(xi1.xota.d1b)={vdd-0.62}
.nodeset v(xi2.xota.d1a)={vdd-0.62} v(xi2.xota.d1b)={vdd-0.62}

* summer and comparator as the load
xsum x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomp sump sumn clk bit bitb vdd vss comparator
vclk clk_source 0 0
rclk clk_source clk 50
.nodeset v(xcomp.ck)=0 v(xcomp.ckb)={vdd}
.nodeset v(ib1)=0.6 v(ib2)=0.6
.nodeset v(ibias)=1.25 v(xbias.nb)=0.65 v(xbias.nm)=0.65 v(xbias.pref)={vdd-0.75}

.include $ROOT/bench/loop_gain_figures.spice
.end
