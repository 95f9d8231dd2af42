* stub comparator with a played bit stream for the decision and error count

.param per=976.5625n t0=4u tc={t0+50n} ndec=12
.csparam per={per}
.csparam t0={t0}
.csparam ndec={ndec}
.csparam vddnom=1.8

* bit k as played after falling edge k, and bitb
.param delay=3n
.param b0=1 b1=0 b2=1 b3=0 b4=1 b5=1 b6=0 b7=0 b8=1 b9=0 b10=1 b11=0
.param bb0={1-b0} bb1={1-b1} bb2={1-b2} bb3={1-b3} bb4={1-b4} bb5={1-b5} bb6={1-b6} bb7={1-b7} bb8={1-b8} bb9={1-b9} bb10={1-b10} bb11={1-b11}

* glitch added to bit
.param glitch=0 tglitch=0

vdd vdd 0 1.8
vicmp vdd vddcmp 0
rcmp vddcmp 0 90k
vrefp refp 0 1.4
rrefp refp 0 140k
vrefn refn 0 0.4
rrefn refn 0 40k

vclock clk 0 pulse(0 1.8 {t0-2*per-0.5n} 1n 1n {per/2-1n} {per})

* differential input, one value a decision, changed 50 ns after each
vcm cm 0 0.9
vdiff diff 0 pwl(0 0.1
+ {tc+0*per} 0.1 {tc+0*per+1n} -0.1
+ {tc+1*per} -0.1 {tc+1*per+1n} 0.5
+ {tc+2*per} 0.5 {tc+2*per+1n} -0.2m
+ {tc+3*per} -0.2m {tc+3*per+1n} 0.2m
+ {tc+4*per} 0.2m {tc+4*per+1n} 1m
+ {tc+5*per} 1m {tc+5*per+1n} -0.5
+ {tc+6*per} -0.5 {tc+6*per+1n} -3m
+ {tc+7*per} -3m {tc+7*per+1n} 10m
+ {tc+8*per} 10m {tc+8*per+1n} -30m
+ {tc+9*per} -30m {tc+9*per+1n} 0.3
+ {tc+10*per} 0.3 {tc+10*per+1n} -0.2m
+ )
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5
rsp sp inp 1
rsn sn inn 1
rinp inp 0 1g
rinn inn 0 1g

vbit bitplayed 0 pwl(0 0
+ {t0+0*per+per/2+delay} 0 {t0+0*per+per/2+delay+1n} {1.8*b0}
+ {t0+1*per+per/2+delay} {1.8*b0} {t0+1*per+per/2+delay+1n} {1.8*b1}
+ {t0+2*per+per/2+delay} {1.8*b1} {t0+2*per+per/2+delay+1n} {1.8*b2}
+ {t0+3*per+per/2+delay} {1.8*b2} {t0+3*per+per/2+delay+1n} {1.8*b3}
+ {t0+4*per+per/2+delay} {1.8*b3} {t0+4*per+per/2+delay+1n} {1.8*b4}
+ {t0+5*per+per/2+delay} {1.8*b4} {t0+5*per+per/2+delay+1n} {1.8*b5}
+ {t0+6*per+per/2+delay} {1.8*b5} {t0+6*per+per/2+delay+1n} {1.8*b6}
+ {t0+7*per+per/2+delay} {1.8*b6} {t0+7*per+per/2+delay+1n} {1.8*b7}
+ {t0+8*per+per/2+delay} {1.8*b7} {t0+8*per+per/2+delay+1n} {1.8*b8}
+ {t0+9*per+per/2+delay} {1.8*b8} {t0+9*per+per/2+delay+1n} {1.8*b9}
+ {t0+10*per+per/2+delay} {1.8*b9} {t0+10*per+per/2+delay+1n} {1.8*b10}
+ {t0+11*per+per/2+delay} {1.8*b10} {t0+11*per+per/2+delay+1n} {1.8*b11}
+ )
vglitch bit bitplayed pwl(0 0 {tglitch} 0 {tglitch+1n} {glitch} {tglitch+11n} {glitch} {tglitch+12n} 0)
vbitb bitb 0 pwl(0 0
+ {t0+0*per+per/2+delay} 0 {t0+0*per+per/2+delay+1n} {1.8*bb0}
+ {t0+1*per+per/2+delay} {1.8*bb0} {t0+1*per+per/2+delay+1n} {1.8*bb1}
+ {t0+2*per+per/2+delay} {1.8*bb1} {t0+2*per+per/2+delay+1n} {1.8*bb2}
+ {t0+3*per+per/2+delay} {1.8*bb2} {t0+3*per+per/2+delay+1n} {1.8*bb3}
+ {t0+4*per+per/2+delay} {1.8*bb3} {t0+4*per+per/2+delay+1n} {1.8*bb4}
+ {t0+5*per+per/2+delay} {1.8*bb4} {t0+5*per+per/2+delay+1n} {1.8*bb5}
+ {t0+6*per+per/2+delay} {1.8*bb5} {t0+6*per+per/2+delay+1n} {1.8*bb6}
+ {t0+7*per+per/2+delay} {1.8*bb6} {t0+7*per+per/2+delay+1n} {1.8*bb7}
+ {t0+8*per+per/2+delay} {1.8*bb7} {t0+8*per+per/2+delay+1n} {1.8*bb8}
+ {t0+9*per+per/2+delay} {1.8*bb8} {t0+9*per+per/2+delay+1n} {1.8*bb9}
+ {t0+10*per+per/2+delay} {1.8*bb9} {t0+10*per+per/2+delay+1n} {1.8*bb10}
+ {t0+11*per+per/2+delay} {1.8*bb10} {t0+11*per+per/2+delay+1n} {1.8*bb11}
+ )

.subckt latch
vq q 0 0
vqb qb 0 0
.ends latch
xcmp latch

.control
save v(clk) v(sp) v(sn) v(inp) v(inn) v(bit) v(bitb) v(xcmp.q) v(xcmp.qb) i(vicmp) i(vrefp) i(vrefn)
let tstop = t0 + (ndec - 0.5)*per + 100n
tran 0.5n $&tstop 0 5n
.endc

.include FIGURES
.end
