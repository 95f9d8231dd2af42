ota1_offset: ota1 in unity feedback through its own ports

* supply and references ramped together
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 pwl(0 0 1u 1.4)
vrn vrefn_source 0 pwl(0 0 1u 0.4)
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* inp from outn and inn from outp
xota outn outp outp outn cm cm vcm ib1 vdd vss ota1

.control
save outp outn vcm

* The operating point falls into the state with both outputs and inputs at vss
* in this connection, so the offset is read at the end of a supply ramp.
tran 10n 20u
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2 - v(vcm)
meas tran offset find vd at=20u
meas tran cm_error find vc at=20u

* a locked output gives no figure
if abs(cm_error) < 0.05
  let offset_mv = 1000*offset
  print offset_mv
else
  echo "ota1_offset: output common mode is off vcm"
end
.endc
.end
