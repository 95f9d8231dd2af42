.control
* Measure results go to /dev/null so that only the figures at the end are
* printed.
let vmid = vddnom/2
let dacdiff = v(dacp) - v(dacn)

* zero crossing of dacp - dacn after each falling clock edge that moves it
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let stray = 0
let k = 0
while k < ndec
  let tfall = t0 + k*per + per/2
  let tbefore = tfall - 5n
  let tafter = tfall + 20n
  let before = 0
  let after = 0
  meas tran before find dacdiff at=$&tbefore > /dev/null
  meas tran after find dacdiff at=$&tafter > /dev/null
  if before*after < 0
    let clockfall = 1
    let crossing = -1
    meas tran clockfall when v(clk)=$&vmid fall=1 td=$&tbefore > /dev/null
    meas tran crossing when dacdiff=0 cross=1 td=$&tbefore > /dev/null
    let delay = crossing - clockfall
    if (delay < 0) or (crossing > tafter)
      let stray = stray + 1
    end
    if after > 0
      let rise_sum = rise_sum + delay
      let rise_count = rise_count + 1
    else
      let fall_sum = fall_sum + delay
      let fall_count = fall_count + 1
    end
  end
  let k = k + 1
end

* A crossing before the clock edge or after the window is not the dac's
* answer to that edge, so no skew is printed and the row fails.
let dac_rises = rise_count
let dac_falls = fall_count
echo "dac_rises = $&dac_rises"
echo "dac_falls = $&dac_falls"
if (rise_count > 0) and (fall_count > 0) and (stray = 0)
  let dac_rise_ns = rise_sum/rise_count*1e9
  let dac_fall_ns = fall_sum/fall_count*1e9
  let dac_skew_ps = abs(dac_rise_ns - dac_fall_ns)*1e3
  echo "dac_rise_ns = $&dac_rise_ns"
  echo "dac_fall_ns = $&dac_fall_ns"
  echo "dac_skew_ps = $&dac_skew_ps"
else
  echo "dac edges: $&stray crossings outside their window, no skew"
end
.endc
