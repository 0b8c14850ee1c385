# lpf2 capacitor study on sky130

The cutoff of lpf2 moves as 1/C2 and with Gm, so the capacitors of both nodes must hold their value over the seven corners of the lock at 0, 27 and 70 C. A sky130 MIM unit spreads by -12.7% and +13.7% between the passive corners (165.6 and 215.7 fF against 189.7 fF for the 9.59 um unit below), which is more than the window of 88 to 112 Hz leaves once the transconductors have taken their share. We compared three ways of building C1 and C2 on the schematic and chose gate capacitance under MIM. It keeps fc at least 2.2% inside the window at all 21 points and takes the least area.

## The options

| option | how each node is built | C1 | C2 |
|---|---|---|---|
| mim | floating cap_mim_m3_1 between the two nets of the node, in two plate-swapped halves (n1p over n1n and n1n over n1p) | 2 units of 13.34 um | 4 units of 13.34 um |
| mos | nfet_01v8_lvt gate on each net of the node, with source, drain and bulk on vss, at twice the differential value on each side | 2 units a side, W 18.04 um | 4 units a side, W 21.34 um |
| mix | the MIM of the first option over the gate capacitors of the second, so the gates lie under the plates | 2 MIM units of 9.59 um and 1 gate unit a side of W 13.985 um | 4 MIM units of 9.59 um and 2 gate units a side of W 20.585 um |

Every gate unit has L 5 um. The capacitor option is a field of the sized design. The hand sizing takes the kit's own choice (mix on sky130), and the study forces each option in turn. The sizing builds the units like this:

- A floating capacitor adds its MIM value to its node. Two grounded gate capacitors Cg give Cg/2 between the nets, so each side carries twice the differential value that it adds.
- MIM units follow the kit's area term and edge term (sw_cap_mim_ca and sw_cap_mim_dw) at the nominal, low and high corners. At tt these are the 2.0 fF/um2 and 0.15 um that caparray uses. The counts are even, so that each node's MIM splits into equal plate-swapped halves.
- Gate units take their value from the sizing's own probe run, which holds one nfet_01v8_lvt of W 10 um and L 5 um with its gate at vcm (34.21 fF per um of width at tt and 27 C, or 6.84 fF/um2). Every unit keeps that length and scales by its width. Widths stay between 7 and 50 um, in the model bin of the probe unit and within the row drawer's bound.
- C1 starts from 2 MIM units and 2 gate units a side, and C2 has twice as many of each. A count doubles where a unit would outgrow its largest size and halves where it would fall under its least, which is why the mix has one gate unit a side in C1.
- In the mix the MIM share of each node is the one at which the MIM and the gate capacitors under it cover the same area, at most 60%. On sky130 that share is 0.45, because the devices already bring 0.218 pF to node 1 and 0.21 pF to node 2.
- fc is centred between the passive extremes that the sizing predicts at tt and 27 C, and the gate capacitors fill each node up to the Butterworth value exactly, so Q is 0.707 in the mos and mix options. In the mim option the devices' own capacitance, nearly equal at the two nodes, leaves Q near 0.76.

## Running it

`make capstudy KIT=sky130` sizes lpf2 once for each option and runs the linear bench of every option at each of the 21 points, with the kit's models for that corner included as signoff includes them. It then takes one unit of each kind out of C2, runs the distortion and leakage decks, and writes `build/capstudy/sky130/capstudy.md` and `capstudy.csv`. Two ngspice runs go at a time, each on one thread. The whole study takes 2.5 minutes on a quiet machine and took 5.5 minutes on a busy one. Every figure below comes from its run at commit f6459c0.

## fc at each point

| point | mim (Hz) | mos (Hz) | mix (Hz) |
|---|---|---|---|
| tt 0 C | 96.61 | 95.23 | 96.12 |
| tt 27 C | 98.72 | 97.55 | 98.28 |
| tt 70 C | 101.32 | 100.71 | 101.19 |
| ss 0 C | 93.66 | 97.44 | 95.63 |
| ss 27 C | 95.97 | 99.88 | 97.96 |
| ss 70 C | 98.82 | 102.89 | 100.91 |
| ff 0 C | 99.52 | 94.94 | 97.43 |
| ff 27 C | 101.33 | 97.15 | 99.41 |
| ff 70 C | 103.66 | 99.95 | 101.97 |
| sf 0 C | 98.50 | 95.86 | 97.38 |
| sf 27 C | 100.42 | 98.06 | 99.45 |
| sf 70 C | 102.75 | 100.91 | 102.02 |
| fs 0 C | 94.83 | 94.82 | 95.05 |
| fs 27 C | 97.07 | 97.43 | 97.42 |
| fs 70 C | 99.30 | 99.86 | 99.72 |
| passives_high 0 C | 85.89 | 95.23 | 89.95 |
| passives_high 27 C | 87.77 | 97.55 | 91.98 |
| passives_high 70 C | 90.06 | 100.71 | 94.68 |
| passives_low 0 C | 109.36 | 95.23 | 102.64 |
| passives_low 27 C | 111.73 | 97.55 | 104.98 |
| passives_low 70 C | 114.72 | 100.71 | 108.10 |

MIM alone leaves the window at both passive corners (85.89 Hz at passives_high 0 C and 114.72 Hz at passives_low 70 C, three points outside). Its spread over the 21 points is 1.336 to 1, where the window allows 1.273. The gate capacitance does not see the passive corners, but it follows vcm (vdd/2) and the process, so ss (vcm 0.54 V, less gate capacitance) reads higher than MIM there and ff (vcm 0.66 V) lower. Its spread is 1.085. In the mix the two spreads shrink each other to 1.202, and both of its extremes lie at the passive corners. Every option also rises by about 5% from 0 to 70 C at each process corner. The transconductors bring that rise, since the gate capacitance falls by only 0.9% over the same range and the MIM model has no temperature term.

## Summary

| figure | mim | mos | mix |
|---|---|---|---|
| least fc | 85.89 Hz, passives_high 0 C | 94.82 Hz, fs 0 C | 89.95 Hz, passives_high 0 C |
| greatest fc | 114.72 Hz, passives_low 70 C | 102.89 Hz, ss 70 C | 108.10 Hz, passives_low 70 C |
| low-side margin | -2.40% (outside) | 7.75% | 2.22% |
| high-side margin | -2.37% (outside) | 8.86% | 3.60% |
| spread, greatest over least fc | 1.336 | 1.085 | 1.202 |
| other rows of the linear bench (dc_gain, atten_1k, supply_current, noise) | met | met | met |
| MIM unit at nominal, low and high | 364.0, 319.4 and 411.6 fF | none | 189.7, 165.6 and 215.7 fF |
| MIM share of each node | 0.77 and 0.87 | 0 | 0.45 |
| capacitor area | 1068 um2 | 1214 um2 | 552 um2 |
| C(V) THD at tt 27 C, ss 0 C and ff 70 C | under 1e-10% | 0.0072%, 0.0126% and 0.0039% | 0.0035%, 0.0061% and 0.0019% |
| gate leakage at ff and 70 C | none | 0 A (not modelled) | 0 A (not modelled) |
| fc step of one MIM unit of C2 at tt and 27 C | +25.40% | none | +13.17% |
| fc step of one gate unit of C2 at tt and 27 C | none | +13.74% | +12.77% |
| the same steps from the sizing | +24.45% | +12.24% | +12.74% and +11.75% |
| fc without that unit at the point of greatest fc | 143.03 Hz | 116.87 Hz | 121.28 Hz (MIM) and 123.00 Hz (gate) |

The margins are fractions of fc at the worst point (112 Hz over the greatest fc, and the least fc over 88 Hz). The study asks for 2% on both sides. A gate unit taken from one side of a grounded node moves fc by about 1/(2N) of the gates' share for N units a side. The sizing counts that first-order step. The series value of two unequal sides would read more, but node 2's CMFB holds part of the common mode that unequal sides give, and the schematic lies between the two, 9% above the sizing in the mix.

## Distortion from C(V)

The study measures the distortion that the capacitors alone add. Its deck holds the option's kit capacitors and the devices' share of each node as linear capacitors, and replaces the four transconductors and the CMFB by ideal controlled sources at the sized Gm (0.6708 nS), so that nothing else bends. It drives 150 mVpp differential at 10 Hz, settles for one period, and sums the first nine harmonics over the next two. The same deck with linear capacitors of equal value reads under 1e-10%, which is the deck's own floor, and the MIM model reads at that floor too.

For the grounded gates we checked the figure by hand. About vcm the unit's capacitance bends by -1.46 /V2 (0.3317, 0.3421 and 0.3500 pF at 0.55, 0.60 and 0.65 V for W 10 um). A grounded pair then holds a differential charge of (Cg/2)(vd + curvature x vd^3 / 12). Its third harmonic, a current into the output node through the filter's impedance there at 30 Hz, gives 0.0072% for the mos option at tt and 27 C, where the deck reads 0.0072%. Node 1 swings only 2 pi f C2 / Gm (16%) of the output at 10 Hz, so its share is negligible. `tests/test_lpf2_capacitors.py` repeats this comparison within 30%.

The whole THD row, transconductors included, is measured by the thd bench of lpf2-sky130. The capacitors' part is at most 0.0061% in the mix, far under the 1% of the row.

## Gate leakage

The kit's nfet_01v8_lvt models switch off gate tunnelling (igcmod = 0 and igbmod = 0 in all 40 bins), so ngspice reads exactly 0 A at the gate units at ff and 70 C, against an output branch of 99.5 pA at each node. The source, drain and bulk of every unit sit on vss, so no junction leaks either. Real tunnelling through the 4.1 nm oxide at 0.66 V is not in the models, and the schematic cannot show it. The leakage condition of the study is therefore met only as far as the models go.

## Area

The capacitor area is the sum of the units, W x L of each MIM plate and of each gate. In the mix the gates lie under the plates, so the larger of the two (552 um2 each) sets the area. The gaps between units, the dummy units and the rings are not counted, because the layout draws them in step 5. They add to every option, and more to the options with more units.

## Choice

We chose the mix. It is the option of least area that meets every condition with margin, at 552 um2 against 1068 um2 for MIM alone and 1214 um2 for gate capacitance alone. MIM alone misses fc at both passive corners. Gate capacitance alone meets every condition with far wider margins, at 2.2 times the area of the mix. The mix keeps under half of the MIM's passive spread, and the gate capacitance under it costs no area of its own.

The mix has little room on the low side (2.22%, against 3.60% on the high side). Its spread of 1.202 would leave 2.9% on each side if fc were centred on the 21 points rather than on the passive extremes that the sizing predicts at 27 C, and wiring added by extraction lowers every fc. fc must therefore be centred again through Gm at step 5 if the extracted low side needs it. Where that cannot keep 2% on both sides, gate capacitance alone is the fallback, and it costs about 660 um2 more.

## Margin and the step of one unit of C2

The fault cap_unit_dropped takes one unit of C2 out of the netlist and must push fc past 112 Hz at some point. Its patch writes one MIM unit of C2 less (189.7 fF of the node's 1.673 pF).

| figure for step 5 | schematic, mix |
|---|---|
| least high-side margin | 3.60% (108.10 Hz at passives_low 70 C) |
| least low-side margin | 2.22% (89.95 Hz at passives_high 0 C) |
| fc step of one MIM unit of C2 at tt 27 C | +13.17% (sizing +12.74%) |
| fc step of one gate unit of C2 on one side at tt 27 C | +12.77% (sizing +11.75%) |
| fc at passives_low 70 C without one MIM unit or one gate unit of C2 | 121.28 Hz and 123.00 Hz |

Either step is more than three times the high-side margin. Wiring that extraction adds to C2 lowers every fc, which widens the high-side margin and narrows the low side. About 2.2% more capacitance on C2 (some 37 fF) would bring passives_high 0 C to 88 Hz, unless fc is centred again. Step 5 repeats these figures on the extracted netlist.

## Runs

| figures | run |
|---|---|
| every table above | `make capstudy KIT=sky130` at commit f6459c0 |
| fc of the chosen design in signoff | `signoff run signoff/lpf2-sky130.toml` at commit 21b89e5 (SIGNOFF OPEN), row fc met on the schematic from 89.953 Hz (passives_high 0 C) to 108.1 Hz (passives_low 70 C), as in the study |
| the unit's C(V) and the hand estimate of the distortion | `tests/test_lpf2_capacitors.py` |
