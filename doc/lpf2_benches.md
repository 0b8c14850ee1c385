# lpf2 transient benches, dynamic range and Monte Carlo

The thd and dr benches drive lpf2 as the linear bench does. The bias comes from an ideal PTAT source fed from the bench's vdd (5 nA at 27 C), vcm is vdd/2, the input is a differential source about vcm, and each output carries 0.2 pF. Every transient limits its step to 1/2000 of the 10 Hz period, and the benches print `name = value` lines for signoff.

## thd bench

`benches/thd.sp` powers lpf2 up from 0 V with every node discharged (`uic`, so the run starts from zero volts everywhere and not from an operating point). One transient gives both figures.

| time | what happens |
|---|---|
| 0 to 10 ms | vdd ramps from 0 V to the corner's supply, vcm follows at vdd/2 |
| 10 to 110 ms | one period of 10 Hz settles with both inputs at vcm |
| 110 ms | `startup_cm_error_mv`, the larger distance of node 1's and node 2's common mode from vcm |
| 110 to 510 ms | four periods of 150 mVpp differential at 10 Hz |
| 210 to 510 ms | Fourier sums of the differential output over three whole periods, harmonics 2 to 9, give `thd_pct` |

The first signal period is left out of the sums because it carries the filter's response to the sine's onset. Only abstol is tightened (to 1e-15 A, for currents of about 0.1 nA). A reltol of 1e-4 or a vntol of 1e-7 shrinks the time step to picoseconds while the supply is within millivolts of 0 V, and a run of the stacked-composite netlist then takes hours. With the default reltol the bench printed 0.7001% at tt and 27 C in the signoff run below, and the dr bench, which keeps reltol at 1e-4 and starts from the operating point, printed 0.7001% for the same amplitude. The ramp takes a tenth of a period on purpose. With a 1 ms ramp the supply's edge lifts node 1 through the output devices' capacitance faster than the sinks (about 0.08 nA each) can hold it down, so a filter that latches at ground would still pass.

In the signoff run of lpf2-sky130 at commit cbb77b5 (schematic, 21 points) both rows were met.

| row | tt, 27 C | worst of 21 points | limit |
|---|---|---|---|
| thd | 0.700% | 0.901% at passives_high, 0 C | 1% |
| startup | 1.56 mV | 4.39 mV at fs, 70 C | 20 mV |

The Fourier step is checked against a stand-in whose differential output is vd + c2 vd^2 + c3 vd^3 (`tests/cases/lpf2_cubic.spice`). With c2 = 0.1 and c3 = 2 at 75 mV peak the hand value is 0.4648%, and the bench prints 0.4648%. The same stand-in holds node 1 and node 2 off vcm by set amounts, so the startup figure is checked with the worse node first one way and then the other.

## Startup case

The second review's case S2 says that a CMFB which can only halve node 1's sinks leaves the filter latched at ground after power-up. `tests/faults/cmfb_half_sinks.patch` plants that defect in a copy of the templates. It feeds a fixed unit current into node 1's sink gate and adds a second diode there, so the sinks keep their nominal current in balance but cannot fall below half of it. `tests/test_startup.py` renders the patched netlist from the clean sizing and runs the thd bench at tt.

| case | 0 C | 27 C | 70 C |
|---|---|---|---|
| clean | 1.64 mV | 1.56 mV | 1.42 mV |
| halved sinks | 567.8 mV, latched | 2.60 mV | 2.98 mV |

The clean figures are those of the signoff run at tt. The patched ones come from ngspice runs of the thd bench at tt on the same sizing, through `gold_tile.spice`.

At 0 C the patched filter is still latched at the end of the settling period, so the startup row fails there, as it must. At 27 C and 70 C it escapes the latch within the settling period. Node 1 rests some 30 mV above ground, where the halved sinks in triode match Gm1's sources. At that input Gm3 still passes 1 to 4 pA into the outputs, and node 2's own CMFB has cut its sinks to nothing, so the outputs creep up (from 52 mV at 15 ms to 99 mV at 25 ms at 27 C) until Gm4 turns on and lifts node 1, a little after 30 ms. The 27 C case stays in the tests as a strict expected failure with this reason.

## dr bench

`benches/dr.sp` runs the noise analysis of the linear bench (input-referred, 1 to 100 Hz) and then four transients from the operating point at 150, 180, 215 and 260 mVpp. Each runs three periods and takes THD from the last two, as the thd bench does. A straight line of log THD against log amplitude through the four points gives the amplitude of 1% THD, and

    dr_db = 20 log10(vpp_1pct / (2 sqrt(2)) / irn)

The lowest amplitude is the thd row's 150 mVpp, so a filter that meets that row has its 1% point above it. A first set of amplitudes from 100 to 300 mVpp reached into the THD floor of about 0.55% below the knee, where THD follows no single power law. On the sizing of commit ade13b2 its fit put the 1% point at 148.8 mVpp against 182.2 mVpp from the bisection below, 1.76 dB off.

`tests/dr_bisect.py` checks the fit, and `make dr-check` runs it. It turns the bench's amplitude loop into a bisection of eight steps on log amplitude between 50 mVpp and 1 Vpp, in the same ngspice start, with the same THD measurement. At tt, 1.2 V and 27 C it gave this on the sizing of commit cbb77b5.

| figure | value |
|---|---|
| THD at 150, 180, 215 and 260 mVpp | 0.700%, 1.114%, 2.493% and 5.322% |
| 1% point of the fit | 168.8 mVpp |
| 1% point of the bisection | 175.9 mVpp |
| distance | -0.36 dB |
| input-referred noise | 213.4 uVrms |
| dr_db | 48.93 dB |

The stretch row dynamic_range (at least 52 dB) is missed at every corner of that signoff run, from 48.63 dB at passives_high to 49.25 dB. The noise figure of the dr bench agrees with the linear bench's 213.4 uVrms at the same point. A stand-in with a known cubic term (c3 = 3) is checked against the hand value of its 1% point and noise in `tests/test_thd_dr.py`.

## Monte Carlo

`make mc KIT=sky130 RUNS=200` runs `gold_tile/checks/mc.py`. Mismatch is turned on by the `tt_mm` section of the combined sky130 library, which sets `MC_MM_SWITCH=1` so that the `AGAUSS` terms are drawn, in each transistor's threshold and in each MIM unit's area capacitance. The draws happen while ngspice reads the netlist, so each run sets `.options seed=N` in its deck, with N from 1001 up. Each run is one ngspice start on one thread, and two workers run side by side in their own folders under `build/mc`.

`make mc KIT=sky130 RUNS=200` on the sizing of commit cbb77b5 took 14 minutes on a shared machine and gave this.

| figure | value |
|---|---|
| mean fc | 101.04 Hz |
| sigma fc | 8.19 Hz |
| sigma over mean | 8.1% |
| least and greatest fc | 76.7 and 122.5 Hz |

The 30 samples of the stretch row fc_sigma in the signoff run of the same commit gave 8.6% sigma over mean, which agrees within the spread expected of 30 samples. Both are above the row's 6%. The summary arithmetic is tested on unequal values in both orders, and a run with three fixed seeds on a stand-in (`tests/cases/lpf2_standin.spice`) must give three different fc and repeat the first two with a single worker.

## Spec faults

Each fault is a patch in `tests/faults/` and a `[[fault]]` of `signoff/lpf2-sky130.toml` against `spec:fc`. The hand sizing probes the transconductor as the templates draw it and sizes the capacitors from the Gm it measures. A defect inside the templates is therefore sized around, and only a defect written after the sizing reaches the filter as a fault.

| fault | planted in | tt, 27 C | passives_high, 0 C | passives_low, 70 C |
|---|---|---|---|---|
| none | | 98.3 Hz | 85.1 Hz | 115.1 Hz |
| cap_unit_dropped | the top template, C2 one of 7 units short | 112.7 Hz | 97.9 Hz | 131.5 Hz |
| degeneration | the sizing, both halves at half their sized width once the capacitors are chosen | 56.9 Hz | 48.3 Hz | 68.3 Hz |
| bias_ratio | the transconductor template, each tail two units | 98.1 Hz | 84.6 Hz | 115.1 Hz |

These are fc_hz of the linear bench on the sizing of commit cbb77b5, from ngspice runs through `gold_tile.spice` on a patched copy of the project, each built with `gold-tile block lpf2 --kit sky130 --fc 100`. Dropping one of seven C2 units moves fc by +14.7% at tt, against +14.3% by hand from the MIM share of C2 (1.475 of 1.685 pF). Halving the degeneration's W/L halves its conductance ratio to the pair from 0.95 to 0.47, which divides Gm by 1.51 and fc by as much by hand (-34%). The simulated fall is 42%. Doubling the length instead would leave the kit's model bins (28.5 um), and ngspice stops on the netlist, which catches nothing.

bias_ratio is a listed miss. Doubled tails raise the pair's gm, the sizing measures it, restores the degeneration ratio through the degeneration's length, and sizes the capacitors for the Gm it finds (0.88 nS against 0.67 nS, so C1 4 units and C2 9 units). fc stays at 98.1 Hz at tt, DC gain, supply current and noise stay inside their limits at the three points above, and the input-referred noise even falls from 214 to 188 uVrms. The other rows were not run on this fault.

Signoff cannot judge any of the three yet. The fc row already fails on the schematic without a fault, at passives_low 70 C and passives_high 0 C, so no fault can turn it from passing to failing. The three stay on the open list until the capacitor study brings fc inside at every point.
