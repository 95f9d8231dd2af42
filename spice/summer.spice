.subckt summer x1p x1n x2p x2n dacp dacn sump sumn vss

* x1 and the direct dac path cross, x2 goes straight
xr1sp x1n sump vss sky130_fd_pr__res_high_po w=1 l=264.55
xr1sn x1p sumn vss sky130_fd_pr__res_high_po w=1 l=264.55
xr2sp x2p sump vss sky130_fd_pr__res_high_po w=1 l=411.79
xr2sn x2n sumn vss sky130_fd_pr__res_high_po w=1 l=411.79
xr0p dacn sump vss sky130_fd_pr__res_high_po w=1 l=3077.39
xr0n dacp sumn vss sky130_fd_pr__res_high_po w=1 l=3077.39

* The kickback filter is kept near 6 ns with the 50 kohm node, because a
* larger pole adds loop delay and costs about 0.5 dB at the worst corner.
xcsp sump vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsn sumn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends summer
