* redsig idle pattern, whole circuit at zero input

.param vin=0
.param outputs_high=0
.param tclk=976.5625n
.param tstart=2u
.param tramp=1u

.include $ROOT/bench/modulator_rig.spice

vsigp sinp scmp pwl(0 0 {tramp} {vin/2})
vsign scmn sinn pwl(0 0 {tramp} {vin/2})

.options method=gear reltol=1e-4
.save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}

* Saving starts at the first rising clock edge, so that linearize lands on
* every rising edge. The bit read there is the decision of the edge before.
.control
let tstop = tstart_c + 520*tclk_c
tran $&tclk_c $&tstop $&tstart_c 20n

let t100 = tstart_c + 100*tclk_c + tclk_c/2
let t500 = tstart_c + 500*tclk_c + tclk_c/2
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_rms rms x1 from=$&t100 to=$&t500
meas tran x2_rms rms x2 from=$&t100 to=$&t500
let x1_rms_mv = x1_rms*1000
let x2_rms_mv = x2_rms*1000
echo "x1_rms_mv = $&x1_rms_mv"
echo "x2_rms_mv = $&x2_rms_mv"

linearize v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let bit_read = v(bit) gt vdd_c/2
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata idle_edges.txt bit_read x1 x2
.endc
.end
