.subckt ota2 inp inn outp outn cmo cmi vcm ib vdd vss

* bias
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 1 uA units, long for matching
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 1 uA units, long for matching
xmnb vbp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 1 uA for the load bias
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.3 l=10 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ load current over 2.5, trimmed for the cmfb centre

* first stage
* The cmfb steers part of the tail, not the loads, because the long load devices
* would put a pole near 1 MHz on cmi. Tail noise is common mode.
xmt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA mirror unit, first of three
xmt2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, second unit
xmt3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, third unit, 3 uA fixed tail in all
xmtc1 tail cmi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA copy of the cmfb diode, half the steered share
xmtc2 tail cmi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ other half, 2 uA steered in all
xm1a d1a inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA each, weak inversion
xm1b d1b inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA each, weak inversion
xm3a d1a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for low gm and matching
xm3b d1b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for low gm and matching

* second stage
xm5a outp d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 uA, short for gm against the load
xm5b outn d1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 uA, short for gm against the load
xm6a outp ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 uA, long for output resistance
xm6b outn ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 uA, long for output resistance

* miller compensation
xrza d1a za vss sky130_fd_pr__res_high_po_0p69 l=26.45 $ 13 kohm nulling resistor, zero near the second pole
xrzb d1b zb vss sky130_fd_pr__res_high_po_0p69 l=26.45 $ 13 kohm nulling resistor, zero near the second pole
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 7 MHz loop crossing at typical
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 7 MHz loop crossing at typical

* output common-mode sense
xrcma1 outp cma1 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm, narrowest bar for low substrate capacitance
xrcma2 cma1 cma2 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 513 kohm a side in four units
xrcma3 cma2 cma3 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xrcma4 cma3 cms vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xrcmb1 outn cmb1 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm, narrowest bar for low substrate capacitance
xrcmb2 cmb1 cmb2 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 513 kohm a side in four units
xrcmb3 cmb2 cmb3 vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xrcmb4 cmb3 cms vss sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xccma outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the sense divider flat at the cmfb crossing
xccmb outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the sense divider flat at the cmfb crossing

* common-mode amplifier, cmo falls as the output common mode rises
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 1 uA tail
xmc1 ca cms ctail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion for gm
xmc2 cb vcm ctail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion for gm
xmca ca ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA diode loads
xmcb cb cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA diode loads
xmcm1 cmo cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1 uA into the tail control
xmcm2 cmo cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1 uA into the tail control
xmcd cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA diode, fast pole on cmo

.ends ota2
