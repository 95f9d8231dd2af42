* stub bias outputs with set currents and a set vcm offset

.param ib1=2u
.param ib2=2u
.param offset=0

vdd vdd 0 1.8
i1 vdd ib1 {ib1}
i2 vdd ib2 {ib2}
vib1 ib1 load1 0
vib2 ib2 load2 0
rload1 load1 0 300k
rload2 load2 0 300k

vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
rtop vrefp vcm_div 600k
rbottom vcm_div vrefn 600k
vcm vcm vcm_div {offset}

.include FIGURES
.end
