.subckt dac bit bitb vrefp vrefn dacp dacn vdd vss

* The pmos wells sit on vrefp instead of vdd, because during the supply ramp
* the reference would otherwise forward-bias them. vdd is not used inside.

* dacp follows bit
xpp dacp bitb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 600 ohm, long for low leakage at 1.62 v
xnp dacp bitb vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 500 ohm against 250k

* dacn follows bitb
xpn dacn bit vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 600 ohm, long for low leakage at 1.62 v
xnn dacn bit vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 500 ohm against 250k


.ends dac
