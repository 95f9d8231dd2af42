.subckt integ1 vinp vinn dacp dacn vgp vgn cfp cfn outp outn cmo cmi vcm ib vdd vss

* rin, 250 kohm a leg in 8 units
xrinp1 vinp rinp1 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp2 rinp1 rinp2 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp3 rinp2 rinp3 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp4 rinp3 rinp4 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp5 rinp4 rinp5 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp6 rinp5 rinp6 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp7 rinp6 rinp7 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinp8 rinp7 vgp vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn1 vinn rinn1 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn2 rinn1 rinn2 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn3 rinn2 rinn3 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn4 rinn3 rinn4 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn5 rinn4 rinn5 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn6 rinn5 rinn6 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn7 rinn6 rinn7 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrinn8 rinn7 vgn vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit

* rdac, crossed so that the integrator sees vin minus vdac
xrdacp1 dacn rdacp1 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp2 rdacp1 rdacp2 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp3 rdacp2 rdacp3 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp4 rdacp3 rdacp4 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp5 rdacp4 rdacp5 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp6 rdacp5 rdacp6 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp7 rdacp6 rdacp7 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacp8 rdacp7 vgp vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn1 dacp rdacn1 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn2 rdacn1 rdacn2 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn3 rdacn2 rdacn3 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn4 rdacn3 rdacn4 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn5 rdacn4 rdacn5 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn6 rdacn5 rdacn6 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn7 rdacn6 rdacn7 vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit
xrdacn8 rdacn7 vgn vss sky130_fd_pr__res_high_po w=1 l=94.9 $ 31.25 kohm unit

* c1, 19.5 pF a side in 4 units, top plate on the virtual ground
xc1p1 cfp outp sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1p2 cfp outp sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1p3 cfp outp sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1p4 cfp outp sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1n1 cfn outn sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1n2 cfn outn sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1n3 cfn outn sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit
xc1n4 cfn outn sky130_fd_pr__cap_mim_m3_1 w=49.21 l=49.21 $ 4.87 pF unit

* Inputs cross so that outp falls as current flows into vgp. The block is then
* an inverting integrator, x1 = -(vin - vdac)/(rin c1) integrated.
xota vgn vgp outp outn cmo cmi vcm ib vdd vss ota1
.ends integ1
