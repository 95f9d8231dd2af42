* redsig modulator, whole circuit at dc input

.param vin=0.5
.param outputs_high=0
.param tclk=976.5625n
.param tstart=2u
.param tramp=1u

.include $ROOT/bench/modulator_rig.spice

* dc input, ramped with the supply
vsigp sinp scmp pwl(0 0 {tramp} {vin/2})
vsign scmn sinn pwl(0 0 {tramp} {vin/2})

* sinc3 decimator in Icarus, watching clk and bit beside the IP
* Icarus resets only on a falling rst_n and starts its inputs at 0, so rst_n
* starts high, falls once the supply is up and rises half a clock before the
* first clock edge.
vrst_n srst_n 0 pwl(0 {vdd} {tramp} {vdd} {tramp+1n} 0 {tstart-tclk/2} 0 {tstart-tclk/2+1n} {vdd})
abridge [clk srst_n bit] [clk_d rst_n_d bit_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adecimator [clk_d rst_n_d bit_d] [data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sinc3
.model sinc3 d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sinc3.vvp"]
aword [data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high=1

.options method=gear reltol=1e-4
.save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
+ v(vdd) v(refp) v(refn) v(ibias) i(vdd) i(vrefp) i(vrefn)
+ v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15)

.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}

.control
* any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit;
* the decimator only watches, so the analog step control stays as it was
set xtrtol=7
let tstop = tstart_c + 520*tclk_c
tran 2n $&tstop 0 20n
.endc

.include $ROOT/bench/modulator_figures.spice
.include $ROOT/bench/startup_figures.spice
.include $ROOT/bench/word_figures.spice
.end
