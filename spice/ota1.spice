.subckt ota1 inp inn outp outn cmo cmi vcm ib vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA unit, long for matching
xmnb vbp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 2 uA for the load bias
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.15 l=8 ad=4.974 as=4.974 pd=34.88 ps=34.88 $ load current over three, trimmed for the cmfb centre

* first stage
* The cmfb steers part of the tail, not the loads, because the long load devices
* would put a pole near 1 MHz on cmi. Tail noise is common mode.
xmt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA mirror unit, first of four
xmt2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, second unit
xmt3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, third unit
xmt4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, fourth unit, 8 uA fixed tail in all
xmtc1 tail cmi vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA copy of the cmfb diode, half the steered share
xmtc2 tail cmi vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ other half, 4 uA steered in all
* Each side of the pair is split in two halves drawn as one row a b b a of
* full-height fingers, so a linear gradient cancels across the pair.
xm1a1 d1a inp tail vss sky130_fd_pr__nfet_01v8 w=135 l=1.5 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ half of 405 um2, flicker noise and offset, weak inversion
xm1a2 d1a inp tail vss sky130_fd_pr__nfet_01v8 w=135 l=1.5 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ other end of the row
xm1b1 d1b inn tail vss sky130_fd_pr__nfet_01v8 w=135 l=1.5 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ half of 405 um2, flicker noise and offset, weak inversion
xm1b2 d1b inn tail vss sky130_fd_pr__nfet_01v8 w=135 l=1.5 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ other end of the row
xm3a d1a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 400 um2, w/l 6.25 keeps 100 mv beyond vdsat at ff and 85 c, noise share still small
xm3b d1b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 400 um2, w/l 6.25 keeps 100 mv beyond vdsat at ff and 85 c, noise share still small

* second stage
xm5a outp d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA, short for gm against the load
xm5b outn d1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA, short for gm against the load
xm6a outp ib vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 16 uA, long for output resistance
xm6b outn ib vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 16 uA, long for output resistance

* miller compensation
xrza d1a za vss sky130_fd_pr__res_high_po_0p69 l=18.31 $ 9.15 kohm nulling resistor, zero near the second pole
xrzb d1b zb vss sky130_fd_pr__res_high_po_0p69 l=18.31 $ 9.15 kohm nulling resistor, zero near the second pole
xcca1 za outp sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ 1.46 pF, half of 2.9 pF for about 7 MHz loop crossing
xcca2 za outp sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ second half, the kit draws 30 um units at most
xccb1 zb outn sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ 1.46 pF, half of 2.9 pF for about 7 MHz loop crossing
xccb2 zb outn sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ second half, the kit draws 30 um units at most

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
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 2 uA tail
xmc1 ca cms ctail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gm
xmc2 cb vcm ctail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gm
xmca ca ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode loads
xmcb cb cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode loads
xmcm1 cmo cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 2 uA into the tail control
xmcm2 cmo cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 2 uA into the tail control
xmcd cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, fast pole on cmo
.ends ota1
