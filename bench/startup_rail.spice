* redsig start-up with both OTA outputs held at vdd when the run begins

.param vin=0.5
.param outputs_high=1
.param tclk=976.5625n
.param tstart=2u
.param tramp=1u

.include $ROOT/bench/modulator_rig.spice

vsigp sinp scmp {vin/2}
vsign scmn sinn {vin/2}

.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd} v(xdut.x2p)={vdd} v(xdut.x2n)={vdd}

.options method=gear reltol=1e-4
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)

.control
tran 2n 60u 0 20n
.endc

.include $ROOT/bench/startup_figures.spice
.end
