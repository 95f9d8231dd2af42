ota1_offset: ota1 in unity feedback through the ports of integ1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/bias.spice

.param tramp=1u
.param tsettle=20u
.csparam tread={tramp+tsettle}

* supply, references and input common mode ramped together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 pwl(0 0 {tramp} 1.4)
vrn vrefn_source 0 pwl(0 0 {tramp} 0.4)
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* input through the 1 kohm source and dac, both at the common mode
vsp vinp_source 0 pwl(0 0 {tramp} 0.9)
vsn vinn_source 0 pwl(0 0 {tramp} 0.9)
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k
vdac dac_source 0 pwl(0 0 {tramp} 0.9)
rdp dac_source dacp 50
rdn dac_source dacn 50

* The ota's inputs cross inside integ1, so vgp on outp and vgn on outn give
* inp from outn and inn from outp, a negative loop. c1 is shorted by cfp on vgp.
xi1 vinp vinn dacp dacn outp outn outp outn outp outn cm cm vcm ib1 vdd vss integ1

.control
save outp outn vcm

* The operating point falls into the state with both outputs and inputs at vss
* in this connection, so the offset is read at the end of a supply ramp.
let tstop = tread + 100n
tran 10n $&tstop
.endc

.include $ROOT/bench/offset_figures.spice
.end
