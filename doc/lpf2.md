# lpf2 on sky130

lpf2 is our second order Butterworth Gm-C low-pass filter at 100 Hz for 1.2 V, after the Transconductor II filter of the thesis on low voltage, low power continuous time filters (Sections 2.2 to 2.4). It is fully differential, runs every device in weak inversion at well under a nanoampere, and draws about 8 nA with its bias. So far it exists as a sized schematic on sky130. `gold-tile block lpf2 --kit sky130 --fc 100` sizes it and writes the netlist and a sizing report, and `signoff/lpf2-sky130.toml` holds that schematic to every row of the specification. No layout is drawn yet.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output (node 2), common mode held at vcm |
| vcm | input | common-mode reference, vdd/2 in the benches |
| ibias | input | PTAT bias current into the pin, 5 nA at 27 C |

Inside, node 1 is the net pair n1p and n1n, and node 2 is the outputs, so benches can probe both (`v(xdut.n1p)`).

## Circuit

### The biquad

Four equal transconductors and two floating capacitors make the biquad of Section 2.2 of the thesis (Figure 2.6).

```
             +--------------------- Gm4 <-------------------+
             |  (inputs outn, outp: feeds the output back)  |
             v                                              |
 inp, inn --Gm1--> node 1 (n1p, n1n) ----Gm3----> node 2 (outp, outn)
                   |   C1 floating   |            |   C2 floating
                   +--- Gm2 <--------+            |   0.2 pF to vss on each output in the benches
                   (inputs n1n, n1p: a resistor 1/Gm)
```

With equal Gm the response is H(s) = 1 / (s^2 C1 C2 / Gm^2 + s C2 / Gm + 1), so C2 = 2 C1 gives Q = 0.707 and fc = Gm / (2 pi sqrt(2) C1). At DC the gain is Gm1 / Gm4, which is why Gm1 and Gm4 must match. Gm1, Gm2 and Gm4 share node 1 and its common-mode feedback (CMFB1), and Gm3 has node 2 with CMFB2. C1 and C2 are arrays of equal sky130_fd_pr__cap_mim_m3_1 units, one instance a unit, with alternate units turned plate for plate.

### Transconductor

```
  vdd --+----------------+-----------------------+----------------+-------------+
        |                |                       |                |             |
   MA (diode, da)    OA (gate da)           OB (gate db)     MB (diode, db)   RS (gate pb)
        |                |                       |                |             |
        da            outp ---+         +---- outn                db            vg <--+
        |                     |         |                         |             |     |
  inp - PA                KA (gate cm)  KB (gate cm)              PB - inn      R (diode)
        |                     |         |                         |             |
        sa -- DA --+-- DB -- sb         |                         |             cs --- FA (gate inp, drain vdd)
        |    (gates vg)       |         |                         |             |  --- FB (gate inn, drain vdd)
   TA (gate nb)          TB (gate nb)   |                         |        FKA, FKB (gate nb)
        |                     |         |                         |             |
  vss --+---------------------+---------+-------------------------+-------------+
```

The input pair PA and PB (nfet_01v8_lvt) sits on split tails TA and TB, and the degeneration DA and DB (two nfet_01v8_lvt halves in series, in sub-threshold triode) joins the two sources. No DC current crosses the degeneration, so it costs no headroom. The pair's drain currents go through the PMOS mirrors MA to OA and MB to OB to the outputs, and the sinks KA and KB under the CMFB close the outputs. Every mirror, tail and sink is a composite (self-cascode) device, as in Section 2.3 of the thesis: an upper device of larger W/L over a lower one (four times for NMOS, twenty and thirty-two times over the stacked PMOS), which raises the output resistance by the upper device's gain without a cascode bias. The output conductance came out at 6.4 pS against a Gm of 0.67 nS, so the DC gain sits at -0.04 dB.

The degeneration gate vg is derived from this transconductor's own input common mode. The follower pair FA and FB takes the two inputs, so their common source cs follows the input common mode, and the replica diode R, fed one unit of current by RS, stands on cs. The degeneration then sees exactly the gate drive of the replica, whatever the input common mode, and its conductance relative to the pair is a ratio of sizes. We measured Gm at the input common mode 30 mV above and below vcm within 0.13% of its value at vcm (benches/gm.sp at tt). A replica biased apart would move Gm1 against Gm4 with any common-mode error, as the second review showed.

The follower has a second use. Its common source rises with the differential input (it follows the larger input), which widens the degeneration just as the pair begins to compress. The first version put the replica on the mid-point of the degeneration instead, and since that node follows the lower source, the degeneration compressed too and Gm fell by 1% within 17 mV. With the follower and a degeneration ratio near 1, Gm first rises a few percent and does not fall 1% below its value at zero before 73 mV, and a transient at 150 mVpp and 10 Hz gave 0.71% THD at tt where the first version gave 1.25%.

### Common-mode feedback

```
  vdd --- TCA (gate pb) --- sa      vdd --- TCB (gate pb) --- sb
          PA (gate outp) : sa -> vss          PB (gate outn) : sb -> vss
          RA (gate vcm)  : sa -> cm           RB (gate vcm)  : sb -> cm
  cm --- K (composite diode) --- vss,  and cm drives the sinks KA, KB of each transconductor on the node
```

Each CMFB has two PMOS pairs (pfet_01v8_lvt) that compare outp and outn with vcm. The vcm halves feed the composite diode K, whose gate cm drives the sinks of the node (six sinks for node 1, two for node 2) one unit each. The loop has only the one inner node cm. When the outputs sit low, as at power-up, the output side of each pair takes the whole tail and K receives nothing, so the sinks of node 1 are cut to nearly zero and Gm1 alone lifts node 1 from ground (the second review's case 2). A transient from vdd = 0 with both nodes discharged settled both nodes within 1.6 mV (tt), 1.7 mV (ff, 70 C) and 1.7 mV (ss, 0 C) of vcm after 0.1 s. That deck was our own check and is not the thd bench, which comes in part 2.

### Bias

ibias enters a diode of eight composite NMOS units. One of its units feeds a PMOS diode of eight units (pb), and one PMOS unit feeds one NMOS unit (nb). Every tail, follower sink, replica source and CMFB tail is then one unit from nb or pb, at ibias / 64, which is 78 pA at 27 C, and each sink mirror's diode receives one unit at balance. The division in two steps keeps the bias at 19 units where a single diode would need 64. With a PTAT ibias the pair's gm and the degeneration's conductance both follow I / UT, so Gm holds over temperature up to the slope factor of nfet_01v8_lvt.

## Sizing

`gold_tile/blocks/lpf2/sizing.py` turns the kit, fc and ibias into every size and the capacitor units. The device shapes come from the kit module, and the sizing chooses the current, the degeneration length and the capacitors. It runs ngspice on a probe deck that holds the whole filter, for the operating point and the node capacitances, and one transconductor alone, for its Gm, its phase at 100 Hz and its input noise spectrum from 1 to 100 Hz. It then runs the same deck at ff (1.32 V), fs and sf, all at 70 C, for the two rejections. The numbers below are those of the sized netlist in `build/sky130/lpf2` at commit 5f02d55.

1. Degeneration. Let rho = 2 gd / gms, the degeneration's conductance over half the pair's source transconductance. Then Gm = (gm / 2) rho / (1 + rho). We aim for rho = 1. On an earlier sizing, a transient at tt gave 0.57% THD at 1.0 against 0.92% at 0.75 and 0.78% at 1.25. The probe measures rho at a starting length and scales the length by rho, since the conductance follows W/L. This run gives gm = 2.760 nS, gms = 3.285 nS and gd = 1.554 nS at 78 pA a side, so rho = 0.946 with DA and DB at 4/14.12 um and Gm = 0.671 nS.
2. Current. The transconductor's input noise density splits into a white part, which scales as 1/I at a fixed Gm per current, and a 1/f part, which does not. The filter's input noise is the integral from 1 to 100 Hz of S(f) (4 + f^2 / (2 fc^2)), because Gm1, Gm2 and Gm4 refer to the input with gain 1 and Gm3 with abs(1 + j f / (sqrt(2) fc)) (the review's finding 5). The sizing takes the least current whose noise at 70 C stays under 80% of the 300 uVrms row, which is ibias / 64 (ibias / 80 would give about 250 uVrms). The 80% leaves room for the 25% that we allow between the hand figure and `.noise`.
3. Capacitors. C1 = Gm / (2 pi sqrt(2) fc) less node 1's own capacitance, and C2 = 2 C1 less node 2's, which includes half the 0.2 pF load of each output. Each node's own capacitance is half the sum, on one side, of the output drains and of the gates of the pairs, followers and CMFB sense devices that it drives. A MIM unit of side s is ca (s + dw)^2, with ca = 2.0 fF/um2 and dw = 0.15 um read from the kit's parameter files. The sizing picks the unit side (5 to 15 um) and counts that put Q nearest 0.707, and then moves the target fc until the two passive corners (ca and dw at low and high) lie evenly about 100 Hz. This run gives units of 10.115 um (211 fF), C1 of 3 units plus 0.218 pF of devices (0.850 pF) and C2 of 7 units plus 0.210 pF (1.685 pF), so Q = 0.710 and 1023 um2 of MIM.
4. fc. The -3 dB point is found from H(s) with each Gm given one pole, taken from the lone transconductor's phase at 100 Hz (1.28 kHz, mostly the PMOS mirror's gate capacitance). That gives 99.0 Hz at tt, and 112.5 and 87.6 Hz at the passive corners.
5. Supply current. ibias (1 + 1/8) + I (1 + 4 x 6 + 2 x 2) = 7.89 nA, for the bias, six units a transconductor (two tails, the follower and replica, two outputs) and two units a CMFB.
6. Rejections. Every diode must sit at 4 UT or more at ff (1.32 V) and 70 C, and no gate may leak more than 1% of its branch there. We run both rules at fs and sf too, because this kit's pfet_01v8_lvt is fastest at fs: a sizing that passed at ff had its PMOS diodes at 2.5 UT at fs and 70 C, and fc rose by 10% there. The least diode is now the transconductor mirror at 4.21 UT (fs, 70 C). The pfet_01v8_lvt diodes set this floor, which is why the PMOS composites stack five (mirrors) or eight (bias sources) lower devices of 0.42/20 um, the longest the model accepts. The kit's models carry no gate current for these devices, so the leakage rule finds 0. Both rules have unit tests with a case just past and just inside each limit.

The 1/f noise is 1.54% of the input noise power over the band, and the PMOS mirrors' 1/f noise is 0.37% of one transconductor's output noise power, so the mirrors need no more area for noise. The NMOS shapes are four times the area that the noise needs, and the longer PMOS stacks grew with them. At 30 mismatch samples the DC gain went from -1.61 to +2.25 dB (17 samples outside) at the first sizes to -1.41 to +0.77 dB (4 outside, 0.54 dB sigma) now. Wider mirrors would narrow it further, but their gate capacitance sets the pole of each Gm. With four times the mirror area, and before the sizing counted that pole, fc at tt rose to 112 Hz.

| device | W/L (um) |
|---|---|
| NMOS unit, lower and upper | 2/16, 2/4 |
| PMOS unit, eight lower in series and upper | 0.42/20, 0.42/5 |
| PMOS mirror, five lower in series and upper | 0.42/20, 0.42/5 |
| input pair | 8/8 |
| follower | 4/8 |
| replica | 4/16 |
| degeneration half | 4/14.12 |
| CMFB sense | 1/2 |

## Predicted and simulated at tt

The simulated figures come from the signoff run of lpf2-sky130 on the schematic at commit 5f02d55 (linear bench, tt, 1.2 V, 27 C), and Gm from benches/gm.sp run alone on the same netlist.

| figure | sizing | ngspice | difference |
|---|---|---|---|
| fc | 99.0 Hz | 98.4 Hz | -0.6% |
| input-referred noise, 1 to 100 Hz | 209.2 uVrms | 213.4 uVrms | +2.0% |
| supply current | 7.89 nA | 8.07 nA | +2.3% |
| Gm | 0.671 nS | 0.668 nS | -0.4% |

Before the follower gates were counted in the node capacitances, the fc prediction was 3% high. Without the pole of each Gm it would be 9% low (89.6 Hz), so the pole matters. `tests/test_lpf2_sizing.py` holds each of these within its bound (fc and Gm 5%, noise 25%, current 10%).

## Every row over the 21 points

The same signoff run (21 points: seven corners at 0, 27 and 70 C) gave these figures on the schematic. It ends SIGNOFF OPEN, with the layout items of every row pending because no layout exists, and the two schematic items that miss pending with their figures.

| row | limit | tt, 27 C | worst | where |
|---|---|---|---|---|
| fc | 88 to 112 Hz | 98.4 Hz | 85.1 Hz (115.1 Hz at the top) | passives_high 0 C (passives_low 70 C) |
| dc_gain | -1 to +0.5 dB | -0.043 dB | -0.046 dB | ss 0 C |
| atten_1k | at least 35 dB | 44.7 dB | 42.1 dB | passives_low 70 C |
| supply_current | at most 250 nA | 8.07 nA | 9.34 nA | fs 70 C |
| noise | at most 300 uVrms | 213.4 uVrms | 236.4 uVrms | fs 70 C |
| dc_gain_cm_offset | -1 to +0.5 dB | -0.053 and -0.033 dB | -0.059 dB | ss 0 C, -30 mV |
| dc_gain_mismatch | -1 to +0.5 dB, 30 samples | | -1.41 dB (+0.77 dB at the top), 4 outside | tt samples 6 and 21 |
| fc_sigma (stretch) | at most 0.06 | | 0.086 | tt, 30 samples |
| psrr (stretch) | at least 40 dB, 30 samples | | 67.9 dB | tt sample 7 |
| thd, startup, dynamic_range, area | | not measured | | |

fc misses at the passive corners only (85.1 and 87.0 Hz at passives_high 0 and 27 C, 112.1 and 115.1 Hz at passives_low 27 and 70 C). Away from them it spans 93.4 Hz (ss, 0 C) to 103.3 Hz (ff, 70 C), and the MIM units alone move it by the -12.7% and +13.6% of the review's finding 1. The devices' part of C1 (26%) and C2 (12%) does not move with the MIM corner, which narrows the spread a little, but 4 of the 21 points stay outside. We have left it there on purpose, since part 2's capacitor study chooses between MIM, grounded nfet_01v8_lvt gate capacitance and a mix. The capacitor option is one kit entry (`LPF2["cap"]`) that the sizing reads.

The DC gain with mismatch misses at 4 of 30 samples. It is Gm1 / Gm4, and each Gm rests on the threshold match of its own degeneration chain (pair, follower, replica and both halves) and of its mirrors and unit currents. By Pelgrom scaling the spread needs about seven times the present device area to come down to the 0.2 dB sigma that the row needs over 30 samples. The four transconductors, which now hold 3,400 um2 of gate, would then take about 25,000 um2 of the 40,000 um2 that the area row allows, and the mirror pole would fall with them. fc_sigma has the same cause.

thd, startup and dynamic_range wait for the thd and dr benches of part 2, and area waits for the layout. The transient checks quoted above gave THD of 0.71% (tt, 27 C), 0.63% (ff, 70 C) and 0.84% (ss, 0 C) at 150 mVpp and 10 Hz on the same netlist.

On the symmetric schematic the gain from the supply to the differential output is nearly zero, and the linear deck adds 1e-30 to its magnitude before `db()`. Every one of the 93 runs of the signoff run printed a finite psrr_db, from 67.9 dB with mismatch to 177.7 dB without.

## Rules that the design keeps

- Each transconductor's degeneration gate is derived from that transconductor's own input common mode (here through its follower pair), never from a replica biased apart. In weak inversion the degeneration's conductance relative to the pair moves as exp(-dVcm / (n UT)), so a few millivolts of common-mode error would move Gm1 against Gm4 and the DC gain with them.
- The linear bench also runs with mismatch samples and with the input common mode 30 mV off vcm, and dc_gain and fc must hold there too.
- The CMFB of node 1 can cut that node's sinks well below one transconductor's current, so that Gm1 alone lifts node 1 from ground at power-up.
- The THD transient starts from vdd = 0 with both nodes discharged, and fails unless both nodes settle at vcm before the measured periods.
- No ideal element sits in the block, and no subcircuit of our own carries m=. Every unit is its own instance.
