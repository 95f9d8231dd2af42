.subckt summer x1p x1n x2p x2n dacp dacn sump sumn vss

* x1 and the direct dac path cross, x2 goes straight. The summing node feeds
* back into x1 through r1s, where ota1's finite transconductance turns the
* current into a virtual-ground error, and into the dac nodes through r0, whose
* move rdac takes in, both at the modulator input. So r0 is held at 3 Mohm:
* the divider at two thirds (r0 2 Mohm) raised that share by half at ff_hot,
* 85 c, on the drawn integ1. The narrowest bars keep r0's own delay short.
xr1sp x1n sump vss sky130_fd_pr__res_high_po_0p35 l=259.29 $ 259 kohm, k1 over k0 of r0
xr1sn x1p sumn vss sky130_fd_pr__res_high_po_0p35 l=259.29 $ 259 kohm, k1 over k0 of r0
xr2sp x2p sump vss sky130_fd_pr__res_high_po_0p35 l=403.50 $ 402 kohm, k2 over k0 of r0
xr2sn x2n sumn vss sky130_fd_pr__res_high_po_0p35 l=403.50 $ 402 kohm, k2 over k0 of r0
xr0p1 dacn r0p1 vss sky130_fd_pr__res_high_po_0p35 l=375.94 $ 375 kohm unit, 3 Mohm sets k0 against the other two
xr0p2 r0p1 r0p2 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p3 r0p2 r0p3 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p4 r0p3 r0p4 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p5 r0p4 r0p5 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p6 r0p5 r0p6 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p7 r0p6 r0p7 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0p8 r0p7 sump vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n1 dacp r0n1 vss sky130_fd_pr__res_high_po_0p35 l=375.94 $ 375 kohm unit, 3 Mohm sets k0 against the other two
xr0n2 r0n1 r0n2 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n3 r0n2 r0n3 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n4 r0n3 r0n4 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n5 r0n4 r0n5 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n6 r0n5 r0n6 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n7 r0n6 r0n7 vss sky130_fd_pr__res_high_po_0p35 l=375.94
xr0n8 r0n7 sumn vss sky130_fd_pr__res_high_po_0p35 l=375.94

* The kickback filter is kept at 6.7 ns at tt with the 150 kohm node, as a
* larger pole adds loop delay and costs about 0.5 dB at the worst corner.
xcsp sump vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF beside the comparator input, 6.7 ns with the summing node at tt
xcsn sumn vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF beside the comparator input, 6.7 ns with the summing node at tt

.ends summer
