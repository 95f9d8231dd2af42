.subckt integ1 vinp vinn dacp dacn vgp vgn cfp cfn outp outn cmo cmi vcm ib vdd vss

* rin, 250 kohm a leg in 8 units, over 200 kohm at the low corner and -20 C against the 1 kohm source
xrinp1 vinp rinp1 vss sky130_fd_pr__res_high_po_1p41 l=134.48 $ 31.25 kohm unit, 1.41 um for matching
xrinp2 rinp1 rinp2 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp3 rinp2 rinp3 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp4 rinp3 rinp4 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp5 rinp4 rinp5 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp6 rinp5 rinp6 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp7 rinp6 rinp7 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinp8 rinp7 vgp vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn1 vinn rinn1 vss sky130_fd_pr__res_high_po_1p41 l=134.48 $ 31.25 kohm unit, 1.41 um for matching
xrinn2 rinn1 rinn2 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn3 rinn2 rinn3 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn4 rinn3 rinn4 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn5 rinn4 rinn5 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn6 rinn5 rinn6 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn7 rinn6 rinn7 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrinn8 rinn7 vgn vss sky130_fd_pr__res_high_po_1p41 l=134.48

* rdac, crossed so that the integrator sees vin minus vdac
xrdacp1 dacn rdacp1 vss sky130_fd_pr__res_high_po_1p41 l=134.48 $ 31.25 kohm unit, same bar as rin
xrdacp2 rdacp1 rdacp2 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp3 rdacp2 rdacp3 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp4 rdacp3 rdacp4 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp5 rdacp4 rdacp5 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp6 rdacp5 rdacp6 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp7 rdacp6 rdacp7 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacp8 rdacp7 vgp vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn1 dacp rdacn1 vss sky130_fd_pr__res_high_po_1p41 l=134.48 $ 31.25 kohm unit, same bar as rin
xrdacn2 rdacn1 rdacn2 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn3 rdacn2 rdacn3 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn4 rdacn3 rdacn4 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn5 rdacn4 rdacn5 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn6 rdacn5 rdacn6 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn7 rdacn6 rdacn7 vss sky130_fd_pr__res_high_po_1p41 l=134.48
xrdacn8 rdacn7 vgn vss sky130_fd_pr__res_high_po_1p41 l=134.48

* c1, 19.5 pF a side in 12 units, top plate on the virtual ground
xc1p1 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35 $ 1.62 pF unit, 30 um is the largest the kit draws
xc1p2 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p3 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p4 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p5 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p6 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p7 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p8 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p9 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p10 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p11 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1p12 cfp outp sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n1 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35 $ 1.62 pF unit, 30 um is the largest the kit draws
xc1n2 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n3 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n4 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n5 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n6 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n7 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n8 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n9 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n10 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n11 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1n12 cfn outn sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35

* Inputs cross so that outp falls as current flows into vgp. The block is then
* an inverting integrator, x1 = -(vin - vdac)/(rin c1) integrated.
xota vgn vgp outp outn cmo cmi vcm ib vdd vss ota1
.ends integ1
