* redsig modulator, whole circuit at dc input

.param vin=0.5
.param outputs_high=0
.param tclk=976.5625n
.param tstart=2u
.param tramp=1u

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/redsig.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut inp inn vrefp vrefn ibias clk bit vdd 0 redsig

* Supply and references ramp together from 0. With outputs_high they start at
* their final values instead, so that the .ic really holds the OTA outputs at
* vdd when the run begins and the cmfb must pull them off the rail.
vdd vdd 0 pwl(0 {outputs_high*vdd} {tramp} {vdd})
vrefp refp 0 pwl(0 {outputs_high*1.4} {tramp} 1.4)
vrefn refn 0 pwl(0 {outputs_high*0.4} {tramp} 0.4)
rrefp refp vrefp 50
rrefn refn vrefn 50

* input through the 1 kohm source
vinp sinp 0 pwl(0 {outputs_high*(0.9+vin/2)} {tramp} {0.9+vin/2})
vinn sinn 0 pwl(0 {outputs_high*(0.9-vin/2)} {tramp} {0.9-vin/2})
rinp sinp inp 1k
rinn sinn inn 1k

iibias 0 ibias 5u

vclk sclk 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
rclk sclk clk 50

* bit load, one kit flip-flop
xload clk bit 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.ic v(xdut.x1p)={outputs_high*vdd} v(xdut.x1n)={outputs_high*vdd}
+ v(xdut.x2p)={outputs_high*vdd} v(xdut.x2n)={outputs_high*vdd}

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
.end
