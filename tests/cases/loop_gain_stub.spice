* stub loops of known crossing and margin for the loop gain figures

* differential loop a0/((1 + s/(2 pi f1))(1 + s/(2 pi f2))), 5.0 MHz and 60 degrees
.param sign=1
.param f1=5k
.param f2=8.64meg
.param a0=1155.4

* common-mode loop, 1.5 MHz and 70 degrees
.param cm_sign=1
.param f3=2k
.param f4=4.104meg
.param a0cm=798.5

* operating point of the second integrator
.param x2_diff=0
.param x2_cm=0

* rs and rx load the break point, so the return ratio is a0 times k
.param gm=1m
.param r1=1meg
.param r2=1k
.param rs=1k
.param rx=1meg
.param k={rx/(rx + rs)}
.param twopi=6.283185307179586

vvcm vcm 0 0.9

* differential loop, broken between vg and cf
vip vgp cfp dc 0 ac 0
vin cfn vgn dc 0 ac 0
iip 0 vgp dc 0 ac 0
iin vgn 0 dc 0 ac 0
rxp vgp vcm {rx}
rxn vgn vcm {rx}
g1p vcm ap vgp vgn {a0/(4*gm*r1*r2*k)}
g1n vcm an vgn vgp {a0/(4*gm*r1*r2*k)}
r1p ap vcm {r1}
r1n an vcm {r1}
c1p ap vcm {1/(twopi*f1*r1)}
c1n an vcm {1/(twopi*f1*r1)}
g2p vcm x1p an ap {gm}
g2n vcm x1n ap an {gm}
r2p x1p vcm {r2}
r2n x1n vcm {r2}
c2p x1p vcm {1/(twopi*f2*r2)}
c2n x1n vcm {1/(twopi*f2*r2)}
efp fp vcm x1p vcm {sign}
efn fn vcm x1n vcm {sign}
rsp fp cfp {rs}
rsn fn cfn {rs}

* common-mode loop, broken between cmo and cmi
vic cmi cmo dc 0 ac 0
iic 0 cmi dc 0 ac 0
rxc cmi vcm {rx}
g3 vcm ca cmi vcm {a0cm/(gm*r1*r2*k)}
r3 ca vcm {r1}
c3 ca vcm {1/(twopi*f3*r1)}
g4 cb vcm ca vcm {gm}
r4 cb vcm {r2}
c4 cb vcm {1/(twopi*f4*r2)}
ecm fc vcm cb vcm {cm_sign}
rsc fc cmo {rs}

vx2p x2p 0 {0.9 + x2_diff/2 + x2_cm}
vx2n x2n 0 {0.9 - x2_diff/2 + x2_cm}

.include FIGURES
.end
