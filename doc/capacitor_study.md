# lpf2 capacitor study on sky130

The cutoff of lpf2 moves as 1/C2 and with Gm, so the capacitors of both nodes must hold their value over the seven corners of the lock at 0, 27 and 70 C. A sky130 MIM unit spreads by -12.2% and +13.0% between the passive corners (332.6 and 428.4 fF against 379.0 fF for the 13.615 um unit below), which is more than the window of 88 to 112 Hz leaves once the transconductors have taken their share. We compared three ways of building C1 and C2 on the schematic and chose gate capacitance under MIM. It keeps fc at least 3.7% inside the window at all 21 points and takes the least area.

## The options

| option | how each node is built | C1 | C2 |
|---|---|---|---|
| mim | floating cap_mim_m3_1 between the two nets of the node, in two plate-swapped halves (n1p over n1n and n1n over n1p) | 8 units of 13.52 um | 16 units of 13.52 um |
| mos | nfet_01v8_lvt gate on each net of the node, with source, drain and bulk on vss, at twice the differential value on each side | 4 units a side, W 33.91 um | 8 units a side, W 43.95 um |
| mix | the MIM of the first option over the gate capacitors of the second, so the gates lie under the plates | 4 MIM units of 13.615 um and 2 gate units a side of W 23.67 um | 8 MIM units of 13.615 um and 4 gate units a side of W 43.745 um |

Every gate unit has L 5 um. The capacitor option is a field of the sized design. The hand sizing takes the kit's own choice (mix on sky130), and the study forces each option in turn. The sizing builds the units like this:

- A floating capacitor adds its MIM value to its node. Two grounded gate capacitors Cg give Cg/2 between the nets, so each side carries twice the differential value that it adds.
- MIM units follow the kit's area term and edge term (sw_cap_mim_ca and sw_cap_mim_dw) at the nominal, low and high corners. The counts are even, so that each node's MIM splits into equal plate-swapped halves.
- Gate units take their value from the sizing's own probe run, which holds one nfet_01v8_lvt of W 10 um and L 5 um with its gate at vcm (34.21 fF per um of width at tt and 27 C). Every unit keeps that length and scales by its width. Widths stay between 7 and 50 um, in the model bin of the probe unit and within the row drawer's bound.
- C1 starts from 2 MIM units and 2 gate units a side, and C2 has twice as many of each. A count doubles where a unit would outgrow its largest size and halves where it would fall under its least.
- In the mix the MIM share of each node is the one at which the MIM and the gate capacitors under it cover the same area, at most 60%. On sky130 that share is 0.46.
- fc is centred between the passive extremes that the sizing predicts at tt and 27 C, and in the mos and mix options the gate capacitors fill each node up to the Butterworth value, so Q is 0.707. In the mim option nothing fills the nodes up, so Q follows the unit counts and the devices' own capacitance.

## Running it

`make capstudy KIT=sky130` sizes lpf2 once for each option and runs the linear bench of every option at each of the 21 points, with the kit's models for that corner included as signoff includes them. It then takes one unit of each kind out of C2, runs the distortion and leakage decks, and writes `build/capstudy/sky130/capstudy.md` and `capstudy.csv`. Two ngspice runs go at a time, each on one thread. Every figure below comes from its run at commit 25fc4f9, the present design with node 1's shared mirrors and the larger input stages.

## fc at each point

| point | mim (Hz) | mos (Hz) | mix (Hz) |
|---|---|---|---|
| tt 0 C | 97.63 | 95.99 | 96.95 |
| tt 27 C | 98.88 | 97.53 | 98.34 |
| tt 70 C | 100.52 | 99.62 | 100.20 |
| ss 0 C | 96.37 | 100.00 | 98.29 |
| ss 27 C | 97.68 | 101.36 | 99.64 |
| ss 70 C | 99.37 | 103.14 | 101.35 |
| ff 0 C | 98.80 | 94.00 | 96.49 |
| ff 27 C | 100.04 | 95.55 | 97.85 |
| ff 70 C | 101.78 | 97.77 | 99.88 |
| sf 0 C | 98.71 | 95.84 | 97.40 |
| sf 27 C | 99.88 | 97.29 | 98.71 |
| sf 70 C | 101.36 | 99.28 | 100.45 |
| fs 0 C | 96.66 | 96.46 | 96.70 |
| fs 27 C | 98.09 | 98.15 | 98.26 |
| fs 70 C | 100.94 | 101.30 | 101.23 |
| passives_high 0 C | 86.91 | 95.99 | 91.24 |
| passives_high 27 C | 88.01 | 97.53 | 92.52 |
| passives_high 70 C | 89.43 | 99.62 | 94.23 |
| passives_low 0 C | 110.38 | 95.99 | 103.01 |
| passives_low 27 C | 111.80 | 97.53 | 104.53 |
| passives_low 70 C | 113.66 | 99.62 | 106.49 |

MIM alone leaves the window at both passive corners (86.91 Hz at passives_high 0 C and 113.66 Hz at passives_low 70 C). Its greatest fc over its least is 1.308, where the window allows 1.273. The gate capacitance does not see the passive corners, but it follows vcm (vdd/2) and the process, so ss (vcm 0.54 V, less gate capacitance) reads higher than MIM there and ff (vcm 0.66 V) lower. Its ratio is 1.097. In the mix the two spreads partly cancel, to 1.167, and both of its extremes lie at the passive corners. Every option rises by 2.7% to 5.0% from 0 to 70 C at each corner. The MIM model has no temperature term and the mim option rises as much as the others, so the transconductors bring that rise.

## Summary

| figure | mim | mos | mix |
|---|---|---|---|
| least fc | 86.91 Hz, passives_high 0 C | 94.00 Hz, ff 0 C | 91.24 Hz, passives_high 0 C |
| greatest fc | 113.66 Hz, passives_low 70 C | 103.14 Hz, ss 70 C | 106.49 Hz, passives_low 70 C |
| low-side margin | -1.24% (outside) | 6.82% | 3.68% |
| high-side margin | -1.46% (outside) | 8.59% | 5.18% |
| rows of the linear bench missed | fc | none | none |
| MIM unit at nominal, low and high | 373.7, 328.0 and 422.5 fF | none | 379.0, 332.6 and 428.4 fF |
| MIM share of C1 and C2 | 0.75 and 0.91 | 0 | 0.46 and 0.46 |
| capacitor area | 4387 um2 | 4872 um2 | 2224 um2 |
| C(V) THD at tt 27 C, ss 0 C and ff 70 C | under 1e-10% | 0.0071%, 0.0125% and 0.0039% | 0.0035%, 0.0062% and 0.0019% |
| gate leakage at ff and 70 C | none | 0 A (not modelled) | 0 A (not modelled) |
| fc step of one MIM unit of C2 at tt and 27 C, simulated and by the sizing | +5.61% and +5.43% | none | +6.30% and +6.11% |
| fc step of one gate unit of C2 at tt and 27 C, simulated and by the sizing | none | +6.53% and +6.07% | +6.47% and +6.03% |
| fc without that unit at the point of greatest fc | 119.92 Hz | 109.82 Hz | 112.73 Hz (MIM) and 113.82 Hz (gate) |
| meets every condition | no, fc outside at the passive corners | no, one unit of C2 moves fc less than the high-side margin | yes |

The margins are fractions of fc at the worst point (112 Hz over the greatest fc, and the least fc over 88 Hz). The study asks for 2% on both sides, and for a step of one C2 unit larger than the high-side margin, so that the fault cap_unit_dropped can be caught. A gate unit taken from one side of a grounded node moves fc by about 1/(2N) of the gates' share for N units a side. The sizing counts that first-order step. The series value of two unequal sides would read more, but node 2's CMFB holds part of the common mode that unequal sides give, and the schematic lies between the two, about 7% above the sizing in the mix and in the mos option.

## Distortion from C(V)

The study measures the distortion that the capacitors alone add. Its deck holds the option's kit capacitors and the devices' share of each node as linear capacitors, and replaces the four transconductors and the CMFB by ideal controlled sources at the sized Gm, so that nothing else bends. It drives 150 mVpp differential at 10 Hz, settles for one period, and sums the first nine harmonics over the next two. The same deck with linear capacitors of equal value reads under 1e-10% (3.7e-11% in the mix), which is the deck's own floor, and the MIM model reads at that floor too.

For the grounded gates the figure can be estimated by hand. A grounded pair with a capacitance curvature k about vcm holds a differential charge of (Cg/2)(vd + k vd^3 / 12). Its third harmonic, a current into the output node through the filter's impedance there at 30 Hz, sets the THD. Node 1 swings only 2 pi f C2 / Gm of the output (sqrt(2) f / fc, about 14% at 10 Hz), so its share is negligible. `tests/test_lpf2_capacitors.py` measures k from one gate unit's C(V) and holds the deck within 30% of this estimate. It runs in every CI run, but on a design sized from fixed Gm and node capacitances, so the deck has not been compared with the estimate on the present sizing.

The whole THD row, transconductors included, is measured by the thd bench of lpf2-sky130. The capacitors' part is at most 0.0062% in the mix, far under the 1% of the row.

## Gate leakage

The kit's nfet_01v8_lvt models switch off gate tunnelling (igcmod = 0 and igbmod = 0 in all 40 bins), so ngspice reads exactly 0 A at the gate units at ff and 70 C, against an output branch of 1.15 nA at node 1 and 0.381 nA at node 2. The source, drain and bulk of every unit sit on vss, so no junction leaks either. Real tunnelling through the 4.1 nm oxide at 0.66 V is not in the models, and the schematic cannot show it. The leakage condition of the study is therefore met only as far as the models go.

## Area

The capacitor area is the sum of the units, W x L of each MIM plate and of each gate. In the mix the gates lie under the plates, so the larger of the two sets the area (2224 um2 of MIM over 2223 um2 of gate). The gaps between units, the dummy units and the rings are not counted, because the layout draws them in step 5. They add to every option, and more to the options with more units.

## Choice

We chose the mix. It is the only option that meets every condition, and it takes 2224 um2 against 4387 um2 for MIM alone and 4872 um2 for gate capacitance alone. MIM alone misses fc at both passive corners. Gate capacitance alone keeps wide margins, but one of its C2 units moves fc by less than its high-side margin, so cap_unit_dropped would pass unseen. The mix keeps well under the MIM's passive spread, and the gate capacitance under it costs no area of its own.

The mix has less room on the low side (3.68%, against 5.18% on the high side). Its spread of 1.167 would leave 4.4% on each side if fc were centred on the 21 points rather than on the passive extremes that the sizing predicts at 27 C, and wiring added by extraction lowers every fc. fc must therefore be centred again through Gm at step 5 if the extracted low side needs it.

## Margin and the step of one unit of C2

The fault cap_unit_dropped takes one unit of C2 out of the netlist and must push fc past 112 Hz at some point. Its patch writes one MIM unit of C2 less (7 of 8).

| figure for step 5 | schematic, mix |
|---|---|
| least high-side margin | 5.18% (106.49 Hz at passives_low 70 C) |
| least low-side margin | 3.68% (91.24 Hz at passives_high 0 C) |
| fc step of one MIM unit of C2 at tt 27 C | +6.30% (sizing +6.11%) |
| fc step of one gate unit of C2 on one side at tt 27 C | +6.47% (sizing +6.03%) |
| fc at passives_low 70 C without one MIM unit or one gate unit of C2 | 112.73 Hz and 113.82 Hz |

Either step exceeds the high-side margin, but only by about one percentage point, so the fault crosses 112 Hz at passives_low 70 C alone. Wiring that extraction adds to C2 lowers every fc, which widens the high-side margin and may leave the step short of it. It also narrows the low side, and about 3.7% more capacitance on C2 would bring passives_high 0 C to 88 Hz unless fc is centred again. Step 5 repeats these figures on the extracted netlist.

## Runs

| figures | run |
|---|---|
| every table above | `make capstudy KIT=sky130` at commit 25fc4f9 |
| fc of the chosen design in signoff | `signoff run signoff/lpf2-sky130.toml` at commit a00aab7, same netlist, fc met on the schematic from 91.235 Hz (passives_high 0 C) to 106.49 Hz (passives_low 70 C), as in the study |
| cap_unit_dropped in signoff | the same run, caught by spec:fc/schematic at 112.73 Hz at passives_low 70 C, 1 of 21 points outside, as the study predicts |

# lpf2 capacitor study on ihp-sg13g2

On ihp-sg13g2 a cmim unit moves by 10% of its area term at the passive corners (604.4 and 738.0 fF against 671.2 fF for the 21.1 um unit, -9.95% and +9.95% with the fixed perimeter term), and the thick-oxide gate capacitance that could offset it sits near threshold at vcm. We compared the same three options as on sky130 and chose cmim alone. It is the only option that keeps fc 2% inside the window at all 21 points, from 89.92 to 108.99 Hz.

## The options

| option | how each node is built | C1 | C2 |
|---|---|---|---|
| mim | floating cap_cmim between the two nets of the node, in two plate-swapped halves | 4 units of 21.1 um | 8 units of 21.1 um |
| mos | sg13_hv_nmos gate on each net of the node, with source, drain and bulk on vss, at twice the differential value on each side | 8 units a side, W 41.82 um | 16 units a side, W 43.255 um |
| mix | the cmim of the first option over the gate capacitors of the second | 4 cmim units of 16.875 um and 4 gate units a side of W 28.085 um | 8 cmim units of 16.875 um and 8 gate units a side of W 30.955 um |

The sizing builds the units as on sky130, with the kit's own devices. The thin-oxide sg13_lv_nmos is not an option, since it leaks through its gate. The gate unit's value comes from the sizing's probe of one sg13_hv_nmos of W 10 um and L 5 um with its gate at vcm, 15.38 fF per um of width at tt and 27 C (34.21 fF on sky130's nfet_01v8_lvt). C1 starts from 4 MIM units, so that each plate orientation has two units about the array's centre. In the mix the MIM share would be larger than the sizing allows, and stops at its bound of 0.6.

## Running it

`make capstudy KIT=sg13g2` runs the same steps as on sky130, with the kit's models for each corner and the kit's start-up file (which loads the PSP models), and writes `build/capstudy/sg13g2/capstudy.md`. Every figure below comes from its run at commit 741e014, which took about 22 minutes with two ngspice runs at a time while other simulations shared the machine. The sized design is the netlist of lpf2-sg13g2 (4 and 8 cmim units of 21.1 um).

With vss held by a 0 V source, the distortion deck of each option with gate units stopped in its first microseconds at "Timestep too small", at that source's branch, and looser tolerances did not help the mix. On this kit the deck ties vss to ground through 1 mOhm, and every deck ran under sky130's tolerances. The deck's floor with linear capacitors stayed at 3.8e-11% to 4.5e-11%.

## fc at each point

| point | mim (Hz) | mos (Hz) | mix (Hz) |
|---|---|---|---|
| tt 0 C | 98.55 | 104.96 | 100.90 |
| tt 27 C | 98.61 | 99.20 | 98.97 |
| tt 70 C | 98.48 | 93.13 | 96.65 |
| ss 0 C | 96.51 | 187.67 | 117.03 |
| ss 27 C | 96.56 | 161.12 | 112.89 |
| ss 70 C | 96.39 | 128.16 | 105.92 |
| ff 0 C | 100.52 | 82.33 | 93.31 |
| ff 27 C | 100.59 | 81.96 | 93.18 |
| ff 70 C | 100.51 | 81.25 | 92.80 |
| sf 0 C | 98.08 | 116.72 | 104.18 |
| sf 27 C | 98.12 | 107.43 | 101.42 |
| sf 70 C | 97.98 | 98.26 | 98.23 |
| fs 0 C | 99.03 | 96.02 | 98.07 |
| fs 27 C | 99.10 | 92.63 | 96.84 |
| fs 70 C | 98.99 | 88.74 | 95.23 |
| passives_high 0 C | 89.99 | 104.96 | 94.98 |
| passives_high 27 C | 90.04 | 99.20 | 93.26 |
| passives_high 70 C | 89.92 | 93.13 | 91.22 |
| passives_low 0 C | 108.93 | 104.96 | 107.60 |
| passives_low 27 C | 108.99 | 99.20 | 105.42 |
| passives_low 70 C | 108.86 | 93.13 | 102.80 |

The mim column gives the spread of the transconductors alone, since cmim has no temperature term and holds its value at the process corners. Over process and temperature fc runs from 96.39 Hz (ss 70 C) to 100.59 Hz (ff 27 C), -2.3% and +2.0% about tt and 27 C, and it moves by less than 0.2% from 0 to 70 C at any corner. On sky130 the same spread was 2.7% to 5.0% from 0 to 70 C alone. With cmim's passive spread and the transconductors' share, the greatest fc over the least is 1.21, against the window's 1.27. The least point sits at 0.912 of fc at tt and 27 C and the greatest at 1.105, so fc at tt and 27 C must lie between 96.5 and 101.3 Hz for the row, and between 98.4 and 99.3 Hz for the study's 2% on both sides. The sizing puts it at 98.61 Hz.

The thick-oxide gate capacitance does not help here. Its threshold is near vcm, so its capacitance falls steeply where the threshold rises: at ss and 0 C (vcm 0.54 V) the mos option reads 187.67 Hz, and at ff (vcm 0.66 V) 81.25 Hz, a ratio of 2.31. At tt its fc falls by 11% from 0 to 70 C as the threshold drops. In the mix the gates hold 40% of each node and move fc the same way, to 117.03 Hz at ss and 0 C. The gate moves against cmim at no corner of the lock, since the passive corners leave the transistors at tt.

## Summary

| figure | mim | mos | mix |
|---|---|---|---|
| least fc | 89.92 Hz, passives_high 70 C | 81.25 Hz, ff 70 C | 91.22 Hz, passives_high 70 C |
| greatest fc | 108.99 Hz, passives_low 27 C | 187.67 Hz, ss 0 C | 117.03 Hz, ss 0 C |
| low-side margin | 2.18% | -7.67% (outside) | 3.66% |
| high-side margin | 2.76% | -40.32% (outside) | -4.30% (outside) |
| rows of the linear bench missed | none | fc, atten_1k | fc |
| MIM unit at nominal, low and high | 671.2, 604.4 and 738.0 fF | none | 429.8, 387.1 and 472.6 fF |
| MIM share of C1 and C2 | 0.90 and 0.93 | 0 | 0.60 and 0.60 |
| capacitor area | 5343 um2 | 10266 um2 | 3600 um2 (3417 um2 of cmim over 3600 um2 of gate) |
| C(V) THD at tt 27 C, ss 0 C and ff 70 C | 4.2e-11%, 5.0e-11% and 5.7e-11% (the deck's floor) | 0.063%, 0.117% and 0.016% | 0.022%, 0.042% and 0.0056% |
| gate leakage at ff and 70 C | none | 0 A (not modelled) | 0 A (not modelled) |
| fc step of one MIM unit of C2 at tt and 27 C, simulated and by the sizing | +12.71% and +12.70% | none | +8.03% and +8.04% |
| fc step of one gate unit of C2 at tt and 27 C, simulated and by the sizing | none | +3.06% and +3.02% | +2.16% and +2.14% |
| fc without that unit at the point of greatest fc | 122.71 Hz | 192.99 Hz | 128.31 Hz (MIM) and 118.49 Hz (gate) |
| meets every condition | yes | no, fc and atten_1k outside at the process corners | no, fc outside at ss 0 C and 27 C |

The margins and conditions are those of the sky130 study. The gate units' C(V) distortion is about nine times sky130's (0.117% against 0.0125% for gates alone at ss 0 C), because the thick-oxide gate sits near threshold, where its capacitance bends most. It would still be far under the 1% of the THD row.

## Gate leakage

The thick-oxide models switch gate tunnelling on (swigate = 1) but set its prefactors to zero (iginvlw and igovw are 0 in every bin of sg13g2_moshv_parm.lib), so ngspice reads exactly 0 A. The chosen option has no gate unit, so no gate capacitor can leak.

## Choice

We chose cmim alone. It is the only option that meets every condition. The mix would take 3600 um2 against 5343 um2, but its gates carry the process spread of the thick-oxide threshold into fc and leave the window at ss and 0 C. Gate capacitance alone spreads fc by a factor of 2.3. The chosen option's margins are thin on both sides (2.18% low, 2.76% high), and they are set by cmim's own 10% at the passive corners, so only the sizing's centring holds them. Wiring that extraction adds to C2 lowers every fc and eats the low side, which is 1.9 Hz at passives_high 70 C, so fc will be centred again after extraction in step 6.

One MIM unit of C2 moves fc by 12.7%, far past the high-side margin, so cap_unit_dropped leaves the window at 6 of the 21 points (the signoff run of lpf2-sg13g2 on the netlist of commit 624ae62, 101.5 to 122.7 Hz).

## Runs

| figures | run |
|---|---|
| every table of this part | `make capstudy KIT=sg13g2` at commit 741e014 |
| fc of the chosen design in signoff | `signoff run signoff/lpf2-sg13g2.toml` on the netlist of commit 624ae62, fc met on the schematic from 89.92 Hz (passives_high 70 C) to 108.99 Hz (passives_low 27 C), as in the study |
