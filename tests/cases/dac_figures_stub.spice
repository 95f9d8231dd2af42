* stub dac outputs with set delays after the falling clock edges

.param per=976.5625n t0=4u ndec=6
.csparam per={per}
.csparam t0={t0}
.csparam ndec={ndec}
.csparam vddnom=1.8

* dac levels after falling edges 0 to 5: high, low, low, high, low, high
.param rise=2n
.param fall=2n
.param f0={t0+0.5*per} f1={t0+1.5*per} f3={t0+3.5*per} f4={t0+4.5*per} f5={t0+5.5*per}

vclock clk 0 pulse(0 1.8 {t0-2*per-0.5n} 1n 1n {per/2-1n} {per})

vdacp dacp 0 pwl(0 0.4
+ {f0+rise-0.5n} 0.4 {f0+rise+0.5n} 1.4
+ {f1+fall-0.5n} 1.4 {f1+fall+0.5n} 0.4
+ {f3+rise-0.5n} 0.4 {f3+rise+0.5n} 1.4
+ {f4+fall-0.5n} 1.4 {f4+fall+0.5n} 0.4
+ {f5+rise-0.5n} 0.4 {f5+rise+0.5n} 1.4)
vdacn dacn 0 pwl(0 1.4
+ {f0+rise-0.5n} 1.4 {f0+rise+0.5n} 0.4
+ {f1+fall-0.5n} 0.4 {f1+fall+0.5n} 1.4
+ {f3+rise-0.5n} 1.4 {f3+rise+0.5n} 0.4
+ {f4+fall-0.5n} 0.4 {f4+fall+0.5n} 1.4
+ {f5+rise-0.5n} 1.4 {f5+rise+0.5n} 0.4)

.control
let tstop = t0 + 6*per
tran 0.1n $&tstop 0 0.1n
.endc

.include FIGURES
.end
