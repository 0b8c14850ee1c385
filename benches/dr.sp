* dr bench: rms input for 1% THD at 10 Hz from a fit over four amplitudes, over the input-referred noise
.param fin=10
.param vpp=0.15

Vdd vdd 0 {vdd}
Vss vss 0 0
Bcm vcm 0 V = v(vdd) / 2
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15

Vsig sig 0 DC 0 AC 1 SIN(0 {vpp/2} {fin})
Binp inp 0 V = v(vcm) + v(sig) / 2
Binn inn 0 V = v(vcm) - v(sig) / 2

Xdut vdd vss inp inn outp outn vcm ibias lpf2
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

.options reltol=1e-4 abstol=1e-15 vntol=1e-7

.control
* input-referred noise over 1 to 100 Hz
noise v(outp, outn) Vsig dec 20 1 100
setplot noise2
set irn = $&inoise_total

* Differential peak-to-peak amplitudes of the fit, in V, a ratio of 1.2 apart. The lowest is the
* thd row's 150 mVpp, so a filter that meets that row has its 1% point above it. Spaced wider,
* the fit reaches into the THD floor below the knee, where THD follows no single power law.
set vpps = ( 0.15 0.18 0.215 0.26 )

* Each tran opens a plot of its own, where vectors of the plots before are out of reach, so the
* loop carries its values in variables and sets its vectors again after every run.
let fin = 10
let steps = 250
let tstep = 1 / fin / steps
let tstop = 2 / fin
set tstep = $&tstep
set tstop = $&tstop
set thds = ( )
foreach amplitude $vpps
  alterparam vpp = $amplitude
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(outp) v(outn)

  * Fourier sums over the second of two periods
  let fin = 10
  let steps = 250
  let first = steps
  let final = 2 * steps - 1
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
  let thd = 100 * sqrt(harmonics / fundamental)
  set thds = ( $thds $&thd )
  echo "vpp $amplitude thd_pct $&thd"
end

* straight line of log THD against log amplitude, and its 1% point
compose x values $vpps
compose y values $thds
let x = log10(x)
let y = log10(y)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let vpp_1pct = 10 ^ (xm - ym / slope)
let vrms_1pct = vpp_1pct / (2 * sqrt(2))
let irn = $irn
let dr_db = 20 * log10(vrms_1pct / irn)
let vpp_1pct_mv = 1000 * vpp_1pct
let thd_slope = slope
let irn_uvrms = 1e6 * irn
print thd_slope
print vpp_1pct_mv
print irn_uvrms
print dr_db
.endc
.end
