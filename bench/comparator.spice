comparator with summing-node source impedance and dac load

* ndec must equal the number of values in vdiff below
.param per=976.5625n t0=4u tc={t0+50n} ndec=28
.csparam per={per}
.csparam t0={t0}
.csparam ndec={ndec}
.csparam vddnom={vdd}

* Tighten reltol, because at the default of 1e-3 the solver's own error
* exceeds a 0.2 mV input and flipped such decisions at ff_hot.
.options reltol=1e-5

* supply and references, ramped together
vsupply vdd 0 pwl(0 0 1u {vdd})
vicmp vdd vddcmp 0
vrefp refp 0 pwl(0 0 1u 1.4)
vrefn refn 0 pwl(0 0 1u 0.4)
rrefp refp vrefp 50
rrefn refn vrefn 50

* clock, first rising edge two periods before t0
vclock clksrc 0 pulse(0 {vdd} {t0-2*per-0.5n} 1n 1n {per/2-1n} {per})
rclock clksrc clk 50

* differential input, one value a decision, changed 50 ns after each
vcm cm 0 0.9
vdiff diff 0 pwl(0 0.1
+ {tc+0*per} 0.1 {tc+0*per+1n} -0.1
+ {tc+1*per} -0.1 {tc+1*per+1n} 0.5
+ {tc+2*per} 0.5 {tc+2*per+1n} -0.2m
+ {tc+3*per} -0.2m {tc+3*per+1n} 0.2m
+ {tc+4*per} 0.2m {tc+4*per+1n} -0.5
+ {tc+5*per} -0.5 {tc+5*per+1n} 0.2m
+ {tc+6*per} 0.2m {tc+6*per+1n} -0.2m
+ {tc+7*per} -0.2m {tc+7*per+1n} 1m
+ {tc+8*per} 1m {tc+8*per+1n} -1m
+ {tc+9*per} -1m {tc+9*per+1n} -3m
+ {tc+10*per} -3m {tc+10*per+1n} 10m
+ {tc+11*per} 10m {tc+11*per+1n} 30m
+ {tc+12*per} 30m {tc+12*per+1n} -30m
+ {tc+13*per} -30m {tc+13*per+1n} -100m
+ {tc+14*per} -100m {tc+14*per+1n} 300m
+ {tc+15*per} 300m {tc+15*per+1n} -300m
+ {tc+16*per} -300m {tc+16*per+1n} 0.5m
+ {tc+17*per} 0.5m {tc+17*per+1n} -0.5
+ {tc+18*per} -0.5 {tc+18*per+1n} -0.2m
+ {tc+19*per} -0.2m {tc+19*per+1n} 0.2m
+ {tc+20*per} 0.2m {tc+20*per+1n} 0.5
+ {tc+21*per} 0.5 {tc+21*per+1n} -0.2m
+ {tc+22*per} -0.2m {tc+22*per+1n} 3m
+ {tc+23*per} 3m {tc+23*per+1n} -10m
+ {tc+24*per} -10m {tc+24*per+1n} 0.5
+ {tc+25*per} 0.5 {tc+25*per+1n} -0.5
+ {tc+26*per} -0.5 {tc+26*per+1n} 0.2m
+ )
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5

* summing node impedance, the summer's 150 kohm divider and its 24 ff
rsp sp inp 150k
rsn sn inn 150k
csp inp 0 24f
csn inn 0 24f

xcmp inp inn clk bit bitb vddcmp 0 comparator

* dac with the first integrator's input resistors, flip-flop and decimator on bit
xdac bit bitb vrefp vrefn dacp dacn vdd 0 dac
rdacp dacp cm 250k
rdacn dacn cm 250k
cbit bit 0 5f

.control
save v(clk) v(sp) v(sn) v(inp) v(inn) v(bit) v(bitb) v(xcmp.q) v(xcmp.qb) v(dacp) v(dacn) i(vicmp) i(vrefp) i(vrefn)
let tstop = t0 + (ndec - 0.5)*per + 100n
tran 0.1n $&tstop 0 5n
.endc

.include $ROOT/bench/comparator_figures.spice
.include $ROOT/bench/dac_figures.spice
.end
