# lpf2 on sky130

lpf2 is our second order Butterworth Gm-C low-pass filter at 100 Hz for 1.2 V, after the Transconductor II filter of the thesis on low voltage, low power continuous time filters (Sections 2.2 to 2.4). It is fully differential, runs every device in weak inversion at a third of a nanoampere a branch, and draws about 17 nA with its bias. So far it exists as a sized schematic on sky130. `gold-tile block lpf2 --kit sky130 --fc 100` sizes it and writes the netlist and a sizing report, and `signoff/lpf2-sky130.toml` holds that schematic to every row of the specification. Its sub-cells are drawn and checked each on its own, and the block call places and routes the block on sky130, DRC and LVS clean (lpf2 layout on sky130). Extracted, the routed block misses the fc row at passives_high, under 88 Hz, because the sizing does not count the block's wiring capacitance on node 1 and node 2.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output (node 2), common mode held at vcm |
| vcm | input | common-mode reference near vdd/2 (the linear bench holds it at vdd/2), from a source that does not follow vdd; a vcm divided from vdd fails the psrr row in some mismatch samples |
| ibias | input | PTAT bias current into the pin, 5 nA at 27 C |

Inside, node 1 is the net pair n1p and n1n, and node 2 is the outputs, so benches can probe both (`v(xdut.n1p)`).

## Circuit

### The biquad

Four transconductors of equal Gm and two capacitors make the biquad of Section 2.2 of the thesis (Figure 2.6).

```
             +--------------------- Gm4 <-------------------+
             |  (inputs outn, outp: feeds the output back)  |
             v                                              |
 inp, inn --Gm1--> node 1 (n1p, n1n) ----Gm3----> node 2 (outp, outn)
                   |   C1            |            |   C2
                   +--- Gm2 <--------+            |   0.2 pF to vss on each output in the benches
                   (inputs n1n, n1p: a resistor 1/Gm)
```

With equal Gm the response is H(s) = 1 / (s^2 C1 C2 / Gm^2 + s C2 / Gm + 1), so C2 = 2 C1 gives Q = 0.707 and fc = Gm / (2 pi sqrt(2) C1). At DC node 2 draws no current, so node 1 rests where Gm1 and Gm4 cancel and the gain is Gm1 / Gm4. Gm2 and Gm3 do not enter it. They set only fc and Q, so their input stages are smaller (see Re-sizing for area). Each capacitor is floating sky130_fd_pr__cap_mim_m3_2 units over nfet_01v8_lvt gate units from each net to vss, the option that the capacitor study of lpf2 chose. The study ran with cap_mim_m3_1. The kit's combined library gives both devices the same model, with the same area, edge and mismatch terms, and the linear bench gives the same figures with either at all 21 points and 30 mismatch samples. cap_mim_m3_2 has its plates on metal4 and metal5 and shields metal3, so transistor rows with buses on metal1 and metal2 can go under the arrays.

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

The first sketch shows one input stage, and the second shows one side of node 1's mirror stage. Gm1 and Gm4 have the input stage lpf2_gm, and Gm2 and Gm3 the smaller lpf2_gms, with the same devices and ports. The input pair PA and PB (nfet_01v8_lvt) sits on split tails TA and TB, and the degeneration DA and DB (two nfet_01v8_lvt halves in series, in sub-threshold triode) joins the two sources. No DC current crosses the degeneration, so it costs no headroom. The drains (da and db) go to the mirror stage of their node. There MA and MB take the summed drain currents of the node's input stages, OA and OB copy them to the outputs, and one sink unit a side for each input stage (KA1 to KA3 on node 1) closes the outputs under the CMFB. Every mirror, tail and sink is a composite (self-cascode) device, as in Section 2.3 of the thesis: an upper device of larger W/L over one or more lower devices in series, which raises the output resistance by the upper device's gain without a cascode bias. The output conductance of one transconductor came out at 10.2 pS against a Gm of 2.77 nS, so the DC gain sits at -0.03 dB.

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

ibias enters a diode of eight composite NMOS units. One of its units feeds a PMOS diode of two units (pb). Each input stage subcircuit then has two references of its own. A further NMOS unit feeds a diode of two of its replica source composites (ps for lpf2_gm, pss for lpf2_gms), and one PMOS unit from pb feeds an NMOS diode drawn in the shape of its tails (nb and nbs). Every tail, follower sink, replica source and CMFB tail is then one device from nb, nbs, ps, pss or pb, at ibias / 16, which is 0.31 nA at 27 C, and each sink mirror's diode receives one unit at balance. The tails, follower sinks and replica sources mirror a diode of their own shape, because a mirror between devices of different model bins missed its ratio by 20 to 30%, both in our first try and when we first fed lpf2_gms from the references of lpf2_gm. With a PTAT ibias the pair's gm and the degeneration's conductance both follow I / UT, so Gm holds over temperature up to the slope factor of nfet_01v8_lvt.

## Sizing

`gold_tile/blocks/lpf2/sizing.py` turns the kit, fc and ibias into every size and the capacitor units. The device shapes come from the kit module, and the sizing chooses the current, the degeneration lengths and the capacitors. It runs ngspice on a probe deck that holds the whole filter, for the operating point and the node capacitances, and each input stage alone on a mirror, for its Gm, its phase at 100 Hz and its input noise spectrum from 1 to 100 Hz. It then runs the operating point at ff and 1.32 V, and at fs and sf, all at 70 C, for the two rejections. The numbers below are those of the sized netlist in `build/sky130/lpf2` at commit a0792fc, and `lpf2_sizing.md` beside it lists every size and each subcircuit's gate area.

1. Degeneration. Let rho = 2 gd / gms, the degeneration's conductance over half the pair's source transconductance. Then Gm = (gm / 2) rho / (1 + rho). For lpf2_gm we aim for rho = 1, where an earlier sizing gave the least THD. The probe measures rho at a starting length and scales the length by rho, since the conductance follows W/L. This run gives gm = 10.61 nS, gms = 12.65 nS and gd = 6.97 nS at 0.31 nA a side, so rho = 1.10 with DA and DB at 12.5/16.9 um and Gm = 2.78 nS.
2. Gm of lpf2_gms. Its pair and degeneration sit in other model bins, so it aims for the Gm of lpf2_gm rather than for the same rho. The sizing sets its degeneration length for the rho that gives that Gm with its own pair, probes both stages again at the chosen current, and repeats until the two Gm agree within 0.5%, in at most three probes. This run took two and gives 6.25/7.785 um, rho = 1.11 and Gm = 2.79 nS.
3. Current. Each stage's input noise density splits into a white part, which scales as 1/I at a fixed Gm per current, and a 1/f part, which does not. The filter's input noise is the integral from 1 to 100 Hz of 2 S1(f) + S2(f) (2 + f^2 / (2 fc^2)), where S1 is the density of lpf2_gm and S2 that of lpf2_gms, because Gm1, Gm2 and Gm4 refer to the input with gain 1 and Gm3 with abs(1 + j f / (sqrt(2) fc)). The noise row alone would allow ibias / 64. The sizing also keeps the devices' part of C1 under 35%, which set ibias / 16 while the large gates of Gm2 and Gm3 loaded node 1. With lpf2_gms node 1 holds 0.25 pF of devices, 7.5% of C1, and the rejections decide. The sizing takes the largest division that passes them by bisection, since every diode's voltage falls as the division rises. At ibias / 24 the diode pss of the small replica sources sits at 101.9 mV at fs and 70 C, under 4 UT (118.3 mV), so the current stays at ibias / 16 and Gm at 2.78 nS. It also keeps the pole of each Gm at 2.5 kHz.
4. Capacitors. C1 = Gm / (2 pi sqrt(2) fc) less node 1's own capacitance, and C2 = 2 C1 less node 2's, which includes half the 0.2 pF load of each output. Each node's own capacitance is half the sum, on one side, of the output drains and of the gates of the pairs, followers and CMFB sense devices that it drives. The MIM units and the gate units under them are counted as the capacitor study describes, and fc is centred between the two passive corners. This run gives C1 of 4 MIM units of 14.21 um and 2 gate units a side (3.31 pF with 0.25 pF of devices) and C2 of 8 MIM units and 4 gate units a side (6.62 pF with 0.59 pF of devices and load), so Q = 0.707 with 2,423 um2 of MIM over 2,421 um2 of gate.
5. fc. The -3 dB point is found from H(s) with each Gm given one pole, taken from the phase of lpf2_gm alone at 100 Hz (2.5 kHz, mostly the PMOS mirror's gate capacitance). That gives 99.8 Hz at tt, and 106.6 and 93.4 Hz at the passive corners.
6. Supply current. ibias (1 + 3/8) + I (2 + 4 x 6 + 2 x 2) = 16.25 nA, for the bias with its three NMOS branches and two PMOS ones, six units a transconductor (two tails, two follower sinks, two outputs) and two units a CMFB.
7. Rejections. Every diode must sit at 4 UT or more at ff, fs and sf and 70 C, and no gate may leak more than 1% of its branch there. The least diode is now the small replica source reference pss at 4.16 UT at fs. The kit's models carry no gate current for these devices, so the leakage rule finds 0. Both rules have unit tests with a case just past and just inside each limit.

The 1/f noise is 2.5% of the input noise power over the band, and the PMOS mirrors' 1/f noise is 0.95% of one transconductor's output noise power.

| device | lpf2_gm, W/L (um) | lpf2_gms, W/L (um) |
|---|---|---|
| tail and follower sink (and nb, nbs), two lower in series and upper | 8/20, 8/10 | 4/10, 4/5 |
| replica source (and ps, pss), eight lower in series and upper | 4/20, 4/10 | 2/10, 2/5 |
| input pair | 14/14 | 7/7 |
| follower | 14/14 | 7/7 |
| replica | 28/20 | 14/10 |
| degeneration half | 12.5/16.895 | 6.25/7.785 |

| device | W/L (um) |
|---|---|
| NMOS unit (bias, sinks, CMFB diodes), lower and upper | 2/16, 2/4 |
| PMOS unit (bias, CMFB tails), four lower in series and upper | 0.84/20, 0.84/5 |
| PMOS mirror of node 2, four lower in series and upper | 0.84/20, 0.84/10 |
| PMOS mirror of node 1, the same three times as wide | 2.52/20, 2.52/10 |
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

The price was gate area. The transistors took 22,700 um2 of gate (2,220 of it the gate units under the MIM) where the earlier netlist had 5,000, and each input stage held about 4,000 um2. Gm2 and Gm3 did not need that area for the DC gain, and the next section takes it back.

## Re-sizing for area

The area row judges the bounding box of the drawn block against 40,000 um2, and the four equal input stages held 16,000 of the 22,700 um2 of gate. Only Gm1 and Gm4 set the DC gain, while Gm2 and Gm3 move fc and Q. Gm2 and Gm3 therefore have their own input stage, lpf2_gms. It has the devices and port order of lpf2_gm at half their width and half their length, which keeps each W/L and takes a quarter of the gate (1,003 against 4,046 um2).

### The current sources

We first fed the halved tails, follower sinks and replica sources from nb and ps, as in lpf2_gm. They then sit in other model bins than their references. Over the five process corners at 0, 27 and 70 C the tails and follower sinks carried 68 to 79% of the unit current and the replica sources 113 to 130%, where those of lpf2_gm carry 101 to 106%. lpf2_gms therefore mirrors references of its own shapes in the bias: nbs, one small tail composite fed by a PMOS unit from pb, and pss, two small replica source composites fed by an NMOS unit from the first diode. At the same 15 points every current source of lpf2_gms then carries the current of its counterpart in lpf2_gm within 0.3%, and the replica source within 1.5% at fs and 70 C. The two references cost 552 um2 of gate and 0.94 nA. Gm was measured with benches/gm.sp at tt on the netlist of commit a0792fc: 2.769 nS for lpf2_gm and 2.782 nS for lpf2_gms.

### What it costs

The sensitivity method of Finding the terms is now product code (`make sensitivity`, which runs `python3 -m gold_tile.blocks.lpf2.sensitivity` on the sized netlist in about a minute). It steps every gate up and down by 1 mV at tt and 27 C, reads the DC gain at 0.1 Hz and fc from the linear bench's sweep, and multiplies each device's change by its threshold sigma. We take the difference of the two steps because each step's operating point starts from the one before, and at these currents ngspice's tolerances let fc land up to 0.4% apart from one start to the next, whichever way the gate moved. One-sided steps put fc's spread at 0.090 on the netlist of four equal stages, against 0.042 from its 30 samples, and gave node 1's mirrors 0.03 dB of DC gain, which two-sided steps put under 0.001 dB. The 0.040 dB of node 1's mirrors and sinks in the table above may hold some of the same error. The DC gain totals agree either way.

| version | gate area | DC gain sigma | fc sigma over mean | of it, Gm2 and Gm3's stages |
|---|---|---|---|---|
| four equal stages (netlist of commit 2f2b53e) | 22,694 um2 | 0.167 dB | 0.042 | 0.020 |
| lpf2_gms at half the area, W and L over sqrt(2) | 19,706 um2 | 0.167 dB | 0.045 | 0.028 |
| lpf2_gms at a quarter of the area, W and L halved | 17,357 um2 | 0.167 dB | 0.053 | 0.039 |

The small stages and their references give the DC gain 0.0011 and 0.0008 dB, so the change costs its spread nothing. fc answers to Gm2 and Gm3 apart but hardly to their common part. With C2 = 2 C1 a common fall of Gm2 and Gm3 lowers the natural frequency by half as much and raises Q by half as much, and at Q = 0.707 the -3 dB point moves with Q, so the two cancel. A fall of Gm2 or of Gm3 alone moves fc in full. The new references, which move both small stages alike, therefore add only 0.001 to fc's sigma over mean. The reference ps of Gm1 and Gm4 gives 0.024 by itself, since Gm4 moves the natural frequency and Q the same way.

### The attempts

| attempt | lpf2_gms sizes (pair, follower, replica, degeneration half, tail, replica source) | gate area | rows |
|---|---|---|---|
| quarter | 7/7, 7/7, 14/10, 6.25/7.785, 4/10 twice over 4/5, 2/10 eight times over 2/5 | 17,357 um2 | every row met on the schematic at all 21 points and 30 samples, fc_sigma 0.043 (signoff run at commit a0792fc) |
| half | 10/10, 10/10, 19.6/14, 8.85/11.795, 5.6/14 twice over 5.6/7, 2.8/14 eight times over 2.8/7 | 19,706 um2 | sized and run through the sensitivity method only, fc sigma over mean 0.045; no signoff run |

We kept the quarter, the smallest stage that meets every row. Its 30 samples give fc_sigma 0.043, but the sensitivity method puts the sigma at 0.053, 0.007 under the stretch limit of 0.06. With 30 samples a sigma of 0.053 reads above 0.06 about one time in seven, so a new draw of the samples, as the extracted netlist will bring, can miss the stretch row. The half-area stage would leave 0.045 for 2,349 um2 more gate. The gate area per subcircuit is now this:

| subcircuit | instances | gate area of one |
|---|---|---|
| lpf2_gm | 2 | 4,046 um2 |
| lpf2_gms | 2 | 1,003 um2 |
| lpf2_mirror1 | 1 | 1,147 um2 |
| lpf2_mirror2 | 1 | 382 um2 |
| lpf2_cmfb1, lpf2_cmfb2 | 1 each | 191 um2 |
| lpf2_bias | 1 | 2,926 um2 |
| gate units of C1 and C2 | 12 | 2,421 um2 together |
| lpf2 | 1 | 17,357 um2 |

The floorplan must now place about 14,900 um2 of transistor gate outside the capacitor array, against 20,500 um2 before.

## Predicted and simulated at tt

The simulated figures come from the signoff run of lpf2-sky130 on the schematic at commit a0792fc (linear bench, tt, 1.2 V, 27 C), and both Gm from benches/gm.sp run alone on the same netlist.

| figure | sizing | ngspice | difference |
|---|---|---|---|
| fc | 99.8 Hz | 98.2 Hz | -1.6% |
| input-referred noise, 1 to 100 Hz | 86.9 uVrms | 100.0 uVrms | +15.1% |
| supply current | 16.25 nA | 16.69 nA | +2.7% |
| Gm of lpf2_gm | 2.781 nS | 2.769 nS | -0.4% |
| Gm of lpf2_gms | 2.794 nS | 2.782 nS | -0.4% |

`tests/test_lpf2_sizing.py` holds each of these within its bound (fc and both Gm 5%, noise 25%, current 10%), and the two stages' predicted Gm within 0.5% of each other.

## Every row over the 21 points

The signoff run of lpf2-sky130 at commit a0792fc (seven corners at 0, 27 and 70 C, 21 points) gave these figures on the schematic. Every row that the schematic can meet was met, and the layout part of every row stays on the open list because lpf2-sky130 holds no layout yet, so the run ended SIGNOFF OPEN. It caught all three spec faults on the fc row: a dropped C2 unit at 113.7 Hz (passives_low 70 C), the halved degeneration at 57.7 to 68.7 Hz and the doubled tails at 176.6 to 207.4 Hz.

| row | limit | tt, 27 C | least | greatest |
|---|---|---|---|---|
| fc, schematic (the extracted block misses under 88 Hz at passives_high) | 88 to 112 Hz | 98.2 Hz | 90.7 Hz (passives_high 0 C) | 106.9 Hz (passives_low 70 C) |
| dc_gain | -1 to +0.5 dB | -0.030 dB | -0.032 dB (ss 0 C) | -0.029 dB (ff 70 C) |
| atten_1k | at least 35 dB | 41.6 dB | 40.1 dB (passives_low 70 C) | |
| supply_current | at most 250 nA | 16.7 nA | | 19.4 nA (fs 70 C) |
| noise | at most 300 uVrms | 100.0 uVrms | | 109.1 uVrms (passives_high 70 C) |
| thd, without mismatch (with mismatch samples it goes over 1% in some, at tt and at passives_high 0 C) | at most 1% | 0.57% | | 0.86% (sf 0 C) |
| startup | at most 20 mV | 2.30 mV | | 3.30 mV (fs 70 C) |
| dc_gain_cm_offset | -1 to +0.5 dB | | -0.035 dB (ss 0 C, -30 mV) | -0.026 dB (sf 0 C, +30 mV) |
| dc_gain_mismatch | -1 to +0.5 dB, 30 samples | | -0.35 dB (sample 3) | +0.23 dB (sample 13) |
| dynamic_range (stretch) | at least 52 dB | 55.6 dB (tt) | 55.4 dB (passives_high) | |
| fc_sigma (stretch) | at most 0.06 | 0.043 | | |
| psrr (stretch), vcm held | at least 40 dB, 30 samples | | 69.6 dB (sample 29) | |

The 30 mismatch samples give the DC gain a sigma of 0.149 dB about a mean of -0.078 dB. The netlist now holds more devices, so each seed draws other values than in the run at commit 5031a5a, and the samples cannot be compared one by one. thd and startup come from the thd bench, a transient from vdd = 0 with every node discharged, one settling period and four periods at 150 mVpp and 10 Hz. dynamic_range comes from the dr bench at each of the seven corners. The cold corners come nearest the THD limit. area waits for the extracted block in lpf2-sky130; the routed block takes 49,252 um2 against the row's 40,000 (lpf2 layout on sky130). The benches and the checks on them are described in lpf2 transient benches, dynamic range and Monte Carlo.

## Rules that the design keeps

- Each transconductor's degeneration gate is derived from that transconductor's own input common mode (here through its follower pair), never from a replica biased apart. In weak inversion the degeneration's conductance relative to the pair moves as exp(-dVcm / (n UT)), so a few millivolts of common-mode error would move Gm1 against Gm4 and the DC gain with them.
- Gm1 and Gm4 drive node 1 through one shared mirror stage, so that no mirror moves one of them without the other. Their input stages keep their current sources large, since the DC gain over mismatch rests on them. Gm2 and Gm3 have the smaller stage lpf2_gms, whose current sources mirror references of their own shapes and whose Gm matches that of lpf2_gm.
- The linear bench also runs with mismatch samples and with the input common mode 30 mV off vcm, and dc_gain and fc must hold there too.
- The CMFB of node 1 can cut that node's sinks well below one transconductor's current, so that Gm1 alone lifts node 1 from ground at power-up.
- The THD transient starts from vdd = 0 with both nodes discharged, and fails unless both nodes settle at vcm before the measured periods.
- No ideal element sits in the block, and no subcircuit of our own carries m=. Every unit is its own instance.

# lpf2 on ihp-sg13g2

The same netlist template, sizing code and benches build lpf2 on ihp-sg13g2. `gold-tile block lpf2 --kit sg13g2 --fc 100` sizes it and writes the netlist, the sizing report and `lpf2.json` (the call's values, the bias division and the predicted figures), and `signoff/lpf2-sg13g2.toml` holds the schematic to every row of the specification. The layout is the next step, so the area row and the layout items stay on the open list.

## What differs from sky130

Every device is thick-oxide (sg13_hv_nmos and sg13_hv_pmos). The thin-oxide sg13_lv_nmos sits at a few millivolts at these currents and leaks through its gate. The thick-oxide devices sit much higher instead. At 0.3 nA a 14/14 um hv NMOS diode needs 0.42 V at ss and 0 C, and a hv PMOS diode 0.55 V, and vcm is only 0.54 V there. That sets three changes.

- The input pair and the follower are wide and short (60/3 um in lpf2_gm, 40/2 um in lpf2_gms), which lowers their gate-source voltage in weak inversion and lifts the common source that the tails stand on. A 14/14 um pair put it at 88 mV, under 4 UT, before the -30 mV common mode and the signal trough.
- The CMFB shifts its three sense inputs (outp, outn and vcm) down through NMOS followers (40/2 um) before its PMOS pairs. A PMOS pair on vcm itself leaves its tail about 20 mV at ss, 1.08 V and 0 C (review finding L4). Each follower has an NMOS unit sink, fed from a diode nu inside the CMFB, so the bias keeps the same ports on both kits. With the outputs low the followers are off, their sources sit at vss, and the output side of each pair takes the whole tail, so node 1's sinks are still cut to nearly nothing at power-up.
- The capacitors are floating cap_cmim units in plate-swapped pairs (4 units of C1 and 8 of C2, 21.1 um a side). cmim moves by exactly 10% of its area term at cap_bcs and cap_wcs, and the capacitor study of ihp-sg13g2 compares it with thick-oxide gate capacitance. The first sizing drew 2 units of C1 and 4 of C2, 29.86 um a side, under the kit's 30 um bound. C1 then had one unit of each plate orientation, and caparray's centroid grid has no place for two entries of one unit each about one centre. The sizing now starts from 4 MIM units in C1 (two of each orientation) on both kits; on sky130 it had doubled to 4 already, and its netlist is unchanged.

The composites keep every lower device at L 10 um or less, the largest length of the kit's model fit, and stack more of them where a longer device is needed.

| device | lpf2_gm, W/L (um) | lpf2_gms, W/L (um) |
|---|---|---|
| input pair | 60/3 | 40/2 |
| follower | 60/3 | 40/2 |
| replica | 14/10 | 7/5 |
| degeneration half | 6/6.53 | 3/2.575 |
| tail and follower sink (and nb, nbs), two lower in series and upper | 10/10, 10/5 | 5/10, 5/5 |
| replica source (and ps, pss), four lower in series and upper | 4/10, 4/5 | 2/10, 2/5 |

| device | W/L (um) |
|---|---|
| NMOS unit (bias, sinks, CMFB diodes and follower sinks), lower and upper | 2/10, 2/2.5 |
| PMOS unit (bias, CMFB tails), two lower in series and upper | 1/10, 1/2.5 |
| PMOS mirror of node 2, two lower in series and upper | 2/10, 2/5 |
| PMOS mirror of node 1, the same three times as wide | 6/10, 6/5 |
| CMFB follower | 40/2 |
| CMFB sense | 4/1 |

The transistors hold 9,335 um2 of gate and the capacitors 5,343 um2 of cmim.

## Sizing on this kit

The sizing runs the same steps as on sky130, with the kit's own facts where the kits differ. The kit module names each operating-point value as ngspice gives it for the PSP models (`@n.PATH.nsg13_hv_nmos[ids]` and so on), and the models keep the overlap capacitances out of cgg and cdd, so the node capacitance adds cgsol and cgdol. Without them fc read 4.9% under the prediction at tt. The cmim unit is the area term times the side squared plus the fixed perimeter term, both read from the kit's model files.

The current is set by the noise row, not by the diodes, which sit at 8.5 UT or more at ff, fs and sf and 70 C. The sizing keeps the predicted noise at 70 C under half of the 300 uVrms row, because the dynamic-range stretch row asks 52 dB and the 1% THD point lies near 170 mVpp. A first sizing that allowed 0.8 of the row took ibias / 56 and read 48.8 dB of dynamic range at passives_high. With half the row the sizing takes ibias / 16, as on sky130 (on sky130 the diodes keep it there whatever the margin, and its netlist is unchanged).

Every ngspice run of this kit carries `.options noopiter`. At 0 C the first Newton iterations of the operating point sent ngspice somewhere that gmin and source stepping could not leave, and the run then printed a solution that was none (the bias diode nb at 5 mV). The ngspice runner now fails a run whose log says that source stepping failed.

| figure | sizing | ngspice at tt, 27 C (signoff run of the 21.1 um design, commit 624ae62) | difference |
|---|---|---|---|
| fc | 99.1 Hz | 98.6 Hz | -0.5% |
| input-referred noise | 114.0 uVrms | 133.2 uVrms | +16.8% |
| supply current | 18.75 nA | 18.79 nA | +0.2% |

`tests/test_lpf2_sg13g2.py` runs the specification's call as typed and holds these figures and both stages' Gm (benches/gm.sp) to the same bounds as on sky130.

## Headroom

The sizing now checks the drain-source voltage of every current source at ss, 1.08 V and 0 C: the tails, follower sinks and replica sources of all four input stages, the sinks and mirror outputs of both nodes, the CMFB tails and, on this kit, the CMFB follower sinks. One operating point holds two copies of the filter, with the input common mode 30 mV under vcm and the differential input at +75 mV in one and -75 mV in the other (the peaks of 150 mVpp), and the least of the two is taken. A source under 4 UT (94.1 mV) rejects the sizing and names the source and its figure, as the diode and leakage rules do. Headroom grows as the bias division rises while the diodes fall, so the check runs once, at the division that the diode rule chose. `tests/test_lpf2_headroom.py` has a case just past and just inside the limit, unequal values in both orders, and missing and garbled figures.

| kit | least headroom | source |
|---|---|---|
| ihp-sg13g2 | 111.5 mV (4.74 UT) | CMFB follower sink of outn, node 2 |
| sky130 | 173.8 mV (7.38 UT) | CMFB tail of node 2 |

On sky130 the check finds every source at 7.38 UT or more, and the sized netlist is the same as before it.

## Area

The sizing report prices every sub-cell with the area model of the sky130 layout work and packs them in the same floorplan, with 6 um of routing room round each. The model reads every transistor unit from the kit's unit table, which holds what the kit's generator draws. The row drawer does not draw strips of series gates on this kit yet, so the strips are priced from the kit's design rules (the contacted end 0.34 um, a contact between gates 0.38 um, series gates 0.18 um apart), which agree with the generator's thick-oxide unit at the ends, the endcap and the gate contact. Gates wider than 14 um stand as parallel fingers of equal width (the pairs and followers of 60 and 40 um in 5 and 3 fingers), as the sky130 cells draw their gate units. The transistor sub-cells are therefore a prediction not yet compared with a drawing. The cmim arrays are drawn by caparray today, and their terms agree with its drawings at unit sides of 7.46 to 21.1 um to 0.01 um. Their bottom-plate tracks run on metal3, so the whole MIM extent is room for a cell wired on metal1 and metal2.

The sizing report of the specification's call at commit 624ae62:

| sub-cell | instances | devices | gate or MIM area (um2) | predicted box (um) | predicted (um2) | density |
|---|---|---|---|---|---|---|
| lpf2_bias | 1 | 60 | 1,280 | 233.3 x 18.4 | 4,293 | 30% |
| lpf2_c1 | 1 | 4 | 1,781 | 166.5 x 91.8 | 15,275 | 12% |
| lpf2_c2 | 1 | 8 | 3,562 | 166.5 x 116.8 | 19,445 | 18% |
| lpf2_cmfb1 | 1 | 26 | 448 | 87.0 x 36.4 | 3,161 | 14% |
| lpf2_cmfb2 | 1 | 26 | 448 | 87.0 x 36.4 | 3,161 | 14% |
| lpf2_gm | 2 | 24 | 2,118 | 122.0 x 53.4 | 6,511 | 33% |
| lpf2_gms | 2 | 24 | 960 | 67.1 x 45.4 | 3,049 | 32% |
| lpf2_mirror1 | 1 | 24 | 750 | 63.8 x 28.2 | 1,797 | 42% |
| lpf2_mirror2 | 1 | 16 | 250 | 86.3 x 10.0 | 865 | 29% |

Floorplan: 188.2 x 417.8 um, 78,621 um2, with lpf2_cmfb1 under lpf2_c1 and lpf2_cmfb2 under lpf2_c2. That is about twice the area row's 40,000 um2, as sky130's first floorplan was (75,829 um2). The arrays take 34,720 um2 for 5,343 um2 of cmim: a ring of dummy units as large as the active ones surrounds 4 and 8 active units. The report also prices the same MIM area in more and smaller units:

| units of C1 and C2 | unit side (um) | both arrays (um2) | block box (um2) |
|---|---|---|---|
| 4 and 8 (sized) | 21.10 | 34,719 | 78,621 |
| 8 and 16 | 14.92 | 28,714 | 80,231 |
| 16 and 32 | 10.55 | 27,363 | 79,891 |
| 32 and 64 | 7.46 | 28,472 | 81,468 |

Smaller units shrink the arrays by up to 21%, but the block grows, because the smaller arrays hold less under them. The sized count stays. The area row stays open on this kit until the layout of step 6b.

The figures above are from the floorplan of commit 624ae62, with 6 um of room round every cell. The floorplan of part 3b of the sky130 layout work (cells that fill their rings, channels sized by their tracks, transistor cells stacked under the arrays on their axes) prices this kit too. At commit 137218b, with lpf2_gms in the half-length rows first chosen for sky130 (40.6 x 132.0 um on this kit), the block call gave 86,661 um2 (255.3 x 339.5 um). Since commit 2e880e8 lpf2_gms takes the rows of lpf2_gm on both kits, and at commit bbf8a09 the block call's Floorplan line gives 66,919 um2 (176.7 x 378.8 um) for 53,396 um2 of sub-cell boxes, against the area row's 40,000. These transistor sub-cells are priced from strips not yet drawn on this kit; their arrangement is to be chosen per kit when its cells are drawn in step 6b.

## Power-up on this kit

The thd deck starts from vdd = 0. While the supply ramps through a few hundred millivolts every thick-oxide device sits in deep sub-threshold, and ngspice's step control ended in "Timestep too small" at 9 of the 21 points (all at 0 or 27 C). Tolerances, integration method, KLU, shunt resistors and capacitors on the bias nodes did not help. A cap on the step did, over the ramp and the 10 ms after it. lpf2-sg13g2 therefore includes `benches/power_up_breakpoints.sp`, a 0 V source with a corner every 40 us over the first 20 ms, written by `benches/power_up_breakpoints.py`. At the 12 points that had run without it, thd and startup moved by less than 0.1%.

## Every row over the 21 points

The signoff run of lpf2-sg13g2 on the netlist of commit 624ae62 (4 and 8 cmim units of 21.1 um) gave these figures on the schematic. Every row was met there, and the run ends SIGNOFF OPEN because the layout part of every row is on the open list. The run at commit 0a8e525, with 2 and 4 units of 29.86 um, gave the same figures to three digits except the greatest fc (109.02 Hz there) and the dropped-unit fault below.

| row | limit | tt, 27 C | least | greatest |
|---|---|---|---|---|
| fc | 88 to 112 Hz | 98.6 Hz | 89.9 Hz (passives_high 70 C) | 109.0 Hz (passives_low 27 C, 108.99) |
| dc_gain | -1 to +0.5 dB | -0.009 dB | -0.0092 dB (ss 0 C) | -0.0083 dB (ff 70 C) |
| atten_1k | at least 35 dB | 41.3 dB | 39.6 dB (passives_low 70 C) | |
| supply_current | at most 250 nA | 18.8 nA | | 21.6 nA (ff 70 C) |
| noise | at most 300 uVrms | 133.2 uVrms | | 146.2 uVrms (ss 70 C) |
| thd | at most 1% | 0.369% | | 0.552% (passives_high 0 C) |
| startup | at most 20 mV | 0.42 mV | | 0.57 mV (ss 27 C) |
| dc_gain_cm_offset | -1 to +0.5 dB | | -0.048 dB (ss 70 C, -30 mV) | +0.028 dB (ss 70 C, +30 mV) |
| dc_gain_mismatch | -1 to +0.5 dB, 30 samples | | -0.38 dB (sample 8) | +0.45 dB (sample 26) |
| dynamic_range (stretch) | at least 52 dB | | 53.8 dB (passives_high) | |
| fc_sigma (stretch) | at most 0.06 | 0.0595 | | |
| psrr (stretch) | at least 40 dB, 30 samples | | 56.8 dB (sample 30) | |

The same run caught all three spec faults on the fc row: the doubled tails at 184.0 to 225.3 Hz (all 21 points outside), the halved degeneration at 59.0 to 72.5 Hz (all 21) and a dropped C2 unit at 101.5 to 122.7 Hz (6 of 21 outside, the passives_low points and the highest process corners). One of the eight C2 units moves fc by about 12.7% by the sizing, more than the high-side margin of 2.7% at passives_low 27 C. At 0a8e525 one of four units moved it by about 28% and the fault left the window at every point.

fc hardly moves with temperature on this kit (94.41 to 94.13 Hz at tt from 0 to 70 C in the first sizing), and the process corners spread it by about 2.3% either way, so the passive corners set both ends of the row.

Two margins are thin. The DC gain has a sigma of 0.226 dB over the 30 samples (0.149 dB on sky130), and sample 26 reaches +0.45 dB, 0.05 dB from the upper limit. fc_sigma reads 0.0595 against 0.06. A first sizing with narrower mirrors (1/10 over 1/5 um) and a smaller lpf2_gms read 0.094. The thick-oxide NMOS has 7 mV um of threshold mismatch against 5.46 for nfet_01v8_lvt, so the NMOS current sources of Gm1 and Gm4 spread more at the same area. A new draw of samples, as the extracted netlist will bring, can miss either.

Two runs show that fc_sigma is past its row in truth. `make mc KIT=sg13g2 RUNS=200` at commit 624ae62 read 6.99% sigma over mean (98.93 Hz mean, 79.91 to 117.36 Hz; lpf2 transient benches, dynamic range and Monte Carlo), and the sensitivity method (`python3 -m gold_tile.blocks.lpf2.sensitivity --kit sg13g2`, as `make sensitivity KIT=sg13g2` runs it, on the netlist of the specification's call at commit 624ae62) adds the thresholds' shares to 7.03% and the DC gain's to 0.253 dB. With 30 samples a sigma is known to about 13% of itself, so the signoff run's 5.95% and 0.226 dB agree with both. The fc spread has few owners:

| devices | W/L (um) | share of the fc variance |
|---|---|---|
| the bias unit xj (upper and lower) that feeds the replica sources of lpf2_gm | 2/2.5 and 2/10 | 27.8% |
| the degeneration halves of Gm2 and Gm3 | 3/2.575 | 23.2% |
| the replicas of Gm2 and Gm3 | 7/5 | 10.2% |
| the rest of the bias | | 5.1% |
| all other devices | | 33.7% |

By the same sensitivities, a fourfold gate area of xj alone (75 um2 more gate) would bring fc_sigma to 6.25%, of xj and the degeneration halves of Gm2 and Gm3 (168 um2) to 5.52%, and of those and the two replicas (378 um2, the replicas at Gm4's 14/10) to 5.17%, at the same W/L and so the same Gm. These are first-order predictions that no simulation has checked, and none is applied in this design: the row is a stretch row, the signoff run met it, and the change would move every figure of this section. It is the first lever for the layout step of this kit.
