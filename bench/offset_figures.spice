.control
let cm_error = 1
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2 - v(vcm)
meas tran offset find vd at=$&tread
meas tran cm_error find vc at=$&tread

* a locked output gives no figure
if abs(cm_error) < 0.05
  let offset_mv = 1000*offset
  print offset_mv
else
  echo "ota1_offset: output common mode is off vcm"
end
.endc
