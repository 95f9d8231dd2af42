.control
op
let error1 = abs(i(vib1)/2u - 1)
let error2 = abs(i(vib2)/2u - 1)
* the larger of the two in one expression, so that a missing vector leaves no figure
let worst = (error1 + error2 + abs(error1 - error2))/2
let ib1_ua = i(vib1)*1e6
let ib2_ua = i(vib2)*1e6
let ib_error_pct = worst*100
let vcm_error_mv = (v(vcm) - (v(vrefp) + v(vrefn))/2)*1e3
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "vcm_error_mv = $&vcm_error_mv"
.endc
