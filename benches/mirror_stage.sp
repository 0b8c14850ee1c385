* node 2's mirror stage: one unit current out of each diode, outputs held at vdd/2, sinks off
Vdd vdd 0 {vdd}
Ia da 0 0.3125n
Ib db 0 0.3125n
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
Vcm cm 0 0
XDUT da db outp outn cm vdd 0 lpf2_mirror2

.control
op
let copy_a_pct = (i(Voutp) / 0.3125n - 1) * 100
let copy_b_pct = (i(Voutn) / 0.3125n - 1) * 100
let copy_error_pct = max(abs(copy_a_pct), abs(copy_b_pct))
print copy_error_pct
print copy_a_pct
print copy_b_pct
.endc
.end
