* stub summer of ideal parts with set weights and pole

.param ratio1=11.5857
.param ratio2=7.45494
.csparam ratio1={ratio1}
.csparam ratio2={ratio2}
.param r0=3meg
.param r1={3meg/11.5857}
.param r2={3meg/7.45494}
.param c=53.44f

vx1p x1p 0 dc 0.9 ac 0
vx1n x1n 0 dc 0.9 ac 0
vx2p x2p 0 dc 0.9 ac 0
vx2n x2n 0 dc 0.9 ac 0
vdp dacp 0 dc 0.9 ac 0
vdn dacn 0 dc 0.9 ac 0

r1p x1n sump {r1}
r1n x1p sumn {r1}
r2p x2p sump {r2}
r2n x2n sumn {r2}
r0p dacn sump {r0}
r0n dacp sumn {r0}
csp sump 0 {c}
csn sumn 0 {c}

.include FIGURES
.end
