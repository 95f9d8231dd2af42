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
let t100 = tstart_c + 100*tclk_c + tclk_c/2
let t500 = tstart_c + 500*tclk_c + tclk_c/2
meas tran bit_avg avg v(bit) from=$&t100 to=$&t500
let density = bit_avg/vdd_c
let density_error = abs(density - (1 + vin_c/1.0)/2)
echo "density = $&density"
echo "density_error = $&density_error"

let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_rms rms x1 from=$&t100 to=$&t500
meas tran x2_rms rms x2 from=$&t100 to=$&t500
let x1_rms_mv = x1_rms*1000
let x2_rms_mv = x2_rms*1000
echo "x1_rms_mv = $&x1_rms_mv"
echo "x2_rms_mv = $&x2_rms_mv"

let p_supply = -v(vdd)*i(vdd) - v(refp)*i(vrefp) - v(refn)*i(vrefn) + v(ibias)*5u
meas tran p_avg avg p_supply from=$&t100 to=$&t500
let power_uw = p_avg*1e6
echo "power_uw = $&power_uw"

* start-up: last time either output common mode is 20 mV or more from vcm
let cm1 = abs((v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcm))
let cm2 = abs((v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcm))
let away = (cm1 ge 0.02) or (cm2 ge 0.02)
let last = length(away) - 1
if away[last] gt 0.5
  echo "startup: output common mode still away from vcm at the end of the run"
else
  meas tran t_settle when away=0.5 fall=last
  let startup_us = t_settle*1e6
  echo "startup_us = $&startup_us"
end
.endc
.end
