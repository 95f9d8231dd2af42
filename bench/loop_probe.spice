* redsig tone segment, per-clock integrals of the first integrator's nodes

.param outputs_high=0
.param tclk=976.5625n
.param tstart={2*tclk}
.param tramp=1u
.param cycles=1110
.param record=8192
.param tone_bin=9
.param amplitude=0.5
.param phase=0

.include $ROOT/bench/modulator_rig.spice

vsigp sinp scmp sin(0 {amplitude/2} {tone_bin/(record*tclk)} {tstart} 0 {phase})
vsign scmn sinn sin(0 {amplitude/2} {tone_bin/(record*tclk)} {tstart} 0 {phase})

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.sump) v(xdut.sumn)

.csparam tclk_c={tclk}
.csparam tstart_c={tstart}
.csparam cycles_c={cycles}

* Running integrals sampled on the clock's rising edges give exact means over
* each period, and the samples of x1 its state at the decisions.
.control
set wr_singlescale
let tstop = tstart_c + cycles_c*tclk_c
tran $&tclk_c $&tstop 0 20n
let vg1 = v(xdut.vg1p) - v(xdut.vg1n)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let summing = v(xdut.sump) - v(xdut.sumn)
let vin = v(inp) - v(inn)
let vg1_area = integ(vg1)
let x1_area = integ(x1)
let summing_area = integ(summing)
let vin_area = integ(vin)
linearize vg1_area x1_area summing_area vin_area x1
wrdata probe.txt vg1_area x1_area summing_area vin_area x1
.endc
.end
