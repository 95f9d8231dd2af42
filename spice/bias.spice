.subckt bias ibias vrefp vrefn vcm ib1 ib2 vdd vss

* input diode, five 1 uA units under a cascode diode
* The 2 uA mirror's drain sits near vdd - vsg and the diode's at vgs, which gave
* 7 % too much current at ff_hot, 85 c, even at l=16. The cascodes hold the
* unit drains together, and lift the ibias pin to about 1.32 v at ss_cold, -20 c.
xmnci ibias ibias nb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA, cascode gate for the mirror
xmnr1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnr5 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* 2 uA into the pmos diode
xmnco pref ibias nm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, the input cascode's density
xmnm1 nm nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmnm2 nm nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmpr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmpr2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* 2 uA into each ota
xmp11 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp12 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp21 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmp22 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* vcm divider, 2 x 600 kohm, about 0.83 uA from the references
xrvp1 vrefp vcmp1 vss sky130_fd_pr__res_high_po_0p69 l=126.11 $ 60 kohm unit, ten a side, equal units above and below vcm
xrvp2 vcmp1 vcmp2 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp3 vcmp2 vcmp3 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp4 vcmp3 vcmp4 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp5 vcmp4 vcmp5 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp6 vcmp5 vcmp6 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp7 vcmp6 vcmp7 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp8 vcmp7 vcmp8 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp9 vcmp8 vcmp9 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvp10 vcmp9 vcm vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn1 vcm vcmn1 vss sky130_fd_pr__res_high_po_0p69 l=126.11 $ 60 kohm unit, ten a side, equal units above and below vcm
xrvn2 vcmn1 vcmn2 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn3 vcmn2 vcmn3 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn4 vcmn3 vcmn4 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn5 vcmn4 vcmn5 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn6 vcmn5 vcmn6 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn7 vcmn6 vcmn7 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn8 vcmn7 vcmn8 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn9 vcmn8 vcmn9 vss sky130_fd_pr__res_high_po_0p69 l=126.11
xrvn10 vcmn9 vrefn vss sky130_fd_pr__res_high_po_0p69 l=126.11
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the divider noise

.ends bias
