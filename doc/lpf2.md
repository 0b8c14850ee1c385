# lpf2 on sky130

lpf2 is our second order Butterworth Gm-C low-pass filter at 100 Hz for 1.2 V, after the Transconductor II filter of the thesis on low voltage, low power continuous time filters (Sections 2.2 to 2.4). It is fully differential, runs every device in weak inversion at a third of a nanoampere a branch, and draws about 16 nA with its bias. So far it exists as a sized schematic on sky130. `gold-tile block lpf2 --kit sky130 --fc 100` sizes it and writes the netlist and a sizing report, and `signoff/lpf2-sky130.toml` holds that schematic to every row of the specification. No layout is drawn yet.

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

Four equal transconductors and two capacitors make the biquad of Section 2.2 of the thesis (Figure 2.6).

```
             +--------------------- Gm4 <-------------------+
             |  (inputs outn, outp: feeds the output back)  |
             v                                              |
 inp, inn --Gm1--> node 1 (n1p, n1n) ----Gm3----> node 2 (outp, outn)
                   |   C1            |            |   C2
                   +--- Gm2 <--------+            |   0.2 pF to vss on each output in the benches
                   (inputs n1n, n1p: a resistor 1/Gm)
```

With equal Gm the response is H(s) = 1 / (s^2 C1 C2 / Gm^2 + s C2 / Gm + 1), so C2 = 2 C1 gives Q = 0.707 and fc = Gm / (2 pi sqrt(2) C1). At DC node 2 draws no current, so node 1 rests where Gm1 and Gm4 cancel and the gain is Gm1 / Gm4. Gm2 and Gm3 do not enter it. Each capacitor is floating sky130_fd_pr__cap_mim_m3_1 units over nfet_01v8_lvt gate units from each net to vss, the option that the capacitor study of lpf2 chose.

Each transconductor is split in two. Its input stage (pair, degeneration, follower and its own current sources) turns the input voltage into two drain currents, and a PMOS mirror stage turns those into the output current. Gm1, Gm2 and Gm4 all drive node 1, so their three input stages sum their drain currents into one mirror stage (xmirror1), and Gm3 has its own (xmirror2). A mismatch in node 1's mirrors then scales Gm1, Gm2 and Gm4 alike and leaves the DC gain alone. Each node has its own common-mode feedback (CMFB1 and CMFB2).

### Transconductor

```
  vdd ---------------------------------+-----------------+
                                       |                 |
                                   RS (gate ps)          |
                                       |                 |
        da (to i1p)    db (to i1n)     vg (DA, DB gates) FA (gate inp), FB (gate inn)
        |              |               |                 |
  inp - PA             PB - inn        R (diode)         |
        |              |               |                 |
        sa -- DA --+-- DB -- sb        cs ---------------+
        |                    |         |
   TA (gate nb)        TB (gate nb)    FKA, FKB (gate nb)
        |                    |         |
  vss --+--------------------+---------+

  vdd --+-----------------+
        |                 |
   MA (diode, i1p)   OA (gate i1p)      MB and OB alike on i1n and n1n
        |                 |
       i1p               n1p
  (da of Gm1, Gm2    KA1, KA2, KA3 (gate cm1)
   and Gm4)               |
                         vss
```

The first sketch shows one input stage, and the second shows one side of node 1's mirror stage. The input pair PA and PB (nfet_01v8_lvt) sits on split tails TA and TB, and the degeneration DA and DB (two nfet_01v8_lvt halves in series, in sub-threshold triode) joins the two sources. No DC current crosses the degeneration, so it costs no headroom. The drains (da and db) go to the mirror stage of their node. There MA and MB take the summed drain currents of the node's input stages, OA and OB copy them to the outputs, and one sink unit a side for each input stage (KA1 to KA3 on node 1) closes the outputs under the CMFB. Every mirror, tail and sink is a composite (self-cascode) device, as in Section 2.3 of the thesis: an upper device of larger W/L over one or more lower devices in series, which raises the output resistance by the upper device's gain without a cascode bias. The output conductance of one transconductor came out at 10.2 pS against a Gm of 2.77 nS, so the DC gain sits at -0.03 dB.

The degeneration gate vg is derived from this transconductor's own input common mode. The follower pair FA and FB takes the two inputs, so their common source cs follows the input common mode, and the replica diode R, fed one unit of current by RS, stands on cs. The degeneration then sees exactly the gate drive of the replica, whatever the input common mode, and its conductance relative to the pair is a ratio of sizes and of the two currents of RS and of FKA and FKB. We measured Gm at the input common mode 30 mV above and below vcm within 0.03% of its value at vcm (benches/gm.sp at tt). A replica biased apart would move Gm1 against Gm4 with any common-mode error, as the second review showed.

The follower has a second use. Its common source rises with the differential input (it follows the larger input), which widens the degeneration just as the pair begins to compress. With a degeneration ratio near 1, Gm does not fall 1% below its value at zero before 66 mV.

### Common-mode feedback

```
  vdd --- TCA (gate pb) --- sa      vdd --- TCB (gate pb) --- sb
          PA (gate outp) : sa -> vss          PB (gate outn) : sb -> vss
          RA (gate vcm)  : sa -> cm           RB (gate vcm)  : sb -> cm
  cm --- K (composite diode) --- vss,  and cm drives the sinks of the node one unit each
```

Each CMFB has two PMOS pairs (pfet_01v8_lvt) that compare outp and outn with vcm. The vcm halves feed the composite diode K, whose gate cm drives the sinks of the node (three a side for node 1, one a side for node 2) one unit each. The loop has only the one inner node cm. When the outputs sit low, as at power-up, the output side of each pair takes the whole tail and K receives nothing, so the sinks of node 1 are cut to nearly zero and Gm1 alone lifts node 1 from ground (the second review's case 2).

### Bias

ibias enters a diode of eight composite NMOS units. One of its units feeds a PMOS diode of two units (pb), and a second unit feeds a diode of two replica source units (ps). One PMOS unit from pb feeds the NMOS diode nb, which is drawn in the shape of the tails. Every tail, follower sink, replica source and CMFB tail is then one device from nb, ps or pb, at ibias / 16, which is 0.31 nA at 27 C, and each sink mirror's diode receives one unit at balance. The tails, follower sinks and replica sources are larger than the bias units, and each mirrors a diode of its own shape, because a mirror between devices of different model bins missed its ratio by 20 to 30% in our first try. With a PTAT ibias the pair's gm and the degeneration's conductance both follow I / UT, so Gm holds over temperature up to the slope factor of nfet_01v8_lvt.

## Sizing

`gold_tile/blocks/lpf2/sizing.py` turns the kit, fc and ibias into every size and the capacitor units. The device shapes come from the kit module, and the sizing chooses the current, the degeneration length and the capacitors. It runs ngspice on a probe deck that holds the whole filter, for the operating point and the node capacitances, and one transconductor alone, for its Gm, its phase at 100 Hz and its input noise spectrum from 1 to 100 Hz. It then runs the same deck at ff, 1.32 V and 70 C for the two rejections. The numbers below are those of the sized netlist in `build/sky130/lpf2` at commit 5031a5a.

1. Degeneration. Let rho = 2 gd / gms, the degeneration's conductance over half the pair's source transconductance. Then Gm = (gm / 2) rho / (1 + rho). We aim for rho = 1, where an earlier sizing gave the least THD. The probe measures rho at a starting length and scales the length by rho, since the conductance follows W/L. This run gives gm = 10.61 nS, gms = 12.65 nS and gd = 6.97 nS at 0.31 nA a side, so rho = 1.10 with DA and DB at 12.5/16.9 um and Gm = 2.78 nS.
2. Current. The transconductor's input noise density splits into a white part, which scales as 1/I at a fixed Gm per current, and a 1/f part, which does not. The filter's input noise is the integral from 1 to 100 Hz of S(f) (4 + f^2 / (2 fc^2)), because Gm1, Gm2 and Gm4 refer to the input with gain 1 and Gm3 with abs(1 + j f / (sqrt(2) fc)). The noise row alone would allow ibias / 64. The large input stages that the DC gain's match needs load node 1, though, and the sizing also keeps the devices' part of C1 under 35%. Since C1 follows Gm and so the current, while the devices' capacitance does not, that bound sets the current at ibias / 16 (the devices then take 30% of C1). It also keeps the pole of each Gm at 2.5 kHz with the larger mirrors.
3. Capacitors. C1 = Gm / (2 pi sqrt(2) fc) less node 1's own capacitance, and C2 = 2 C1 less node 2's, which includes half the 0.2 pF load of each output. Each node's own capacitance is half the sum, on one side, of the output drains and of the gates of the pairs, followers and CMFB sense devices that it drives. The MIM units and the gate units under them are counted as the capacitor study describes, and fc is centred between the two passive corners. This run gives C1 of 4 MIM units of 13.615 um and 2 gate units a side (3.31 pF with 0.98 pF of devices) and C2 of 8 MIM units and 4 gate units a side (6.62 pF with 0.59 pF of devices and load), so Q = 0.707 with 2,224 um2 of MIM over as much gate area.
4. fc. The -3 dB point is found from H(s) with each Gm given one pole, taken from the lone transconductor's phase at 100 Hz (2.5 kHz, mostly the PMOS mirror's gate capacitance). That gives 99.8 Hz at tt, and 106.1 and 93.9 Hz at the passive corners.
5. Supply current. ibias (1 + 2/8) + I (1 + 4 x 6 + 2 x 2) = 15.31 nA, for the bias with its two branches, six units a transconductor (two tails, two follower sinks, two outputs) and two units a CMFB.
6. Rejections. Every diode must sit at 4 UT or more at ff, 1.32 V and 70 C, and no gate may leak more than 1% of its branch there. The least diode is now the NMOS reference nb at 5.98 UT. The kit's models carry no gate current for these devices, so the leakage rule finds 0 at ff and 70 C. Both rules have unit tests with a case just past and just inside each limit.

The 1/f noise is 1.9% of the input noise power over the band, and the PMOS mirrors' 1/f noise is 0.95% of one transconductor's output noise power.

| device | W/L (um) |
|---|---|
| NMOS unit (bias, sinks, CMFB diodes), lower and upper | 2/16, 2/4 |
| PMOS unit (bias, CMFB tails), four lower in series and upper | 0.84/20, 0.84/5 |
| tail and follower sink (and nb), two lower in series and upper | 8/20, 8/10 |
| replica source (and ps), eight lower in series and upper | 4/20, 4/10 |
| PMOS mirror of node 2, four lower in series and upper | 0.84/20, 0.84/10 |
| PMOS mirror of node 1, the same three times as wide | 2.52/20, 2.52/10 |
| input pair | 14/14 |
| follower | 14/14 |
| replica | 28/20 |
| degeneration half | 12.5/16.895 |
| CMFB sense | 1/2 |

## DC gain over mismatch

The row dc_gain_mismatch holds the DC gain of 30 mismatch samples at tt within -1 to +0.5 dB. Before this change the schematic gave -2.09 to +1.17 dB, 10 samples outside, with a sigma of 0.81 dB about a mean of -0.43 dB (`signoff sim` of the linear bench with 30 samples at commit 855ec9b, the same figures as the signoff run at commit 3865731). We first found which devices set that spread, and then changed the circuit where it mattered.

### Finding the terms

The sky130 models give every lvt device only a threshold mismatch (the delvto term of each model), with a sigma of A / sqrt(W L) where A is 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt (sw_mm_vth0 in the kit's global model parameters). A 2/16 um NMOS unit thus has 0.96 mV and a 0.42/20 um PMOS mirror device 3.76 mV. On a copy of the netlist we put a 0 V source in series with the gate of every device and, in one ngspice run at tt and 27 C, stepped each source in turn to 1 mV and read the DC gain from the linear bench's `.ac` at 0.1 Hz. Each device's change of DC gain times its own threshold sigma is its share of the spread, and the shares add as squares. The sum came to 0.76 dB, against 0.81 dB from the 30 samples above, so the linear picture holds. The table sums the devices of each kind over Gm1 and Gm4. Gm2 and Gm3 do not enter the DC gain, and together with the bias and both CMFB they gave under 0.03 dB.

| devices (Gm1 and Gm4) | threshold sigma of each | DC gain sigma | share of the variance |
|---|---|---|---|
| PMOS mirrors MA, MB, OA, OB | 3.76 mV (lower), 7.51 mV (upper) | 0.57 dB | 56% |
| replica sources RS | 2.66 mV (lower), 5.31 mV (upper) | 0.32 dB | 17% |
| tails TA, TB | 0.96 mV (lower), 1.93 mV (upper) | 0.23 dB | 9% |
| follower sinks FKA, FKB | 0.96 mV (lower), 1.93 mV (upper) | 0.21 dB | 8% |
| replica R | 0.68 mV | 0.14 dB | 3% |
| followers FA, FB | 0.96 mV | 0.14 dB | 3% |
| degeneration DA, DB | 0.73 mV | 0.10 dB | 2% |
| input pair PA, PB | 0.68 mV | 0.10 dB | 2% |
| sinks KA, KB | 0.96 mV (lower), 1.93 mV (upper) | 0.02 dB | under 1% |

Each mirror of a transconductor scaled only its own Gm, and in weak inversion 3.76 mV is 11% of current. The replica source, the tails and the follower sinks came next. In weak inversion the degeneration ratio works out to a ratio of sizes times the current of RS over that of the followers, times exp((Vt of R - Vt of the followers - Vt of the degeneration + Vt of the pair) / (n UT)), while the tail current sets the pair's gm. So every current source of an input stage moves its Gm through its own threshold, whatever its current, and only area shrinks it.

### The change

We made three changes against the largest rows of the table.

- Gm1, Gm2 and Gm4 share one mirror stage on node 1. Its mismatch now moves the three alike, and it dropped out of the DC gain (0.03 dB of the 0.17 dB left).
- The tails, follower sinks and replica sources are single large composites (8/20 um twice over 8/10 um for the NMOS, 4/20 um eight times over 4/10 um for the PMOS), and the bias gets diodes of the same two shapes (nb and ps). We first drew them in other shapes from the old bias units, and the tails then carried 24% too much and the replica sources 31% too little. We then tried square arrays of the bias units, which held every ratio but nearly tripled the device count of the netlist. A transient of the thd deck at tt had not ended after 11 minutes on it, where the earlier netlist takes 4.3 minutes on this machine and the present one about 7.
- The pair, followers, replica and degeneration grew from 64, 32, 64 and 56 um2 to 196, 196, 560 and 211 um2 each.

The larger gates on node 1 and node 2 need larger capacitors to keep their share of each node, and that is why the current went from ibias / 64 to ibias / 16. With four times the current, C1 and C2 and the mirrors could grow four times while each Gm's pole kept its distance from fc, and the noise fell from 214 to 100 uVrms. The supply current went from 8.1 to 15.7 nA at tt, far below the 250 nA of the row.

Each of the three versions went through a whole signoff run on the schematic. All three met the row, and we kept the third because only its current sources hold their ratios with a netlist of about the old size.

| version | commit | DC gain over 30 samples | sigma | fc over 21 points |
|---|---|---|---|---|
| shared mirrors, large sources in other shapes | 2a4d126 | -0.60 to +0.19 dB | 0.189 dB | 90.5 to 107.7 Hz |
| shared mirrors, sources as arrays of bias units | ab2b2a8 | -0.54 to +0.15 dB | 0.149 dB | 92.2 to 104.9 Hz |
| shared mirrors, large sources with their own reference diodes | 5031a5a | -0.65 to +0.19 dB | 0.167 dB | 91.2 to 106.5 Hz |

### The result

The same method on the new netlist predicts 0.17 dB, and the 30 samples of the signoff run at commit 5031a5a gave 0.167 dB.

| devices (Gm1 and Gm4, and each node's stages) | threshold sigma of each | DC gain sigma | share of the variance |
|---|---|---|---|
| replica sources RS | 1.22 mV (lower), 1.72 mV (upper) | 0.093 dB | 28% |
| tails TA, TB | 0.43 mV (lower), 0.61 mV (upper) | 0.075 dB | 18% |
| follower sinks FKA, FKB | 0.43 mV (lower), 0.61 mV (upper) | 0.066 dB | 15% |
| input pair PA, PB | 0.39 mV | 0.052 dB | 9% |
| followers FA, FB | 0.39 mV | 0.052 dB | 9% |
| degeneration DA, DB | 0.38 mV | 0.049 dB | 8% |
| replica R | 0.23 mV | 0.044 dB | 6% |
| node 1's mirrors and sinks | | 0.040 dB | 5% |
| everything else | | 0.019 dB | 1% |

| figure, 30 samples at tt | before (commit 855ec9b) | after (commit 5031a5a) |
|---|---|---|
| DC gain, least and greatest | -2.09 and +1.17 dB | -0.65 and +0.19 dB |
| samples outside -1 to +0.5 dB | 10 | 0 |
| DC gain sigma and mean | 0.81 and -0.43 dB | 0.167 and -0.113 dB |
| fc_sigma (stretch) | 0.099 | 0.042 |
| psrr (stretch), least | 59.4 dB | 69.1 dB |

The least and greatest DC gain fall on samples 22 and 8. fc_sigma is now also met, because the mirrors that set most of its spread grew with the current.

The price is gate area. The transistors take 22,700 um2 of gate (2,220 of it the gate units under the MIM) where the earlier netlist had 5,000, and each input stage holds about 4,000 um2. Gm2 and Gm3 do not need that area for the DC gain, but we kept the four transconductors equal, so that their Gm and node capacitances stay alike over the corners. The area row judges the layout against 40,000 um2, and the floorplan must now place about 20,500 um2 of transistor gate outside the capacitor array.

## Predicted and simulated at tt

The simulated figures come from the signoff run of lpf2-sky130 on the schematic at commit 5031a5a (linear bench, tt, 1.2 V, 27 C), and Gm from benches/gm.sp run alone on the same netlist.

| figure | sizing | ngspice | difference |
|---|---|---|---|
| fc | 99.8 Hz | 98.3 Hz | -1.5% |
| input-referred noise, 1 to 100 Hz | 86.8 uVrms | 99.6 uVrms | +14.8% |
| supply current | 15.31 nA | 15.72 nA | +2.7% |
| Gm | 2.781 nS | 2.769 nS | -0.4% |

`tests/test_lpf2_sizing.py` holds each of these within its bound (fc and Gm 5%, noise 25%, current 10%).

## Every row over the 21 points

The signoff run of lpf2-sky130 at commit a00aab7 (seven corners at 0, 27 and 70 C, 21 points) gave these figures on the schematic. Its netlist is the one of commit 25fc4f9. Every row that the schematic can meet was met there, and the layout part of every row stays on the open list because no layout exists. The run ended SIGNOFF FAIL only because the open list still named the three spec faults, which it caught, and those rows were then removed.

| row | limit | tt, 27 C | least | greatest |
|---|---|---|---|---|
| fc | 88 to 112 Hz | 98.3 Hz | 91.2 Hz (passives_high 0 C) | 106.5 Hz (passives_low 70 C) |
| dc_gain | -1 to +0.5 dB | -0.030 dB | -0.032 dB (ss 0 C) | -0.029 dB (ff 70 C) |
| atten_1k | at least 35 dB | 41.3 dB | 39.9 dB (passives_low 70 C) | |
| supply_current | at most 250 nA | 15.7 nA | | 18.2 nA (fs 70 C) |
| noise | at most 300 uVrms | 99.6 uVrms | | 108.6 uVrms (passives_high 70 C) |
| thd | at most 1% | 0.57% | | 0.86% (sf 0 C) |
| startup | at most 20 mV | 2.24 mV | | 3.21 mV (fs 70 C) |
| dc_gain_cm_offset | -1 to +0.5 dB | | -0.035 dB (ss 0 C, -30 mV) | -0.026 dB (sf 0 C, +30 mV) |
| dc_gain_mismatch | -1 to +0.5 dB, 30 samples | | -0.65 dB (sample 22) | +0.19 dB (sample 8) |
| dynamic_range (stretch) | at least 52 dB | 55.6 dB (tt) | 55.5 dB (passives_high) | |
| fc_sigma (stretch) | at most 0.06 | 0.042 | | |
| psrr (stretch) | at least 40 dB, 30 samples | | 69.1 dB (sample 16) | |

thd and startup come from the thd bench, a transient from vdd = 0 with every node discharged, one settling period and four periods at 150 mVpp and 10 Hz. dynamic_range comes from the dr bench at each of the seven corners. The cold corners come nearest the THD limit. area waits for the layout. The benches and the checks on them are described in lpf2 transient benches, dynamic range and Monte Carlo.

## Rules that the design keeps

- Each transconductor's degeneration gate is derived from that transconductor's own input common mode (here through its follower pair), never from a replica biased apart. In weak inversion the degeneration's conductance relative to the pair moves as exp(-dVcm / (n UT)), so a few millivolts of common-mode error would move Gm1 against Gm4 and the DC gain with them.
- Gm1 and Gm4 drive node 1 through one shared mirror stage, so that no mirror moves one of them without the other. Their input stages keep their current sources large, since the DC gain over mismatch rests on them.
- The linear bench also runs with mismatch samples and with the input common mode 30 mV off vcm, and dc_gain and fc must hold there too.
- The CMFB of node 1 can cut that node's sinks well below one transconductor's current, so that Gm1 alone lifts node 1 from ground at power-up.
- The THD transient starts from vdd = 0 with both nodes discharged, and fails unless both nodes settle at vcm before the measured periods.
- No ideal element sits in the block, and no subcircuit of our own carries m=. Every unit is its own instance.
