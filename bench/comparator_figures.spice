.control
* Measure results go to /dev/null so that only the figures at the end are
* printed. A failed measure still reports on the log.
let vmid = vddnom/2
let vhigh = 0.9*vddnom
let vlow = 0.1*vddnom

* inputs and kickback just before each decision
let src = vector(ndec)
let kick = 0
let smallest = 1
let k = 0
while k < ndec
  let tm = t0 + k*per - 2n
  let srcp = -9
  let srcn = 9
  let pinp = -9
  let pinn = 9
  meas tran srcp find v(sp) at=$&tm > /dev/null
  meas tran srcn find v(sn) at=$&tm > /dev/null
  meas tran pinp find v(inp) at=$&tm > /dev/null
  meas tran pinn find v(inn) at=$&tm > /dev/null
  let src[k] = srcp - srcn
  let disturbance = abs(pinp - pinn - src[k])
  if disturbance > kick
    let kick = disturbance
  end
  if abs(src[k]) < smallest
    let smallest = abs(src[k])
  end
  let k = k + 1
end

* A decision counts only when bit and bitb hold the right levels after the next
* falling edge, and bit held the level it took at the previous falling edge,
* without a glitch, until just before this one. The hold is judged against the
* level played, not the one wanted, so that a wrong decision counts once and
* not again at the next. A missing sample keeps its mid-rail sentinel, which
* fails every test.
let decisions = 0
let errors = 0
let resolve = 0
let edge = 0
let previous = -1
let played_before = -1
let k = 0
while k < ndec
  let trise = t0 + k*per
  let tfall = trise + per/2
  let tafter = tfall + 20n
  let tbefore = tfall - 5n
  let tsettled = trise - per/2 + 20n
  let want = 0
  if src[k] > 0
    let want = 1
  end
  let bitafter = vmid
  let bitbafter = vmid
  let holdlow = vmid
  let holdhigh = vmid
  meas tran bitafter find v(bit) at=$&tafter > /dev/null
  meas tran bitbafter find v(bitb) at=$&tafter > /dev/null
  let played = -1
  if bitafter > vhigh
    if bitbafter < vlow
      let played = 1
    end
  end
  if bitafter < vlow
    if bitbafter > vhigh
      let played = 0
    end
  end
  let good = 0
  if abs(src[k]) < 2
    if played = want
      let good = 1
    end
  end
  if previous > -1
    meas tran holdlow min v(bit) from=$&tsettled to=$&tbefore > /dev/null
    meas tran holdhigh max v(bit) from=$&tsettled to=$&tbefore > /dev/null
  end
  if played_before > 0
    if holdlow < vhigh
      let good = 0
    end
  end
  if played_before = 0
    if holdhigh > vlow
      let good = 0
    end
  end
  if good > 0
    let decisions = decisions + 1
  else
    let errors = errors + 1
  end

* timing on every change of decision
  if previous > -1
    if want <> previous
      let clockfall = 1
      let bitcross = 2
      meas tran clockfall when v(clk)=$&vmid fall=1 td=$&tbefore > /dev/null
      meas tran bitcross when v(bit)=$&vmid cross=1 td=$&tbefore > /dev/null
      if bitcross - clockfall > edge
        let edge = bitcross - clockfall
      end
      if abs(src[k]) < 1.5*smallest
        let tearly = trise - 5n
        let clockrise = 1
        let qsettle = 2
        let qbsettle = 2
        meas tran clockrise when v(clk)=$&vmid rise=1 td=$&tearly > /dev/null
        if want > 0
          meas tran qsettle when v(xcmp.q)=$&vhigh rise=1 td=$&tearly > /dev/null
          meas tran qbsettle when v(xcmp.qb)=$&vlow fall=1 td=$&tearly > /dev/null
        else
          meas tran qsettle when v(xcmp.q)=$&vlow fall=1 td=$&tearly > /dev/null
          meas tran qbsettle when v(xcmp.qb)=$&vhigh rise=1 td=$&tearly > /dev/null
        end
        if qsettle - clockrise > resolve
          let resolve = qsettle - clockrise
        end
        if qbsettle - clockrise > resolve
          let resolve = qbsettle - clockrise
        end
      end
    end
  end

  let previous = want
  let played_before = played
  let k = k + 1
end

* average currents over the decisions
let tend = t0 + (ndec - 1)*per
meas tran icmp avg i(vicmp) from=$&t0 to=$&tend > /dev/null
meas tran irefp avg i(vrefp) from=$&t0 to=$&tend > /dev/null
meas tran irefn avg i(vrefn) from=$&t0 to=$&tend > /dev/null

let resolve_ns = resolve*1e9
let edge_ns = edge*1e9
let kick_mv = kick*1e3
let cmp_ua = icmp*1e6
let dac_refp_ua = -irefp*1e6
let dac_refn_ua = irefn*1e6
echo "decisions = $&decisions"
echo "errors = $&errors"
echo "resolve_ns = $&resolve_ns"
echo "edge_ns = $&edge_ns"
echo "kick_mv = $&kick_mv"
echo "cmp_ua = $&cmp_ua"
echo "dac_refp_ua = $&dac_refp_ua"
echo "dac_refn_ua = $&dac_refn_ua"
.endc
