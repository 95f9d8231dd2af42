* stub circuit with known decimator words for the word figures

.param vin=0.5
.param word=16000
.param early=-1234
.param first_valid=127
.param tclk=976.5625n
.param tstart=2u

.csparam vin_c={vin}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}

* two's complement codes, early until the fourth valid and word after it
.param word_code={word < 0 ? word + 65536 : word}
.param early_code={early < 0 ? early + 65536 : early}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.param tword={tstart + (first_valid + 384)*tclk + 2n}

vdata0 data0 0 pwl(0 {bit(early_code, 0)} {tword} {bit(early_code, 0)} {tword+1n} {bit(word_code, 0)})
vdata1 data1 0 pwl(0 {bit(early_code, 1)} {tword} {bit(early_code, 1)} {tword+1n} {bit(word_code, 1)})
vdata2 data2 0 pwl(0 {bit(early_code, 2)} {tword} {bit(early_code, 2)} {tword+1n} {bit(word_code, 2)})
vdata3 data3 0 pwl(0 {bit(early_code, 3)} {tword} {bit(early_code, 3)} {tword+1n} {bit(word_code, 3)})
vdata4 data4 0 pwl(0 {bit(early_code, 4)} {tword} {bit(early_code, 4)} {tword+1n} {bit(word_code, 4)})
vdata5 data5 0 pwl(0 {bit(early_code, 5)} {tword} {bit(early_code, 5)} {tword+1n} {bit(word_code, 5)})
vdata6 data6 0 pwl(0 {bit(early_code, 6)} {tword} {bit(early_code, 6)} {tword+1n} {bit(word_code, 6)})
vdata7 data7 0 pwl(0 {bit(early_code, 7)} {tword} {bit(early_code, 7)} {tword+1n} {bit(word_code, 7)})
vdata8 data8 0 pwl(0 {bit(early_code, 8)} {tword} {bit(early_code, 8)} {tword+1n} {bit(word_code, 8)})
vdata9 data9 0 pwl(0 {bit(early_code, 9)} {tword} {bit(early_code, 9)} {tword+1n} {bit(word_code, 9)})
vdata10 data10 0 pwl(0 {bit(early_code, 10)} {tword} {bit(early_code, 10)} {tword+1n} {bit(word_code, 10)})
vdata11 data11 0 pwl(0 {bit(early_code, 11)} {tword} {bit(early_code, 11)} {tword+1n} {bit(word_code, 11)})
vdata12 data12 0 pwl(0 {bit(early_code, 12)} {tword} {bit(early_code, 12)} {tword+1n} {bit(word_code, 12)})
vdata13 data13 0 pwl(0 {bit(early_code, 13)} {tword} {bit(early_code, 13)} {tword+1n} {bit(word_code, 13)})
vdata14 data14 0 pwl(0 {bit(early_code, 14)} {tword} {bit(early_code, 14)} {tword+1n} {bit(word_code, 14)})
vdata15 data15 0 pwl(0 {bit(early_code, 15)} {tword} {bit(early_code, 15)} {tword+1n} {bit(word_code, 15)})
vvalid valid 0 pulse(0 1 {tstart + first_valid*tclk + 2n} 1n 1n {tclk-1n} {128*tclk})

.control
let tstop = tstart_c + 520*tclk_c
tran 10n $&tstop 0 100n
.endc

.include FIGURES
.end
