summer: weights against the synthesis and the summing-node time constant

* r0 over r1s and r0 over r2s as synth/loop.py gives them (r0_ohm, r1s_ohm, r2s_ohm)
.param ratio1=11.5857 ratio2=7.45494
.csparam ratio1={ratio1}
.csparam ratio2={ratio2}

vdd vdd 0 {vdd}

* ports driven from ideal sources, one at a time
vx1p x1p 0 dc 0.9 ac 0
vx1n x1n 0 dc 0.9 ac 0
vx2p x2p 0 dc 0.9 ac 0
vx2n x2n 0 dc 0.9 ac 0
vdp dacp 0 dc 0.9 ac 0
vdn dacn 0 dc 0.9 ac 0
xsum x1p x1n x2p x2n dacp dacn sump sumn 0 summer

* comparator as the load, clock held low as between decisions
xcomp sump sumn clk bit bitb vdd 0 comparator
vclk clk_source 0 0
rclk clk_source clk 50
.nodeset v(xcomp.ck)=0 v(xcomp.ckb)={vdd}

.include $ROOT/bench/summer_figures.spice
.end
