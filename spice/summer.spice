.subckt summer x1p x1n x2p x2n dacp dacn sump sumn vss

* x1 and the direct dac path cross, x2 goes straight. The summing node feeds
* back into x1 through r1s, where ota1's finite transconductance turns the
* current into a virtual-ground error, and into the dac nodes through r0, whose
* move rdac takes in, both at the modulator input. So r0 is held at 3 Mohm:
* the divider at two thirds (r0 2 Mohm) raised that share by half at ff_hot,
* 85 c, on the drawn integ1. The narrowest bars keep r0's own delay short.
xr1sp1 x1n r1sp1 vss sky130_fd_pr__res_high_po_0p35 l=129.16 $ 259 kohm in two 129.5 kohm units, k1 over k0 of r0
xr1sp2 r1sp1 sump vss sky130_fd_pr__res_high_po_0p35 l=129.16
xr1sn1 x1p r1sn1 vss sky130_fd_pr__res_high_po_0p35 l=129.16 $ 259 kohm in two 129.5 kohm units, k1 over k0 of r0
xr1sn2 r1sn1 sumn vss sky130_fd_pr__res_high_po_0p35 l=129.16
xr2sp1 x2p r2sp1 vss sky130_fd_pr__res_high_po_0p35 l=133.85 $ 402 kohm in three 134 kohm units, k2 over k0 of r0
xr2sp2 r2sp1 r2sp2 vss sky130_fd_pr__res_high_po_0p35 l=133.85
xr2sp3 r2sp2 sump vss sky130_fd_pr__res_high_po_0p35 l=133.85
xr2sn1 x2n r2sn1 vss sky130_fd_pr__res_high_po_0p35 l=133.85 $ 402 kohm in three 134 kohm units, k2 over k0 of r0
xr2sn2 r2sn1 r2sn2 vss sky130_fd_pr__res_high_po_0p35 l=133.85
xr2sn3 r2sn2 sumn vss sky130_fd_pr__res_high_po_0p35 l=133.85
xr0p1 dacn r0p1 vss sky130_fd_pr__res_high_po_0p35 l=130.13 $ 3 Mohm in 23 units of 130 kohm, sets k0 against the other two
xr0p2 r0p1 r0p2 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p3 r0p2 r0p3 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p4 r0p3 r0p4 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p5 r0p4 r0p5 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p6 r0p5 r0p6 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p7 r0p6 r0p7 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p8 r0p7 r0p8 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p9 r0p8 r0p9 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p10 r0p9 r0p10 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p11 r0p10 r0p11 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p12 r0p11 r0p12 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p13 r0p12 r0p13 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p14 r0p13 r0p14 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p15 r0p14 r0p15 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p16 r0p15 r0p16 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p17 r0p16 r0p17 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p18 r0p17 r0p18 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p19 r0p18 r0p19 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p20 r0p19 r0p20 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p21 r0p20 r0p21 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p22 r0p21 r0p22 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0p23 r0p22 sump vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n1 dacp r0n1 vss sky130_fd_pr__res_high_po_0p35 l=130.13 $ 3 Mohm in 23 units of 130 kohm, sets k0 against the other two
xr0n2 r0n1 r0n2 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n3 r0n2 r0n3 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n4 r0n3 r0n4 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n5 r0n4 r0n5 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n6 r0n5 r0n6 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n7 r0n6 r0n7 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n8 r0n7 r0n8 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n9 r0n8 r0n9 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n10 r0n9 r0n10 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n11 r0n10 r0n11 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n12 r0n11 r0n12 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n13 r0n12 r0n13 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n14 r0n13 r0n14 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n15 r0n14 r0n15 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n16 r0n15 r0n16 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n17 r0n16 r0n17 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n18 r0n17 r0n18 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n19 r0n18 r0n19 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n20 r0n19 r0n20 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n21 r0n20 r0n21 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n22 r0n21 r0n22 vss sky130_fd_pr__res_high_po_0p35 l=130.13
xr0n23 r0n22 sumn vss sky130_fd_pr__res_high_po_0p35 l=130.13

* The kickback filter is kept at 6.7 ns at tt with the 150 kohm node, as a
* larger pole adds loop delay and costs about 0.5 dB at the worst corner.
xcsp sump vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF beside the comparator input, 6.7 ns with the summing node at tt
xcsn sumn vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF beside the comparator input, 6.7 ns with the summing node at tt

.ends summer
