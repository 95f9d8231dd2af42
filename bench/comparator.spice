comparator with summing-node source impedance and dac load

* ndec must equal the number of values in vdiff below
.param per=976.5625n t0=4u tc={t0+50n} ndec=28
.csparam per={per}
.csparam t0={t0}
.csparam ndec={ndec}
.csparam vddnom={vdd}

* Tighten reltol, because at the default of 1e-3 the solver's own error
* exceeds a 0.2 mV input and flipped such decisions at ff_hot.
.options reltol=1e-5

* supply and references, ramped together
vsupply vdd 0 pwl(0 0 1u {vdd})
vicmp vdd vddcmp 0
vrefp refp 0 pwl(0 0 1u 1.4)
vrefn refn 0 pwl(0 0 1u 0.4)
rrefp refp vrefp 50
rrefn refn vrefn 50

* clock, first rising edge two periods before t0
vclock clksrc 0 pulse(0 {vdd} {t0-2*per-0.5n} 1n 1n {per/2-1n} {per})
rclock clksrc clk 50

* differential input, one value a decision, changed 50 ns after each
vcm cm 0 0.9
vdiff diff 0 pwl(0 0.1
+ {tc+0*per} 0.1 {tc+0*per+1n} -0.1
+ {tc+1*per} -0.1 {tc+1*per+1n} 0.5
+ {tc+2*per} 0.5 {tc+2*per+1n} -0.2m
+ {tc+3*per} -0.2m {tc+3*per+1n} 0.2m
+ {tc+4*per} 0.2m {tc+4*per+1n} -0.5
+ {tc+5*per} -0.5 {tc+5*per+1n} 0.2m
+ {tc+6*per} 0.2m {tc+6*per+1n} -0.2m
+ {tc+7*per} -0.2m {tc+7*per+1n} 1m
+ {tc+8*per} 1m {tc+8*per+1n} -1m
+ {tc+9*per} -1m {tc+9*per+1n} -3m
+ {tc+10*per} -3m {tc+10*per+1n} 10m
+ {tc+11*per} 10m {tc+11*per+1n} 30m
+ {tc+12*per} 30m {tc+12*per+1n} -30m
+ {tc+13*per} -30m {tc+13*per+1n} -100m
+ {tc+14*per} -100m {tc+14*per+1n} 300m
+ {tc+15*per} 300m {tc+15*per+1n} -300m
+ {tc+16*per} -300m {tc+16*per+1n} 0.5m
+ {tc+17*per} 0.5m {tc+17*per+1n} -0.5
+ {tc+18*per} -0.5 {tc+18*per+1n} -0.2m
+ {tc+19*per} -0.2m {tc+19*per+1n} 0.2m
+ {tc+20*per} 0.2m {tc+20*per+1n} 0.5
+ {tc+21*per} 0.5 {tc+21*per+1n} -0.2m
+ {tc+22*per} -0.2m {tc+22*per+1n} 3m
+ {tc+23*per} 3m {tc+23*per+1n} -10m
+ {tc+24*per} -10m {tc+24*per+1n} 0.5
+ {tc+25*per} 0.5 {tc+25*per+1n} -0.5
+ {tc+26*per} -0.5 {tc+26*per+1n} 0.2m
+ )
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5

* summing node impedance
rsp sp inp 100k
rsn sn inn 100k
csp inp 0 0.5p
csn inn 0 0.5p

xcmp inp inn clk bit bitb vddcmp 0 comparator

* dac with the first integrator's input resistors, flip-flop and decimator on bit
xdac bit bitb vrefp vrefn dacp dacn vdd 0 dac
rdacp dacp cm 250k
rdacn dacn cm 250k
cbit bit 0 5f

.control
save v(clk) v(sp) v(sn) v(inp) v(inn) v(bit) v(bitb) v(xcmp.q) v(xcmp.qb) i(vicmp) i(vrefp) i(vrefn)
let tstop = t0 + (ndec - 0.5)*per + 100n
tran 0.1n $&tstop 0 5n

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
* falling edge, and bit held the previous decision without a glitch from the
* previous falling edge until just before this one. A missing sample keeps its
* mid-rail sentinel, which fails every test.
let decisions = 0
let errors = 0
let resolve = 0
let edge = 0
let previous = -1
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
  let good = 0
  if abs(src[k]) < 2
    if want > 0
      if bitafter > vhigh
        if bitbafter < vlow
          let good = 1
        end
      end
    else
      if bitafter < vlow
        if bitbafter > vhigh
          let good = 1
        end
      end
    end
  end
  if previous > -1
    meas tran holdlow min v(bit) from=$&tsettled to=$&tbefore > /dev/null
    meas tran holdhigh max v(bit) from=$&tsettled to=$&tbefore > /dev/null
  end
  if previous > 0
    if holdlow < vhigh
      let good = 0
    end
  end
  if previous = 0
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

.end
