* lpf2 transconductor bench: Gm, its 1% input range, output conductance and Gm off the common mode, and the small stage's Gm
.param vin_cm_offset=0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15
Xbias ibias nb pb ps nbs pss vdd 0 lpf2_bias
Vcmi cmi vcm {vin_cm_offset}
Vin vd 0 0
Ep inp cmi vd 0 0.5
En inn cmi vd 0 -0.5
Vop outp 0 {vdd/2}
Von outn 0 {vdd/2}
XDUT inp inn da db nb ps vdd 0 lpf2_gm
Xout da db outp outn nb vdd 0 lpf2_mirror2
XSMALL inp inn sda sdb nbs pss vdd 0 lpf2_gms
Xsmallout sda sdb soutp soutn nb vdd 0 lpf2_mirror2
Vsop soutp 0 {vdd/2}
Vson soutn 0 {vdd/2}

.control
dc Vin -0.3 0.3 1m
let iout = (i(Vop) - i(Von)) / 2
let slope = deriv(iout)
meas dc gm_s find slope at=0
let gm_ns = gm_s * 1e9
print gm_ns
let small_iout = (i(Vsop) - i(Vson)) / 2
let small_slope = deriv(small_iout)
meas dc small_gm_s find small_slope at=0
let small_gm_ns = small_gm_s * 1e9
print small_gm_ns
let flat = slope / gm_s - 0.99
meas dc range_low when flat=0 rise=1
meas dc range_high when flat=0 fall=last
let range_mv = 1000 * min(abs(range_low), abs(range_high))
print range_mv

* Gm off the common mode, each as a 4 mV chord against the same chord at vcm
meas dc chord_high find iout at=2m
meas dc chord_low find iout at=-2m
let chord = chord_high - chord_low
set chord_vcm = "$&chord"
alter Vcmi dc = -0.03
dc Vin -2m 2m 1m
let iout_low = (i(Vop) - i(Von)) / 2
meas dc below_high find iout_low at=2m
meas dc below_low find iout_low at=-2m
let gm_cm_low_pct = 100 * ((below_high - below_low) / $chord_vcm - 1)
print gm_cm_low_pct
alter Vcmi dc = 0.03
dc Vin -2m 2m 1m
let iout_high = (i(Vop) - i(Von)) / 2
meas dc above_high find iout_high at=2m
meas dc above_low find iout_high at=-2m
let gm_cm_high_pct = 100 * ((above_high - above_low) / $chord_vcm - 1)
print gm_cm_high_pct

alter Vcmi dc = 0
dc Vop 0.5 0.7 1m
let go = deriv(-i(Vop))
meas dc go_s find go at=0.6
let go_ps = go_s * 1e12
print go_ps
.endc
.end
