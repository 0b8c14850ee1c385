# lpf2 transient benches, dynamic range and Monte Carlo

The thd and dr benches drive lpf2 as the linear bench does. The bias comes from an ideal PTAT source fed from the bench's vdd (5 nA at 27 C), vcm is vdd/2, the input is a differential source about vcm, and each output carries 0.2 pF. The thd transient limits its step to 1/500 of the 10 Hz period and the dr transients to 1/250, and the benches print `name = value` lines for signoff.

Every figure of the present design below comes from one of these runs, all on the netlist of commit 25fc4f9.

| run | commit | figures |
|---|---|---|
| `signoff run signoff/lpf2-sky130.toml` | a00aab7 (same netlist) | thd, startup, dynamic_range, fc_sigma and noise rows, the three spec faults |
| `make dr-check` | 25fc4f9, and f797b80 with the present dr deck | the dr fit against the bisection |
| `make mc KIT=sky130 RUNS=200` | 25fc4f9 | the Monte Carlo summary |
| `make mc KIT=sg13g2 RUNS=200` | 624ae62 | the Monte Carlo summary of lpf2 on ihp-sg13g2 |
| `python3 -m pytest tests/test_startup.py` | 25fc4f9 | the startup case |
| `make capstudy KIT=sky130` | 25fc4f9 | the step of one C2 unit and the high-side margin |
| `make bench-check` | 52cfe92 (same netlist) | the present thd and dr decks against their reference copies, and their CPU time |
| the startup case's decks at 0, 27 and 70 C | 52cfe92 (same netlist) | the startup case at 70 C |

Figures of earlier designs appear only where they explain a choice, and each names its commit.

## thd bench

`benches/thd.sp` powers lpf2 up from 0 V with every node discharged (`uic`, so the run starts from zero volts everywhere and not from an operating point). One transient gives both figures.

| time | what happens |
|---|---|
| 0 to 10 ns | vdd steps from 0 V to a twentieth of the corner's supply |
| 10 ns to 10 ms | vdd ramps on to the corner's supply, vcm follows at vdd/2 |
| 10 to 110 ms | one period of 10 Hz settles with both inputs at vcm |
| 110 ms | `startup_cm_error_mv`, the larger distance of node 1's and node 2's common mode from vcm |
| 110 to 510 ms | four periods of 150 mVpp differential at 10 Hz |
| 210 to 510 ms | Fourier sums of the differential output over three whole periods, harmonics 2 to 9, give `thd_pct` |

The first signal period is left out of the sums because it carries the filter's response to the sine's onset. Only abstol is tightened (to 1e-15 A, for currents of the order of 0.1 nA). When the bench was settled at commit cbb77b5, a reltol of 1e-4 or a vntol of 1e-7 shrank the time step to picoseconds while the supply was within millivolts of 0 V, and a run of the stacked-composite netlist then took hours. On that earlier sizing the bench with the default reltol and the dr bench with reltol 1e-4 both printed 0.7001% at 150 mVpp, tt and 27 C. That comparison has not been repeated on the present design.

The ramp takes a tenth of a period on purpose. When the bench was written (commit 557589d), a 1 ms ramp lifted node 1 through the output devices' capacitance faster than the sinks could hold it down, so a filter that latches at ground still passed. The first 10 ns are a step to vdd/20 (54 to 66 mV), far below every threshold, and the ramp goes on from there. A ramp from exactly 0 V spent two thirds of the run's CPU time (23.6 of 35.2 s at tt and 27 C) in steps of tens of nanoseconds while vdd was still under 10 mV, with about 25 Newton iterations a time point. The startup case below still latches with the step, and the comparison shows the same startup figure at every point.

Both rows are met on the schematic at all 21 points of the signoff run. thd is measured without mismatch. On sky130, with mismatch samples, thd at 150 mVpp goes over 1% in some samples at tt and at passives_high 0 C.

| row | limit | tt, 27 C | least | greatest |
|---|---|---|---|---|
| thd | at most 1% | 0.566% | 0.419% (sf, 70 C) | 0.857% (sf, 0 C) |
| startup | at most 20 mV | 2.24 mV | 1.75 mV (sf, 70 C) | 3.21 mV (fs, 70 C) |

Those figures come from the signoff run at commit a00aab7, with the decks that are now the reference copies. The signoff run of a fresh clone at commit fdfbb1d, with the present decks, gave the same least and greatest figures to the digits shown, and 0.565% and 2.24 mV at tt and 27 C.

## Cost of the transient benches and their reference copies

The thd and dr decks of commit 948de02 are kept as reference copies (`tests/cases/thd_reference.sp` and `tests/cases/dr_reference.sp`). They differ from the present decks only in their step control and length.

| bench | reference deck | present deck |
|---|---|---|
| thd | ramp from 0 V, 2,000 points a period, five periods after the ramp, Fourier over the last three | step to vdd/20 before the same ramp, 500 points a period, the same five periods and Fourier sums |
| dr | 2,000 points a period, three periods an amplitude, Fourier over the last two | 250 points a period, two periods an amplitude, Fourier over the second |

Every corner, temperature, amplitude and row stays as it was. `make bench-check` (`gold_tile/checks/benchcheck.py`) runs both decks on the same netlist at the 21 points of thd and startup and at the seven corners of dr, with the models as signoff includes them, and holds each figure of the present deck to the reference: thd_pct within 3% of its value or 0.005 percentage points, whichever is larger, startup_cm_error_mv within 0.5 mV and dr_db within 0.2 dB. It also fails when the verdict of a row differs at any point, and on a figure that is missing or not a finite number. It prints the worst difference of each figure, with its point, and the CPU time of each deck's ngspice processes.

The full comparison at commit 52cfe92, on the netlist of `make blocks-sky130` (six workers on six cores):

| figure | tolerance at the worst point | worst difference | at | reference | present |
|---|---|---|---|---|---|
| thd_pct | 0.0126 | -0.00035 | sf, 70 C | 0.41873% | 0.41837% |
| startup_cm_error_mv | 0.5 mV | +0.0011 mV | ss, 70 C | 2.2627 mV | 2.2638 mV |
| dr_db | 0.2 dB | +0.0017 dB | fs | 55.616 dB | 55.618 dB |

| bench | runs | CPU, reference deck | CPU, present deck | present over reference |
|---|---|---|---|---|
| thd | 21 | 1,211 s | 144 s | 0.118 |
| dr | 7 | 234 s | 37 s | 0.158 |

Every figure was within its tolerance and every verdict the same, so no point keeps the reference's step control. pytest runs the same comparison at tt and 27 C on the behavioural stand-in of lpf2 (`tests/cases/lpf2_standin.spice`, in `tests/test_benchcheck.py`), about 3 s of CPU. Until commit 741e014 it ran on the session's sized netlist, where its four decks took 97 s with two workers, and pytest then took 8.9 core-minutes on two cores against its 6; the sized netlist is now compared only by `make bench-check`, outside CI. The same file has short tests of the comparison itself: a case just inside and just past each tolerance in both directions, the absolute floor of a small THD, a verdict that differs within the tolerance, the worst point named with unequal differences in both orders, and a missing, infinite, not-a-number or text figure, each of which must fail.

## One point on the extracted block

Before lpf2-sky130 moves to the layout, one thd point of the routed block was timed on its rc extraction, with a scratch configuration that is lpf2-sky130.toml with the block's GDS as its layout and `parasitics = "rc"` (the layout of commit d8eba96). Signoff's extraction of the block holds 37,548 resistors, 3,977 capacitors and 520 devices, against about 200 nodes of the schematic. Each run was `signoff sim CONFIG thd --corner tt --at temp=27`, on one otherwise idle core.

| netlist | solver | CPU of the call | thd_pct | startup_cm_error_mv |
|---|---|---|---|---|
| schematic | ngspice's sparse solver | 7.3 s | 0.5681% | 2.297 mV |
| schematic | KLU (tried, not kept) | 7.4 s | 0.5681% | 2.298 mV |
| rc-extracted block | ngspice's sparse solver | 839 s | 0.6391% | 2.467 mV |
| rc-extracted block | KLU (tried, not kept) | 177 s | 0.6395% | 2.465 mV |

The call's CPU includes the extraction, which took about 80 s: ngspice alone on the extracted deck with KLU took 99 s. The extraction raises THD at this point by 0.07 percentage points and leaves the startup figure within 0.2 mV.

With the sparse solver the 21 thd runs alone would take about 21 x 760 s, some 270 core-minutes, far past lpf2-sky130's 45. The seven dr runs took 123 s on the schematic at c21d188, and if they slow down a hundredfold on the extraction as the thd run did, they would take about 200 core-minutes more. The projection for lpf2-sky130 on the extracted block therefore passes its 45 core-minutes by far, and its cost has to be cut before the whole extracted run goes into CI.

ngspice's KLU solver was tried as that cut in the thd deck (`.options klu rshunt=1e15`). KLU alone stopped at the start of the power-up ramp with a time step too small at a behavioural source, and a shunt of 1e15 ohm from every node to ground, seven orders above the filter's highest node impedance, let it through. On the extracted block it took the call to 177 s, 99 s of it ngspice, with the figures in the table above. On sky130's schematic `make bench-check` at commit d8eba96 held the deck with KLU to its reference copy at every point (worst differences -0.00032 percentage points of thd_pct at sf and 70 C, +0.0023 mV of startup_cm_error_mv at passives_high and 0 C, every verdict the same). But the same deck serves lpf2-sg13g2, and in the fresh clone's CI run at commit 969cf87 its thd run at ss and 27 C stopped with a time step too small at the bias node, so the deck went back to the sparse solver, and both configurations run as before. The dr deck could not take KLU in any case, because ngspice runs no noise analysis under it. Even with KLU the 21 extracted thd runs would take about 35 core-minutes, so the next step needs a cut on the dr deck too (its noise run apart from its transients, for example) and the linear deck's cost measured on the extraction.

## Checks of the Fourier step

The Fourier step is checked against a stand-in whose differential output is vd + c2 vd^2 + c3 vd^3 (`tests/cases/lpf2_cubic.spice`). `tests/test_thd_dr.py` holds the bench's thd_pct within 0.1% of the hand value for c2 = 0.1 and c3 = 2 at 75 mV peak (0.4648%). The same stand-in holds node 1 and node 2 off vcm by set amounts, so the startup figure is checked with the worse node first one way and then the other.

## Startup case

The second review's case 2 says that a CMFB which can only halve node 1's sinks leaves the filter latched at ground after power-up. `tests/faults/cmfb_half_sinks.patch` plants that defect in a copy of the templates. It feeds a fixed unit current into node 1's sink gate and adds a second diode there, so the sinks keep their nominal current in balance but cannot fall below half of it. `tests/test_startup.py` renders the patched netlist from the clean sizing and runs the thd bench at tt, 0 C and 27 C. The clean power-up is the startup row above.

At commit 25fc4f9 the patched filter stays latched at 0 C and at 27 C. Its common-mode error at the end of the settling period is above the row's limit there, so the startup row would fail, and both tests pass. At commit 52cfe92 the case ran at 70 C too, with the present and the reference thd deck on the same patched netlist. Both decks gave the same figures: 573.9 mV at 0 C, 569.6 mV at 27 C and 2.04 mV at 70 C. At 70 C the planted filter leaves the latch by itself, so the startup row cannot see this defect at that temperature. `test_half_sinks_stay_latched_at_70c` is kept as a listed miss (a strict expected failure).

On the earlier sizing of commit cbb77b5 (separate mirrors, branch current ibias/64) the patched filter latched only at 0 C (567.8 mV). At 27 C (2.60 mV) and 70 C (2.98 mV) Gm3 passed a few pA into the outputs while node 2's own CMFB had cut its sinks, so the outputs crept up until Gm4 turned on and lifted node 1. The 27 C test was then a strict expected failure, and it became a plain test again at commit 25fc4f9.

## dr bench

`benches/dr.sp` runs the noise analysis of the linear bench (input-referred, 1 to 100 Hz) and then four transients from the operating point at 150, 180, 215 and 260 mVpp. Each runs two periods at 250 points a period and takes THD from the second. A straight line of log THD against log amplitude through the four points gives the amplitude of 1% THD, and

    dr_db = 20 log10(vpp_1pct / (2 sqrt(2)) / irn)

The lowest amplitude is the thd row's 150 mVpp, so a filter that meets that row has its 1% point above it. A first set of amplitudes from 100 to 300 mVpp reached into the THD floor below the knee, where THD follows no single power law. On the sizing of commit ade13b2 that fit put the 1% point at 148.8 mVpp against 182.2 mVpp from the bisection below, 1.76 dB off, and the amplitudes were moved up.

`tests/dr_bisect.py` checks the fit, and `make dr-check` runs it. It turns the bench's amplitude loop into a bisection of eight steps on log amplitude between 50 mVpp and 1 Vpp, in the same ngspice start, with the same THD measurement. Eight steps resolve about 0.1 dB. The figures below came out the same to the digits shown with the dr deck of commit 25fc4f9, now the reference copy, and with the present deck at commit f797b80.

| figure, tt, 1.2 V, 27 C | value |
|---|---|
| 1% point of the fit | 170.8 mVpp |
| 1% point of the bisection | 171.8 mVpp |
| distance | -0.05 dB |
| dr_db | 55.65 dB |

Worked back through the formula, 170.8 mVpp and 55.65 dB give 99.6 uVrms, the linear bench's noise at tt and 27 C in the signoff run (99.64 uVrms). The stretch row dynamic_range (at least 52 dB) is met at all seven corners of the signoff run, from 55.50 dB at passives_high to 55.79 dB at passives_low, with 55.65 dB at tt. A stand-in with a known cubic term (c3 = 3) is checked against the hand value of its 1% point and noise in `tests/test_thd_dr.py`.

## Monte Carlo

`make mc KIT=sky130 RUNS=200` runs `gold_tile/checks/mc.py`. Mismatch is turned on by the `tt_mm` section of the combined sky130 library, which sets `MC_MM_SWITCH=1` so that the `AGAUSS` terms are drawn, in each transistor's threshold and in each MIM unit's area capacitance. The draws happen while ngspice reads the netlist, so each run sets `.options seed=N` in its deck, with N from 1001 up. Each run is one ngspice start on one thread, and two workers run side by side in their own folders under `build/mc`.

The 200 runs (seeds 1001 to 1200, tt) took 507 s and gave this.

| figure | value |
|---|---|
| mean fc | 100.10 Hz |
| sigma fc | 4.16 Hz |
| sigma over mean | 4.15% |
| least and greatest fc | 88.88 and 112.02 Hz |

The 30 samples of the stretch row fc_sigma in the signoff run gave 4.22% sigma over mean, which agrees with the 200 runs. Both are under the row's 6%. The greatest run lies 0.02 Hz above the 112 Hz of the fc row. That row is judged at the 21 points without mismatch, and only fc_sigma judges the spread, so no row is broken, but mismatch alone spans nearly the whole window at tt. The summary arithmetic is tested on unequal values in both orders, and a run with three fixed seeds on a stand-in (`tests/cases/lpf2_standin.spice`) must give three different fc and repeat the first two with a single worker.

`make mc KIT=sg13g2 RUNS=200` draws from the `_mismatch` sections of ihp-sg13g2's MOS libraries and from `cap_typ_mismatch`, which draw each transistor's threshold, mobility factor, W and L and each cmim unit's capacitance (a sigma of 1% over the square root of its area in um2, 0.05% for the 21.1 um unit). Its 200 runs (seeds 1001 to 1200, tt, commit 624ae62) took 704 s with two workers while other simulations shared the machine.

| figure | value |
|---|---|
| mean fc | 98.93 Hz |
| sigma fc | 6.91 Hz |
| sigma over mean | 6.99% |
| least and greatest fc | 79.91 and 117.36 Hz |

This is past the 6% of the stretch row fc_sigma. The signoff run's 30 samples read 5.95% and met the row; with 30 samples a sigma is known to about 13% of itself, so the two agree, and the 200 runs are the better estimate. The spread on this kit is a weakness of the design, written in lpf2 on ihp-sg13g2, "Every row over the 21 points".

## Spec faults

Each fault is a patch in `tests/faults/` and a `[[fault]]` of `signoff/lpf2-sky130.toml` that must fail `spec:fc/schematic`, the schematic part of the fc row. The layout part of that row fails without any fault until lpf2 is drawn.

| fault | planted in |
|---|---|
| cap_unit_dropped | the top template, which writes C2 one MIM unit short (7 of its 8) |
| degeneration | the sizing, which writes both degeneration halves at half their sized width once the capacitors are chosen |
| bias_ratio | the written netlist, with two tail units a side in every transconductor, while the sizing's own probe still renders one, so the capacitors stay sized for the intended Gm |

The signoff run caught all three.

| fault | fc over the 21 points | points outside 88 to 112 Hz | worst point |
|---|---|---|---|
| none | 91.24 to 106.49 Hz | 0 | |
| cap_unit_dropped | 97.31 to 112.73 Hz | 1 | 112.73 Hz at passives_low, 70 C |
| degeneration | 58.54 to 68.66 Hz | 21 | 58.54 Hz at passives_high, 0 C |
| bias_ratio | 177.52 to 206.53 Hz | 21 | 206.53 Hz at passives_low, 70 C |

cap_unit_dropped is caught at one point only, 0.73 Hz past the limit. One MIM unit of C2 moves fc by +6.3% at tt and 27 C, against a high-side margin of 5.2% (lpf2 capacitor study on sky130, section Margin and the step of one unit of C2). Wiring that extraction adds to C2 lowers every fc and so widens that margin, and the fault must be judged again on the extracted netlist.

The degeneration fault halves the width because, when it was written (commit 5abd359), twice the length left the kit's model bins and ngspice stopped on the netlist, which catches nothing.

That run ended SIGNOFF FAIL only because the open list still held a row for each of the three faults from the earlier design. Those rows were then removed from the open list.
