# lpf2 capacitor study on sky130

The cutoff of lpf2 moves as 1/C2 and with Gm, so the capacitors of both nodes must hold their value over the seven corners of the lock at 0, 27 and 70 C. A 10 um sky130 MIM unit spreads by -12.7% and +13.6% between the passive corners, which is more than the window of 88 to 112 Hz leaves once the transconductors have taken their share. We compared three ways of building C1 and C2 on the schematic and chose gate capacitance under MIM. It keeps fc at least 2.6% inside the window at all 21 points and takes the least area.

## The options

| option | how each node is built | C1 | C2 |
|---|---|---|---|
| mim | floating cap_mim_m3_1 between the two nets of the node, in two plate-swapped halves (n1p over n1n and n1n over n1p) | 2 units of 12.96 um | 4 units of 12.96 um |
| mos | nfet_01v8_lvt gate on each net of the node, with source, drain and bulk on vss, at twice the differential value on each side | 2 units a side, W 16.775 um | 4 units a side, W 20.075 um |
| mix | the MIM of the first option over the gate capacitors of the second, so the gates lie under the plates | 2 MIM units of 9.28 um and 1 gate unit a side of W 12.83 um | 4 MIM units of 9.28 um and 2 gate units a side of W 19.43 um |

Every gate unit has L 5 um. The capacitor option is a field of the sized design. The hand sizing takes the kit's own choice (mix on sky130), and the study forces each option in turn. The sizing builds the units like this:

- A floating capacitor adds its MIM value to its node. Two grounded gate capacitors Cg give Cg/2 between the nets, so each side carries twice the differential value that it adds.
- MIM units follow the kit's area term and edge term (sw_cap_mim_ca and sw_cap_mim_dw) at the nominal, low and high corners. The counts are even, so that each node's MIM splits into equal plate-swapped halves for caparray.
- Gate units take their value from the sizing's own probe run, which holds one nfet_01v8_lvt of W 10 um and L 5 um with its gate at vcm (34.21 fF per um of width at tt and 27 C, or 6.84 fF/um2). Every unit keeps that length and scales by its width. Widths stay between 7 and 50 um, in the model bin of the probe unit and within the row drawer's bound.
- C1 starts from 2 MIM units and 2 gate units a side, and C2 has twice as many of each. A count doubles where a unit would outgrow its largest size and halves where it would fall under its least, which is why the mix has one gate unit a side in C1.
- In the mix the MIM share of each node is the one at which the MIM and the gate capacitors under it cover the same area, at most 60%. On sky130 that share is 0.45, because the devices already bring 0.218 pF to node 1 and 0.21 pF to node 2.
- fc is centred between the passive extremes that the sizing predicts at tt and 27 C, and the gate capacitors fill each node up to the Butterworth value exactly, so Q is 0.707 in the mos and mix options. In the mim option the devices' own capacitance, nearly equal at the two nodes, leaves Q at 0.76.

## Running it

`make capstudy KIT=sky130` sizes lpf2 once for each option and runs the linear bench of every option at each of the 21 points, with the kit's models for that corner included as signoff includes them. It then takes one unit of each kind out of C2, runs the distortion and leakage decks, and writes `build/capstudy/sky130/capstudy.md` and `capstudy.csv`. Two ngspice runs go at a time, each on one thread, and the whole study takes about 2.5 minutes here. Every figure below comes from its run at commit 9ec6a69.

## fc at each point

| point | mim (Hz) | mos (Hz) | mix (Hz) |
|---|---|---|---|
| tt 0 C | 96.70 | 95.31 | 96.15 |
| tt 27 C | 98.80 | 97.67 | 98.37 |
| tt 70 C | 101.46 | 100.76 | 101.24 |
| ss 0 C | 93.86 | 97.37 | 95.68 |
| ss 27 C | 96.18 | 99.79 | 98.01 |
| ss 70 C | 99.04 | 102.77 | 100.94 |
| ff 0 C | 99.49 | 95.05 | 97.40 |
| ff 27 C | 101.42 | 97.26 | 99.50 |
| ff 70 C | 104.27 | 100.50 | 102.50 |
| sf 0 C | 98.71 | 96.12 | 97.56 |
| sf 27 C | 100.63 | 98.32 | 99.64 |
| sf 70 C | 102.98 | 101.13 | 102.20 |
| fs 0 C | 94.81 | 94.77 | 94.94 |
| fs 27 C | 97.29 | 97.49 | 97.50 |
| fs 70 C | 107.13 | 107.32 | 107.32 |
| passives_high 0 C | 86.45 | 95.31 | 90.33 |
| passives_high 27 C | 88.33 | 97.67 | 92.42 |
| passives_high 70 C | 90.71 | 100.76 | 95.11 |
| passives_low 0 C | 108.76 | 95.31 | 102.25 |
| passives_low 27 C | 111.13 | 97.67 | 104.66 |
| passives_low 70 C | 114.14 | 100.76 | 107.70 |

MIM alone leaves the window at both passive corners (86.45 Hz at passives_high 0 C and 114.14 Hz at passives_low 70 C). Its spread over the 21 points is 1.320 to 1, where the window allows 1.273. The gate capacitance does not see the passive corners, but it follows vcm (vdd/2) and the process, so ss (vcm 0.54 V, less gate capacitance) reads higher than MIM there and ff (vcm 0.66 V) lower. Its spread is 1.132. In the mix the two spreads shrink each other to 1.192, and both of its extremes lie at the passive corners. Every option also rises from 0 to 70 C, by about 5% at tt and 13% at fs. The transconductors bring that rise, since the gate capacitance falls by only 0.9% over the same range and the MIM model has no temperature term.

## Summary

| figure | mim | mos | mix |
|---|---|---|---|
| least fc | 86.45 Hz, passives_high 0 C | 94.77 Hz, fs 0 C | 90.33 Hz, passives_high 0 C |
| greatest fc | 114.14 Hz, passives_low 70 C | 107.32 Hz, fs 70 C | 107.70 Hz, passives_low 70 C |
| low-side margin | -1.76% (outside) | 7.69% | 2.65% |
| high-side margin | -1.87% (outside) | 4.37% | 4.00% |
| spread, greatest over least fc | 1.320 | 1.132 | 1.192 |
| other rows of the linear bench (dc_gain, atten_1k, supply_current, noise) | met | met | met |
| MIM unit at nominal, low and high | 343.7, 301.5 and 388.8 fF | none | 177.8, 155.1 and 202.3 fF |
| MIM share of each node | 0.76 and 0.87 | 0 | 0.45 |
| capacitor area | 1008 um2 | 1138 um2 | 517 um2 |
| C(V) THD at tt 27 C, ss 0 C and ff 70 C | under 1e-10% | 0.0067%, 0.0117% and 0.0037% | 0.0032%, 0.0057% and 0.0018% |
| gate leakage at ff and 70 C | none | 0 A (not modelled) | 0 A (not modelled) |
| fc step of one MIM unit of C2 at tt and 27 C | +25.11% | none | +12.84% |
| fc step of one gate unit of C2 at tt and 27 C | none | +13.32% | +12.31% |
| the same steps from the sizing | +24.20% | +12.00% | +12.45% and +11.57% |
| fc without that unit at the point of greatest fc | 142.06 Hz | 121.48 Hz | 120.50 Hz (MIM) and 121.96 Hz (gate) |

The margins are fractions of fc at the worst point (112 Hz over the greatest fc, and the least fc over 88 Hz). The study asks for 2% on both sides. A gate unit taken from one side of a grounded node moves fc by about 1/(2N) of the gates' share for N units a side. The sizing counts that first-order step. The series value of two unequal sides would read more, but node 2's CMFB holds part of the common mode that unequal sides give, and the schematic lies between the two, 6% above the sizing in the mix.

## Distortion from C(V)

The study measures the distortion that the capacitors alone add. Its deck holds the option's kit capacitors and the devices' share of each node as linear capacitors, and replaces the four transconductors and the CMFB by ideal controlled sources at the sized Gm (0.6743 nS), so that nothing else bends. It drives 150 mVpp differential at 10 Hz, settles for one period, and sums the first nine harmonics over the next two. The same deck with linear capacitors of equal value reads under 1e-10%, which is the deck's own floor, and the MIM model reads at that floor too.

For the grounded gates we checked the figure by hand. About vcm the unit's capacitance bends by -1.46 /V2 (0.3317, 0.3421 and 0.3500 pF at 0.55, 0.60 and 0.65 V for W 10 um). A grounded pair then holds a differential charge of (Cg/2)(vd + curvature x vd^3 / 12). Its third harmonic, a current into the output node through the filter's impedance there at 30 Hz, gives 0.0067% for the mos option at tt and 27 C, where the deck reads 0.0067%. Node 1 swings only 2 pi f C2 / Gm (15%) of the output at 10 Hz, so its share is negligible. `tests/test_lpf2_capacitors.py` repeats this comparison within 30%.

The whole THD row, transconductors included, is measured by the thd bench of lpf2-sky130. The capacitors' part is at most 0.0057% in the mix, far under the 1% of the row.

## Gate leakage

The kit's nfet_01v8_lvt models switch off gate tunnelling (igcmod = 0 and igbmod = 0 in all 40 bins), so ngspice reads exactly 0 A at the gate units at ff and 70 C, against an output branch of 102 pA at each node. The source, drain and bulk of every unit sit on vss, so no junction leaks either. Real tunnelling through the 4.1 nm oxide at 0.66 V is not in the models, and the schematic cannot show it. The leakage condition of the study is therefore met only as far as the models go.

## Area

The capacitor area is the sum of the units, W x L of each MIM plate and of each gate. In the mix the gates lie under the plates, so the larger of the two (517 um2 each) sets the area. The gaps between units, the dummy units and the rings are not counted, because the layout draws them in step 5. They add to every option, and more to the options with more units.

## Choice

We chose the mix. It is the option of least area that meets every condition with margin, at 517 um2 against 1008 um2 for MIM alone and 1138 um2 for gate capacitance alone. MIM alone misses fc at both passive corners. Gate capacitance alone meets every condition with wider margins, at 2.2 times the area of the mix. The mix keeps under half of the MIM's passive spread, and the gate capacitance under it costs no area of its own.

The mix has less room on the low side (2.65%) than on the high side (4.00%). Its spread of 1.192 would leave 3.3% on each side if fc were centred on the 21 points rather than on the passive extremes at 27 C, and wiring added by extraction lowers every fc. fc is therefore centred again through Gm at step 5 if the extracted low side needs it.

## Margin and the step of one unit of C2

The fault cap_unit_dropped takes one unit of C2 out of the netlist and must push fc past 112 Hz at some point. Its patch writes one MIM unit of C2 less (177.8 fF of the node's 1.586 pF).

| figure for step 5 | schematic, mix |
|---|---|
| least high-side margin | 4.00% (107.70 Hz at passives_low 70 C) |
| least low-side margin | 2.65% (90.33 Hz at passives_high 0 C) |
| fc step of one MIM unit of C2 at tt 27 C | +12.84% (sizing +12.45%) |
| fc step of one gate unit of C2 on one side at tt 27 C | +12.31% (sizing +11.57%) |
| fc at passives_low 70 C without one MIM unit or one gate unit of C2 | 120.50 Hz and 121.96 Hz |

Either step is three times the high-side margin. Wiring that extraction adds to C2 lowers every fc, which widens the high-side margin and narrows the low side. About 2.6% more capacitance on C2 (some 40 fF) would bring passives_high 0 C to 88 Hz, unless fc is centred again. Step 5 repeats these figures on the extracted netlist.

## Runs

| figures | run |
|---|---|
| every table above | `make capstudy KIT=sky130` at commit 9ec6a69 |
| fc of the chosen design in signoff | `signoff run signoff/lpf2-sky130.toml` at commit 9ec6a69, row fc met on the schematic from 90.332 Hz (passives_high 0 C) to 107.7 Hz (passives_low 70 C), the same as the study |
| the unit's C(V) and the hand estimate of the distortion | `tests/test_lpf2_capacitors.py` |
