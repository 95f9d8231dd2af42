* stub outputs with a known offset for the offset figure

.param offset=0.3m
.param cm_error=0
.param tread=21u

.csparam tread={tread}

* The outputs start 5 mV apart and settle to the offset at 15 us, so a reading
* taken before the end differs.
vvcm vcm 0 0.9
voutp outp 0 pwl(0 0 1u {0.9 + 2.5m} 15u {0.9 + cm_error + offset/2})
voutn outn 0 pwl(0 0 1u {0.9 - 2.5m} 15u {0.9 + cm_error - offset/2})

.control
tran 10n 21.1u
.endc

.include FIGURES
.end
