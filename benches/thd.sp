* thd bench: power-up from 0 V, one settling period, four periods of 150 mVpp at 10 Hz
.param fin=10
.param vpp=0.15
.param period={1/fin}

* The supply ramps over a tenth of a period. A ramp of 1 ms lifts node 1 through the output
* devices' capacitance faster than the nA sinks can hold it, and so hides a latch at ground.
* It first steps to vdd/20 in 10 ns, far below every threshold, because from 0 V the same slope
* took two thirds of the run's CPU time in nanosecond steps while vdd was under 10 mV.
Vdd vdd 0 PWL(0 0 10n {vdd/20} {period/10} {vdd})
Vss vss 0 0
Bcm vcm 0 V = v(vdd) / 2
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15

* differential sine from the end of the settling period
Vsig sig 0 DC 0 SIN(0 {vpp/2} {fin} {1.1*period})
Binp inp 0 V = v(vcm) + v(sig) / 2
Binn inn 0 V = v(vcm) - v(sig) / 2

Xdut vdd vss inp inn outp outn vcm ibias lpf2
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

* Currents of the order of 0.1 nA need abstol well under the default. A tighter reltol or vntol
* shrinks the time step to picoseconds while the supply is within millivolts of 0 V.
.options abstol=1e-15

.control
let fin = 10
let period = 1 / fin
let steps = 500
let ramp = steps / 10
let tstep = period / steps
let tstop = (ramp + 5 * steps) * tstep
tran $&tstep $&tstop 0 $&tstep uic
linearize v(vcm) v(xdut.n1p) v(xdut.n1n) v(outp) v(outn)

* common mode of both nodes at the end of the settling period
let last = ramp + steps
let cm1 = (v(xdut.n1p)[last] + v(xdut.n1n)[last]) / 2 - v(vcm)[last]
let cm2 = (v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last]
if abs(cm2) > abs(cm1)
  let startup_cm_error_mv = 1000 * abs(cm2)
else
  let startup_cm_error_mv = 1000 * abs(cm1)
end

* Fourier sums over the last three periods, after the response to the sine's onset has died
let first = ramp + 2 * steps
let final = ramp + 5 * steps - 1
let t = time[first, final]
let vd = v(outp)[first, final] - v(outn)[first, final]
let k = 1
let harmonics = 0
dowhile k <= 9
  let a = 2 * mean(vd * cos(2 * pi * fin * k * t))
  let b = 2 * mean(vd * sin(2 * pi * fin * k * t))
  if k = 1
    let fundamental = a * a + b * b
  else
    let harmonics = harmonics + a * a + b * b
  end
  let k = k + 1
end
let thd_pct = 100 * sqrt(harmonics / fundamental)
print startup_cm_error_mv
print thd_pct
.endc
.end
