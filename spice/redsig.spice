.subckt redsig vinp vinn vrefp vrefn ibias clk bit vdd vss

* bias and common mode
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* integrators, loops closed at the cf and cm ports
xinteg1 vinp vinn dacp dacn vg1p vg1n vg1p vg1n x1p x1n cm1 cm1 vcm ib1 vdd vss integ1
xinteg2 x1p x1n vg2p vg2n vg2p vg2n x2p x2n cm2 cm2 vcm ib2 vdd vss integ2

* summing node, quantizer, feedback
xsummer x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomparator sump sumn clk bit bitb vdd vss comparator
xdac bit bitb vrefp vrefn dacp dacn vdd vss dac

* wire
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwx2p x2p vss 10f
cwx2n x2n vss 10f
cwdacp dacp vss 15f
cwdacn dacn vss 15f
cwbit bit vss 5f
cwbitb bitb vss 5f

.ends redsig
