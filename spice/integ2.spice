.subckt integ2 inp inn vgp vgn cfp cfn outp outn cmo cmi vcm ib vdd vss

* r2, 500 kohm a leg in 8 units
xr2p1 inp r2p1 vss sky130_fd_pr__res_high_po_0p69 l=131.59 $ 62.5 kohm unit
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p6 r2p5 r2p6 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p7 r2p6 r2p7 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2p8 r2p7 vgp vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n1 inn r2n1 vss sky130_fd_pr__res_high_po_0p69 l=131.59 $ 62.5 kohm unit
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n6 r2n5 r2n6 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n7 r2n6 r2n7 vss sky130_fd_pr__res_high_po_0p69 l=131.59
xr2n8 r2n7 vgn vss sky130_fd_pr__res_high_po_0p69 l=131.59

* c2, 4.17 pF a side in 3 units, top plate on the virtual ground
xc2p1 cfp outp sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 $ 1.39 pF unit
xc2p2 cfp outp sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xc2p3 cfp outp sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xc2n1 cfn outn sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 $ 1.39 pF unit
xc2n2 cfn outn sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xc2n3 cfn outn sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2

* inputs cross, inverting integrator as in integ1
xota vgn vgp outp outn cmo cmi vcm ib vdd vss ota2
.ends integ2
