* lpf2 linear bench: supply current, response, input-referred noise and supply rejection in one start
.param vin_cm_offset=0
Vdd vdd 0 {vdd} ac 0
Vcm vcm 0 {vdd/2}
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15
Vcmi cmi vcm {vin_cm_offset}
Vin vd 0 dc 0 ac 1
Ep inp cmi vd 0 0.5
En inn cmi vd 0 -0.5
XDUT vdd 0 inp inn outp outn vcm ibias lpf2
Cp outp 0 0.2p
Cn outn 0 0.2p

.control
op
let idd_na = -i(Vdd) * 1e9
print idd_na
ac dec 50 0.1 10k
let gain = vdb(outp, outn)
meas ac dc_gain_db find gain at=0.1
let corner_db = dc_gain_db - 3.0103
meas ac fc_hz when gain=corner_db fall=1
meas ac gain_1k_db find gain at=1k
let atten_1k_db = dc_gain_db - gain_1k_db
meas ac gain_50_db find gain at=50
print fc_hz
print dc_gain_db
print atten_1k_db
noise v(outp, outn) Vin dec 20 1 100
setplot noise2
let irn_uvrms = inoise_total * 1e6
print irn_uvrms
alter @Vin[acmag] = 0
alter @Vdd[acmag] = 1
ac lin 1 50 50
* A symmetric schematic gives exactly zero here, and db() of zero would void the run.
let supply_db = db(mag(v(outp) - v(outn)) + 1e-30)
let psrr_db = ac1.gain_50_db - supply_db
print psrr_db
.endc
.end
