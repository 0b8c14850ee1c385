* linear stand-in: fc of lpf2 from one .ac run
Vdd vdd 0 {vdd}
Vss vss 0 0
Bcm vcm 0 V = v(vdd) / 2
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15

Vsig sig 0 DC 0 AC 1
Binp inp 0 V = v(vcm) + v(sig) / 2
Binn inn 0 V = v(vcm) - v(sig) / 2

Xdut vdd vss inp inn outp outn vcm ibias lpf2
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

.control
ac dec 100 1 10k
let gain = db(v(outp) - v(outn))
let drop = gain - gain[0] + 3.0103
meas ac fc_hz when drop=0 fall=1
print fc_hz
.endc
.end
