.control
* decimator word from its bits, two's complement
let word_high = -32768*v(data15) + 16384*v(data14) + 8192*v(data13) + 4096*v(data12) + 2048*v(data11) + 1024*v(data10) + 512*v(data9) + 256*v(data8)
let word_low = 128*v(data7) + 64*v(data6) + 32*v(data5) + 16*v(data4) + 8*v(data3) + 4*v(data2) + 2*v(data1) + v(data0)
let word = word_high + word_low

* fourth word, read half a clock after its valid; a word registered at the
* edge of cycle 512 still counts, so the limit allows half a clock of delay
let t_limit = tstart_c + 512.5*tclk_c
meas tran t_fourth when v(valid)=0.5 rise=4
if t_fourth gt t_limit
  echo "word: the fourth word came after cycle 512"
else
  let t_read = t_fourth + tclk_c/2
  meas tran word_512 find word at=$&t_read
  let word_error = abs(word_512 - vin_c/1.0*32768)
  echo "word_error = $&word_error"
end
.endc
