.subckt bias ibias vrefp vrefn vcm ib1 ib2 vdd vss

* input diode, five 1 uA units
xmnr1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* 2 uA into the pmos diode
xmnm1 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnm2 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmpr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmpr2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* 2 uA into each ota
xmp11 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp12 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp21 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp22 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* vcm divider, 2 x 600 kohm, about 0.83 uA from the references
xrvp1 vrefp vcmp1 vss sky130_fd_pr__res_high_po_0p69 l=316.96 $ 150 kohm unit, equal units above and below vcm
xrvp2 vcmp1 vcmp2 vss sky130_fd_pr__res_high_po_0p69 l=316.96
xrvp3 vcmp2 vcmp3 vss sky130_fd_pr__res_high_po_0p69 l=316.96
xrvp4 vcmp3 vcm vss sky130_fd_pr__res_high_po_0p69 l=316.96
xrvn1 vcm vcmn1 vss sky130_fd_pr__res_high_po_0p69 l=316.96 $ 150 kohm unit, equal units above and below vcm
xrvn2 vcmn1 vcmn2 vss sky130_fd_pr__res_high_po_0p69 l=316.96
xrvn3 vcmn2 vcmn3 vss sky130_fd_pr__res_high_po_0p69 l=316.96
xrvn4 vcmn3 vrefn vss sky130_fd_pr__res_high_po_0p69 l=316.96
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the divider noise

cwref pref vss 5f $ wire
.ends bias
