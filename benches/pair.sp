* pair bench: 2 uA tail, drains held low, offset found by a sweep of 2001 steps
Vdd vdd 0 {vdd}
Itail vdd s 2u
Vcm cm 0 {vdd/2 - 0.2}
Vid vid 0 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vda da 0 0.2
Vdb db 0 0.2
XDUT inp inn da db s vdd pair4

.control
dc Vid -20m 20m 20u
let diff = i(Vda) - i(Vdb)
let slope = deriv(diff)
meas dc offset_v when diff=0
meas dc gm_s find slope at=0
let offset_mv = offset_v * 1000
let offset_abs_mv = abs(offset_mv)
let gm_us = abs(gm_s) * 1e6
print offset_abs_mv
print offset_mv
print gm_us
.endc
.end
