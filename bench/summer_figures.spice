.control
* Vectors stay in their analysis' plot, so each result is kept in a variable.
* weights at 1 khz, each port pair driven differentially
alter @vx1p[acmag] = 0.5
alter @vx1n[acmag] = 0.5
alter @vx1n[acphase] = 180
ac lin 1 1k 1k
let weight = real(v(sump) - v(sumn))
set weight1 = "$&weight"

* The pole is read at 20 mhz from x1, where the summing node's phase is large
* and the resistors still act as lumped.
ac lin 1 20meg 20meg
let pole = v(sump) - v(sumn)
let tau = abs(imag(pole)/real(pole))/(2*pi*20e6)*1e9
set summer_tau_ns = "$&tau"
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 0

alter @vx2p[acmag] = 0.5
alter @vx2n[acmag] = 0.5
alter @vx2n[acphase] = 180
ac lin 1 1k 1k
let weight = real(v(sump) - v(sumn))
set weight2 = "$&weight"
alter @vx2p[acmag] = 0
alter @vx2n[acmag] = 0

alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac lin 1 1k 1k
let weight0 = real(v(sump) - v(sumn))

* x1 and the dac cross into the summer and x2 goes straight
let error1 = abs($weight1/weight0/ratio1 - 1)
let error2 = abs(-$weight2/weight0/ratio2 - 1)
* the larger of the two in one expression, so that a missing vector leaves no figure
let worst = (error1 + error2 + abs(error1 - error2))/2
let k_error_pct = worst*100
let k1_error_pct = error1*100
let k2_error_pct = error2*100
echo "k1_error_pct = $&k1_error_pct"
echo "k2_error_pct = $&k2_error_pct"
echo "k_error_pct = $&k_error_pct"
echo "summer_tau_ns = $summer_tau_ns"
.endc
