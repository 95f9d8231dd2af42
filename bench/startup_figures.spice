.control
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
