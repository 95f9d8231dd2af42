* stub circuit with known waveforms for the modulator figures

.param vin=0.5
.param duty=0.75
.param x1_settle=12u
.param x2_settle=7u
.param x1_amplitude=0.1
.param x2_amplitude=0.2
.param tclk=976.5625n
.param tstart=2u

.csparam vin_c={vin}
.csparam vdd_c=1.8
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}

.subckt stub
vx1p x1p x1cm sin(0 {x1_amplitude/2} {1/(8*tclk)} {tstart})
vx1n x1cm x1n sin(0 {x1_amplitude/2} {1/(8*tclk)} {tstart})
vx1cm x1cm 0 pwl(0 1.0 {x1_settle} 1.0 {x1_settle+10n} 0.9)
vx2p x2p x2cm sin(0 {x2_amplitude/2} {1/(8*tclk)} {tstart})
vx2n x2cm x2n sin(0 {x2_amplitude/2} {1/(8*tclk)} {tstart})
vx2cm x2cm 0 pwl(0 1.0 {x2_settle} 1.0 {x2_settle+10n} 0.9)
vvcm vcm 0 0.9
.ends stub
xdut stub

* 180 uW from vdd, 14 uW from vrefp, 4 uW from vrefn, 2.5 uW into ibias
vbit bit 0 pulse(0 1.8 {tstart+tclk/2} 1n 1n {duty*tclk-1n} {tclk})
vdd vdd 0 1.8
rvdd vdd 0 18k
vrefp refp 0 1.4
rrefp refp 0 140k
vrefn refn 0 0.4
rrefn refn 0 40k
iibias 0 ibias 5u
ribias ibias 0 100k

.control
let tstop = tstart_c + 520*tclk_c
tran 10n $&tstop 0 20n
.endc

.include FIGURES
.include STARTUP
.end
