* redsig tone record, -6 dBFS at 1125 Hz, bin 9 of 8192 clocks after 200 to settle

.param outputs_high=0
.param tclk=976.5625n
.param tstart={2*tclk}
.param tramp=1u
.param settle=200
.param record=8192
.param tone_bin=9
.param amplitude=0.5
.param phase=0
.param reltol=1e-4
.param maxstep=20n

.include $ROOT/bench/modulator_rig.spice

* sine on both legs, starting with the first clock edge
vsigp sinp scmp sin(0 {amplitude/2} {tone_bin/(record*tclk)} {tstart} 0 {phase})
vsign scmn sinn sin(0 {amplitude/2} {tone_bin/(record*tclk)} {tstart} 0 {phase})

.options method=gear
.save v(bit)

.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}
.csparam cycles_c={settle + record}
.csparam reltol_c={reltol}
.csparam maxstep_c={maxstep}

* The bit is read at each rising clock edge, half a period after it last
* moved. tstart is a whole number of periods, so linearize lands on the edges.
.control
option reltol=$&reltol_c
let tstop = tstart_c + cycles_c*tclk_c
tran $&tclk_c $&tstop 0 $&maxstep_c
linearize v(bit)
let bits = 2*(v(bit) gt vdd_c/2) - 1
wrdata tone_bits.txt bits
echo "tone_reltol = $&reltol_c"
let maxstep_ns = maxstep_c*1e9
echo "tone_maxstep_ns = $&maxstep_ns"
.endc
.end
