# cdac8

cdac8 is the 8-bit binary capacitor array of the SAR ADC that lpf2 drives. It is the general primitive `caparray` called with the specification's list of units:

    gold-tile caparray --kit sky130 --dev cap_mim_m3_1 --units 1,1,2,4,8,16,32,64,128 --pattern centroid
    gold-tile caparray --kit sg13g2 --dev cap_cmim --units 1,1,2,4,8,16,32,64,128 --pattern centroid

The 256 MIM units form a 16 by 16 grid inside one ring of dummy units and a closed ptap ring. Every top plate is on `top`, and each entry has its own bottom-plate net.

| port | entry | units | role |
|---|---|---|---|
| top | every entry | 256 | top plates, the comparator side |
| bd | 1 | 1 | terminating unit |
| b0 to b7 | 2 to 9 | 1, 2, 4, ..., 128 | bit k has 2^k units |
| vss | | | ptap ring, every dummy plate and the shield |

## Unit size

The only random term the kits model for a MIM is the spread of its area capacitance. The largest DNL step of a binary array is the MSB transition, where the 128 units of b7 replace the other 128 units. The step is the difference of two independent sums of 128 units, so its sigma is sqrt(256) = 16 unit sigmas, in LSB.

| | sky130 cap_mim_m3_1 | ihp-sg13g2 cap_cmim |
|---|---|---|
| default unit (W by L) | 2 by 2 um | 3 by 3 um |
| unit capacitance at tt, by hand | 2.0 fF/um2 x 2.15 um x 2.15 um = 9.245 fF | 1.5 fF/um2 x 9 um2 + 0.04 fF/um x 12 um = 13.98 fF |
| area spread of one unit | 0.47% / sqrt(4.62 um2) = 0.22% | 1% / sqrt(9 um2) = 0.33% |
| 3 sigma of the MSB step | 48 x 0.22% = 0.11 LSB | 48 x 0.33% = 0.16 LSB |
| whole array | 2.37 pF | 3.58 pF |

The sky130 model widens W and L by its edge term (0.15 um at tt) and has no perimeter term, while the ihp-sg13g2 model adds 0.04 fF per um of perimeter. On sky130 the smallest unit the generator draws already keeps the MSB step well inside the 0.5 LSB of the dnl row, and it gives the 2.4 pF array that the plan budgets for the sampling buffer. On ihp-sg13g2 a 2 by 2 um unit would put 3 sigma at 0.24 LSB, half of the row, so we take 3 by 3 um. A unit under 2.5 um is refused there, because the top strap and its TopVia2 (1.9 um wide) would then come closer to the unit's own bottom-plate contact than TopMetal1's spacing of 1.64 um allows.

## Placement

Every unit is paired with its mirror image through the array centre, and both go to the same entry, so an entry of even count has its centroid exactly on the centre. The two single units (bd and b0) share the innermost pair, which puts each of them half a pitch off the centre in x and y. The pairs are handed out in the order of an ordered-dither (Bayer) matrix over one half of the grid, the largest entry first, so b7 takes a checkerboard and each smaller entry a sparser lattice spread over the whole array. The grid of the specification's call, top row first (d is bd, 0 to 7 are b0 to b7, D a dummy):

    D D D D D D D D D D D D D D D D D D
    D 6 7 6 7 6 7 6 7 6 7 6 7 6 7 7 7 D
    D 7 4 7 5 7 4 7 5 7 4 7 5 7 5 7 6 D
    D 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 D
    D 7 5 7 2 7 5 7 3 7 5 7 3 7 5 7 4 D
    D 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 D
    D 7 4 7 5 7 4 7 5 7 4 7 5 7 4 7 5 D
    D 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 D
    D 7 5 7 3 7 5 7 1 0 5 7 3 7 5 7 2 D
    D 2 7 5 7 3 7 5 d 1 7 5 7 3 7 5 7 D
    D 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 D
    D 5 7 4 7 5 7 4 7 5 7 4 7 5 7 4 7 D
    D 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 D
    D 4 7 5 7 3 7 5 7 3 7 5 7 2 7 5 7 D
    D 7 6 7 6 7 6 7 6 7 6 7 6 7 6 7 6 D
    D 6 7 5 7 5 7 4 7 5 7 4 7 5 7 4 7 D
    D 7 7 7 6 7 6 7 6 7 6 7 6 7 6 7 6 D
    D D D D D D D D D D D D D D D D D D

Each of b2 to b7 puts a quarter of its units in every quadrant. A list whose odd entries cannot all land within half a pitch of the centre (six entries of one unit, for example) is refused in one line. The same call also builds lpf2's floating capacitors. With `--nets n1p:n1n,n1n:n1p` two entries of equal count get their plates swapped, each top net keeps to its own mirrored columns, and both entries share one centroid.

## Wiring

Every unit is drawn by the kit's own generator (`sky130::sky130_fd_pr__cap_mim_m3_1`, and `sg13g2::cap_cmim` without its guard ring, with its bottom plate brought up beside the top plate). The wiring keeps every bit's coupling to `top` proportional to its count.

- Top plates are joined by one strap a column on the top plate's metal (metal4 on sky130, TopMetal1 on ihp-sg13g2). Each strap crosses the tab of every unit in its column once and climbs to the metal above in the gap under the top dummy row, so it passes over the dummies to a bar above the array.
- Each unit's bottom plate has a tab below it. A via from the tab goes down through a hole in a grounded shield (metal2, Metal4) to a track of its net on the metal below (metal1, Metal3). The tracks run down to one bus a net below the array. The shield lies between every track and every top wire, so a track's length never adds to its bit's weight.
- Each dummy has its top plate bridged to its own bottom-plate contact and its bottom plate tied to the shield, which is tied to the ring on both sides.

What is left are the unit's own parasitics, which Magic extracts at about 0.94 fF a unit on sky130 and 1.2 fF on ihp-sg13g2, alike for every unit. The one visible edge effect is b2, whose units are 0.25% (sky130) and 0.47% (ihp-sg13g2) lighter than the others, because two of its four units sit beside the dummy columns, where their bottom-plate contact faces a grounded top plate. It sets the worst DNL, at code 63.

On sky130 the same call also takes `--dev cap_mim_m3_2`, whose unit sits one metal higher, with its bottom plate on metal4 and its top plate on metal5. Metal5 is the top metal, so no top strap can pass over the dummy row. We open a channel between the grid and the top dummy row instead, 4.9 um tall for metal5's width and spacing, and every strap ends there on a metal5 bar that leaves the array at its left side. A second top net runs its straps down into a like channel above the bottom dummy row, and its bar leaves at the right. The shield moves up to metal3 and the tracks to metal2. Built so, cdac8 is 131.7 by 98.8 um. A one-time `signoff run --only drc,lvs` of a throwaway configuration on commit b60cd0e passed DRC (Magic and KLayout) and LVS (256 devices) for it. There is no signoff configuration for it yet. On the netlist that `signoff extract` wrote from the same build, the SAR bench's measurement at tt gives 10.51 fF a unit to every entry but b2, which is 0.5% lighter for the reason given above, and a DNL of 0.051 LSB. Its corners and mismatch samples were not run.

## Figures

These come from `signoff run` of cdac8-sky130 and cdac8-sg13g2 on commit e3c69d3, both SIGNOFF PASS. The SAR bench (`gold_tile/checks/sar.py`) measures each bit's capacitance to `top` on the extracted netlist (capacitance only) and converts a ramp of 256 points an LSB.

| figure | sky130 | ihp-sg13g2 |
|---|---|---|
| cell area (LVS figure) | 9,566 um2 | 22,119 um2 |
| cell size | 100.1 by 95.1 um | 150.0 by 147.3 um |
| extracted weight a unit, bd | 10.18 fF | 15.18 fF |
| dnl_layout, worst of 7 corners (limit 0.5 LSB) | 0.035 LSB at passives_low | 0.066 LSB at passives_low |
| DNL and INL at tt | 0.031 and 0.023 LSB | 0.059 and 0.043 LSB |
| dnl stretch row, 30 samples at tt (limit 0.5 LSB) | 0.020 to 0.078 LSB, met | 0.016 to 0.117 LSB, met |
| faults caught | ring_deleted, dummy_dropped, msb_unit_dropped (dnl_layout 0.996 LSB) | the same (dnl_layout 1.0 LSB) |

The plan expected the sky130 stretch row to go unmeasured, on the belief that the sky130 MIM model carries no mismatch. It does carry one. The `_mm` sections of the combined model library, which signoff loads for samples, switch on the area term `sw_mm_cmim` (0.47% at 1 um2). The 30 samples therefore differ, and the row is measured and met on both kits.
