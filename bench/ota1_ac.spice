ota1_ac: integ1 loop gain, cmfb loop gain, headroom and noise

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* supply, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vrp vrefp_source 0 1.4
vrn vrefn_source 0 0.4
rrp vrefp_source vrefp 50
rrn vrefn_source vrefn 50
xbias ibias vrefp vrefn vcm ib1 ib2 vdd vss bias

* input at mid-scale through the 1 kohm source
vsp vinp_source 0 dc 0.9 ac 0
vsn vinn_source 0 0.9
rsp vinp_source vinp 1k
rsn vinn_source vinn 1k

* dac held at mid-level
vdac dac_source 0 0.9
rdp dac_source dacp 50
rdn dac_source dacn 50

* integ1 with both loops opened for injection
xi1 vinp vinn dacp dacn vgp vgn cfp cfn x1p x1n cmo cmi vcm ib1 vdd vss integ1
vip vgp cfp dc 0 ac 0
vin cfn vgn dc 0 ac 0
iip 0 vgp dc 0 ac 0
iin vgn 0 dc 0 ac 0
vic cmi cmo dc 0 ac 0
iic 0 cmi dc 0 ac 0

* Neither integrator has dc feedback of its own, so without these resistors the
* operating point rests on symmetry and 0.2 mV of offset rails x1 at a slow corner.
* They sit across the capacitors, behind the injection sources, and put their
* poles near 0.8 kHz for c1 and 10 kHz for c2, far below the loop crossing.
* Across c2 it is 4 Mohm, not 1 Mohm: at 1 Mohm a third of x2's common mode
* reaches ota2's input pair, and at -20 C the op settles with the tail
* starved and both outputs near 0.03 V.
rf1p cfp x1p 10meg noisy=0
rf1n cfn x1n 10meg noisy=0

* next stages as loads
xi2 x1p x1n vg2p vg2n vg2p vg2n x2p x2n cm2 cm2 vcm ib2 vdd vss integ2
rf2p vg2p x2p 4meg noisy=0
rf2n vg2n x2n 4meg noisy=0

* Newton alone converges only from near the answer, so every analysis starts
* from the ota outputs at vcm, the virtual grounds at the input and the first
* stages at a second-stage gate voltage below vdd, the mirror gates from the
* bias block near an nmos diode's vgs with its cascoded input two gates up,
* and the held clock's buffer in its state. Without them ss_cold at -20 C
* took the op from a transient that had not settled.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(vgp)=0.9 v(vgn)=0.9 v(vg2p)=0.9 v(vg2n)=0.9
.nodeset v(xi1.xota.d1a)={vdd-0.62} v(xi1.xota.d1b)={vdd-0.62}
.nodeset v(xi2.xota.d1a)={vdd-0.62} v(xi2.xota.d1b)={vdd-0.62}
xsum x1p x1n x2p x2n dacp dacn sump sumn vss summer
xcomp sump sumn clk bit bitb vdd vss comparator
vclk clk_source 0 0
rclk clk_source clk 50
.nodeset v(xcomp.ck)=0 v(xcomp.ckb)={vdd}
.nodeset v(ib1)=0.6 v(ib2)=0.6 v(ib3)=0.6
.nodeset v(ibias)=1.25 v(xbias.nb)=0.65 v(xbias.nm)=0.65 v(xbias.pref)={vdd-0.75}
.nodeset v(ibias2)=1.25 v(xbias2.nb)=0.65 v(xbias2.nm)=0.65 v(xbias2.pref)={vdd-0.75}

* ota1 alone for its own input noise
* inn follows outp only at dc, so the ota runs open loop above a fraction of a hertz
* and the divider noise on vcm2 stays out of the differential output.
iref2 vdd ibias2 5u
xbias2 ibias2 vrefp vrefn vcm2 ib3 ib4 vdd vss bias
xotan ninp ninn noutp noutn ncm ncm vcm2 ib3 vdd vss ota1
vnt ninp 0 dc 0.9 ac 0
rnf noutp ninn 1g noisy=0
cnf ninn 0 1
* From zero the op can land the follower in its state with both outputs at the
* rails (ss, res low, -20 C), so it starts from the operating point instead.
.nodeset v(noutp)=0.9 v(noutn)=0.9 v(ninn)=0.9
.nodeset v(xotan.d1a)={vdd-0.62} v(xotan.d1b)={vdd-0.62}

.include $ROOT/bench/loop_gain_figures.spice

* headroom and noise at the operating point that the loop gain checked
.control
if ($?on_point)
  save xi1.xota.d1a xi1.xota.d1b xi1.xota.tail vdd noutp noutn vcm2
  op
  let vds_a = v(xi1.xota.d1a) - v(xi1.xota.tail)
  let vds_b = v(xi1.xota.d1b) - v(xi1.xota.tail)
  let pair_vds_mv = 1000*(vds_a + vds_b - abs(vds_a - vds_b))/2
  print pair_vds_mv

* The follower that holds the noise ota also has a state with its outputs at
* the rails, so its outputs are checked the same way as the integrators'.
  unset noise_ota_on_point
  let noise_ota_diff = v(noutp) - v(noutn)
  let noise_ota_cm = (v(noutp) + v(noutn))/2 - v(vcm2)
  let noise_ota_off = (abs(noise_ota_diff) ge 0.5) or (abs(noise_ota_cm) ge 0.1)
  if noise_ota_off
    echo "ota1_ac: noise ota outputs off their operating point, no noise density"
    echo "ota1_ac: $&noise_ota_diff V differential, $&noise_ota_cm V common mode from vcm"
  else
    set noise_ota_on_point
  end

* The first-stage loads' headroom is read on the schematic noise ota, because
* the extracted devices are renumbered. The extracted loads' vds is a node
* voltage and is printed beside it.
  let load_vds_a = v(vdd) - v(xi1.xota.d1a)
  let load_vds_b = v(vdd) - v(xi1.xota.d1b)
  let load_vds_mv = 1000*(load_vds_a + load_vds_b - abs(load_vds_a - load_vds_b))/2
  print load_vds_mv
  if ($?noise_ota_on_point)
    let margin_a = abs(@m.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_b = abs(@m.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let load_margin_mv = 1000*(margin_a + margin_b - abs(margin_a - margin_b))/2
    print load_margin_mv
  end

* noise in the signal band, referred to the modulator input
* noise saves its own vectors only when every node is saved
  save all
  alter @vsp[acmag] = 1
  noise v(x1p, x1n) vsp dec 20 23 4k
  let noise_in_uv = 1e6*inoise_total
  print noise_in_uv
  alter @vsp[acmag] = 0

* ota1 input noise density
  if ($?noise_ota_on_point)
    alter @vnt[acmag] = 1
    noise v(noutp, noutn) vnt lin 2 1k 200k
    setplot previous
    let ota_noise_1k_nv = 1e9*inoise_spectrum[0]
    let ota_noise_white_nv = 1e9*inoise_spectrum[1]
    print ota_noise_1k_nv ota_noise_white_nv
  end
end
.endc
.end
