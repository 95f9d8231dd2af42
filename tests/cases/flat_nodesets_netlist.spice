* cells as signoff writes them: integ1 extracted and flat, integ2 a schematic
.subckt integ1 vinp vinn outp outn vdd vss
X0 xota_d1a xota_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 xota_d1b xota_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt integ2 inp inn outp outn vdd vss
xota inp inn outp outn vdd vss ota2
.ends
.subckt ota2 inp inn outp outn vdd vss
xm1 d1a inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
