* redsig modulator, whole circuit at dc input

.param vin=0.5
.param outputs_high=0
.param tclk=976.5625n
.param tstart=2u
.param tramp=1u

.include $ROOT/bench/modulator_rig.spice

* dc input, ramped with the supply
vsigp sinp scmp pwl(0 0 {tramp} {vin/2})
vsign scmn sinn pwl(0 0 {tramp} {vin/2})

.options method=gear reltol=1e-4
.save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
+ v(vdd) v(refp) v(refn) v(ibias) i(vdd) i(vrefp) i(vrefn)

.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}

.control
let tstop = tstart_c + 520*tclk_c
tran 2n $&tstop 0 20n
.endc

.include $ROOT/bench/modulator_figures.spice
.include $ROOT/bench/startup_figures.spice
.end
