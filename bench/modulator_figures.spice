.control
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
.endc
