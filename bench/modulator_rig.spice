* whole modulator with its supply, references, bias, clock and bit load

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

* input common mode through the 1 kohm source, the deck adds the signal
vcmp scmp 0 pwl(0 {outputs_high*0.9} {tramp} 0.9)
vcmn scmn 0 pwl(0 {outputs_high*0.9} {tramp} 0.9)
rinp sinp inp 1k
rinn sinn inn 1k

iibias 0 ibias 5u

vclk sclk 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
rclk sclk clk 50

* The bit is loaded by one kit gate input (2.3 fF in the Liberty views), like
* the decimator's first gate. A clocked flip-flop here cost a sixth of a run.
xload bit 0 0 vdd vdd bit_load sky130_fd_sc_hd__inv_1
