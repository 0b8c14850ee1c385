* mirror bench: 1 uA into the reference, output held at vdd/2
Vdd vdd 0 {vdd}
Iref vdd ref 1u
Vout out 0 {vdd/2}
XDUT ref out 0 mir14

.control
let ratio = 4
op
let ratio_pct = (-i(Vout) / (1u * ratio) - 1) * 100
let ratio_error_pct = abs(ratio_pct)
print ratio_error_pct
print ratio_pct
.endc
.end
