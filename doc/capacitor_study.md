# lpf2 capacitor study on sky130

The cutoff of lpf2 moves as 1/C2 and with Gm, so the capacitors of both nodes must hold their value over the seven corners of the lock at 0, 27 and 70 C. A sky130 MIM capacitor spreads by -12.7% and +13.6% between the passive corners, which nearly fills the window of 88 to 112 Hz on its own. We compared three ways of building C1 and C2 on the schematic and chose gate capacitance under MIM. It keeps fc at least 3.0% inside the window at all 21 points and takes the least area.

## The options

| option | how each node is built | C1 | C2 |
|---|---|---|---|
| mim | floating cap_mim_m3_1 between the two nets of the node, in two plate-swapped halves (n1p over n1n and n1n over n1p) | 2 units of 13.48 um | 4 units of 13.48 um |
| mos | nfet_01v8_lvt gate on each net of the node, with source, drain and bulk on vss, at twice the differential value on each side | 2 units a side, W 22.165 um | 4 units a side, W 21.5 um |
| mix | the MIM of the first option over the gate capacitors of the second, so the gates lie under the plates | 2 MIM units of 9.935 um and 2 gate units a side of W 10.315 um | 4 MIM units of 9.935 um and 4 gate units a side of W 9.655 um |

Every gate unit has L 5 um. The capacitor option is a field of the sized design. The hand sizing takes the kit's own choice (mix on sky130), and the study forces each option in turn. The sizing builds the units like this:

- A floating capacitor of a node is its MIM value. Two grounded gate capacitors Cg give Cg/2 between the nets, so each side carries twice the differential value that it adds.
- MIM units follow the kit's area term and edge term (sw_cap_mim_ca and sw_cap_mim_dw) at the nominal, low and high corners. The counts are even, so that each node's MIM splits into equal plate-swapped halves for caparray.
- Gate units take their value from the sizing's own probe run, which holds one nfet_01v8_lvt of W 10 um and L 5 um with its gate at vcm (34.21 fF per um of width at tt and 27 C, or 6.84 fF/um2). Every unit keeps that length and scales by its width. Widths stay between 7 and 50 um, in the model bin of the probe unit and within the row drawer's bound.
- C1 has 2 MIM units and 2 gate units a side, and C2 twice as many. A count doubles only where a unit would outgrow its largest size.
- In the mix the MIM share of each node is the one at which the MIM and the gate capacitors under it cover the same area, at most 60%. On sky130 that share is 0.51.
- fc is centred between the passive extremes, and the gate capacitors fill each node up to the Butterworth value exactly, so Q is 0.707 in the mos and mix options. In the mim option the devices' own capacitance leaves Q at 0.697.

## Running it

`make capstudy KIT=sky130` sizes lpf2 once for each option and runs the linear bench of every option at each of the 21 points, with the kit's models for that corner included as signoff includes them. It then takes one unit of C2 out of each netlist, runs the distortion and leakage decks, and writes `build/capstudy/sky130/capstudy.md` and `capstudy.csv`. Two ngspice runs go at a time, each on one thread, and the whole study takes about 2 minutes here. Every figure below comes from its run at commit c9b9be4.

## fc at each point

| point | mim (Hz) | mos (Hz) | mix (Hz) |
|---|---|---|---|
| tt 0 C | 99.58 | 98.46 | 99.54 |
| tt 27 C | 100.18 | 99.39 | 100.30 |
| tt 70 C | 100.95 | 100.63 | 101.27 |
| ss 0 C | 101.09 | 105.55 | 103.54 |
| ss 27 C | 101.79 | 106.26 | 104.26 |
| ss 70 C | 102.53 | 107.05 | 105.04 |
| ff 0 C | 97.11 | 92.96 | 95.66 |
| ff 27 C | 97.85 | 94.05 | 96.56 |
| ff 70 C | 99.28 | 95.96 | 98.20 |
| sf 0 C | 97.04 | 94.74 | 96.44 |
| sf 27 C | 97.87 | 95.92 | 97.43 |
| sf 70 C | 98.87 | 97.40 | 98.66 |
| fs 0 C | 102.43 | 102.85 | 103.11 |
| fs 27 C | 103.06 | 103.74 | 103.86 |
| fs 70 C | 107.84 | 108.59 | 108.70 |
| passives_high 0 C | 88.48 | 98.46 | 92.90 |
| passives_high 27 C | 89.02 | 99.39 | 93.59 |
| passives_high 70 C | 89.73 | 100.63 | 94.51 |
| passives_low 0 C | 112.80 | 98.46 | 106.61 |
| passives_low 27 C | 113.47 | 99.39 | 107.42 |
| passives_low 70 C | 114.35 | 100.63 | 108.49 |

MIM alone leaves the window at passives_low (three points, up to 114.35 Hz at 70 C) and keeps only 0.55% at passives_high 0 C. The gate capacitance does not see the passive corners, but it follows vcm (vdd/2) and the process, so ss (vcm 0.54 V, less gate capacitance) reads high and ff (vcm 0.66 V) reads low. In the mix the two spreads shrink each other. Its extremes are set by the transconductors at fs and 70 C (108.70 Hz) and by the MIM at passives_high and 0 C (92.90 Hz).

## Summary

| figure | mim | mos | mix |
|---|---|---|---|
| least fc | 88.48 Hz, passives_high 0 C | 92.96 Hz, ff 0 C | 92.90 Hz, passives_high 0 C |
| greatest fc | 114.35 Hz, passives_low 70 C | 108.59 Hz, fs 70 C | 108.70 Hz, fs 70 C |
| low-side margin | 0.55% | 5.64% | 5.56% |
| high-side margin | -2.05% (outside) | 3.14% | 3.03% |
| other rows of the linear bench (dc_gain, atten_1k, supply_current, noise) | met | met | met |
| MIM unit at nominal, low and high | 371.6, 326.1 and 420.1 fF | none | 203.4, 177.6 and 231.1 fF |
| MIM share of each node | 0.95 and 0.93 | 0 | 0.51 |
| capacitor area | 1090 um2 | 1303 um2 | 592 um2 |
| C(V) THD at tt 27 C, ss 0 C and ff 70 C | under 1e-10% | 0.0069%, 0.0120% and 0.0037% | 0.0031%, 0.0054% and 0.0017% |
| gate leakage at ff and 70 C | none | 0 A (not modelled) | 0 A (not modelled) |
| unit taken out of C2 | XC2_1 (MIM) | XG2P_1 (gate) | XC2_1 (MIM) |
| fc step of that unit at tt and 27 C | +29.17% | +13.88% | +14.39% |
| the same step from the sizing | +28.39% | +14.65% | +14.10% |
| fc without that unit at the point of greatest fc | 147.35 Hz | 123.59 Hz | 124.46 Hz |

The margins are fractions of fc at the worst point (112 Hz over the greatest fc, and the least fc over 88 Hz). The study asks for 2% on both sides.

## Distortion from C(V)

The study measures the distortion that the capacitors alone add. Its deck holds the option's kit capacitors and the devices' share of each node as linear capacitors, and replaces the four transconductors and the CMFB by ideal controlled sources at the sized Gm (0.7065 nS), so that nothing else bends. It drives 150 mVpp differential at 10 Hz, settles for one period, and sums the first nine harmonics over the next two. The same deck with linear capacitors of equal value reads under 1e-10%, which is the deck's own floor, and the MIM model reads at that floor too.

For the grounded gates we checked the figure by hand. About vcm the unit's capacitance bends by -1.46 /V2 (0.3317, 0.3421 and 0.3500 pF at 0.55, 0.60 and 0.65 V for W 10 um). A grounded pair then holds a differential charge of (Cg/2)(vd + curvature x vd^3 / 12), and its third harmonic, a current into the output node through the filter's impedance there at 30 Hz, gives 0.0069% for the mos option at tt and 27 C, where the deck reads 0.0069%. Node 1 swings only 2 pi f C2 / Gm (14%) of the output at 10 Hz, so its share is negligible. `tests/test_lpf2_capacitors.py` repeats this comparison within 30%.

The whole THD row, transconductors included, is measured by the thd bench of lpf2-sky130. The capacitors' part is at most 0.0054% in the mix, well under the 1% of the row.

## Gate leakage

The kit's nfet_01v8_lvt models switch off gate tunnelling (igcmod = 0 and igbmod = 0 in every bin), so ngspice reads exactly 0 A at the gate units at ff and 70 C, against an output branch of 107 pA at each node. The source, drain and bulk of every unit sit on vss, so no junction leaks either. Real tunnelling through the 4.1 nm oxide at 0.66 V is not in the models, and the schematic cannot show it. The leakage condition of the study is therefore met only as far as the models go.

## Area

The capacitor area is the sum of the units, W x L of each MIM plate and of each gate. In the mix the gates lie under the plates, so the larger of the two (592 um2 each) sets the area. The gaps between units, the dummy units and the rings are not counted, because the layout draws them in step 5. They add to every option, and more to the options with more units.

## Choice

We chose the mix. It is the option of least area that meets every condition with margin, at 592 um2 against 1090 um2 for MIM alone and 1303 um2 for gate capacitance alone. MIM alone misses fc at passives_low. Gate capacitance alone also meets every condition, at 2.2 times the area of the mix. The mix keeps the passive spread of the MIM at half its size, and the gate capacitance under it costs no area of its own.

## Margin and the step of one unit of C2

The fault cap_unit_dropped takes one unit of C2 out of netlist and layout, and must push fc past 112 Hz at some point. In the mix it takes out one MIM unit of C2 (XC2_1, 203.4 fF of the node's 1.594 pF).

| figure for step 5 | schematic, mix |
|---|---|
| least high-side margin | 3.03% (108.70 Hz at fs 70 C) |
| least low-side margin | 5.56% (92.90 Hz at passives_high 0 C) |
| fc step of one MIM unit of C2 at tt 27 C | +14.39% (sizing +14.10%) |
| fc step of one gate unit of C2 on one side | +6.20% (sizing only) |
| fc at fs 70 C without XC2_1 | 124.46 Hz |

The MIM step is nearly five times the high-side margin, and even a gate unit, which moves fc by about 1/(2N) of its share as a grounded unit, crosses it twice over. After extraction the wiring adds to C2 and lowers every fc, which widens the high-side margin and narrows the low side. About 5.5% more capacitance on C2 would bring passives_high 0 C to 88 Hz, unless fc is centred again through Gm. Step 5 repeats these figures on the extracted netlist.

## Runs

| figures | run |
|---|---|
| every table above | `make capstudy KIT=sky130` at commit c9b9be4 |
| fc of the chosen design in signoff | `signoff run signoff/lpf2-sky130.toml` at commit 8662927, row fc met on the schematic from 92.896 Hz to 108.7 Hz (fs 70 C) |
| the unit's C(V) and the hand estimate of the distortion | `tests/test_lpf2_capacitors.py` |
