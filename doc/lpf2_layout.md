# lpf2 layout on sky130

lpf2 is drawn as sub-cells that follow the subcircuits of its sized netlist: the input stage of Gm1 and Gm4 (lpf2_gm), the smaller one of Gm2 and Gm3 (lpf2_gms), node 1's and node 2's mirror stages, the two CMFB, the bias, and for each node a MIM array (lpf2_c1, lpf2_c2) and a cell of gate-capacitance rows (lpf2_g1, lpf2_g2). The block call draws all of them from the sized netlist into `build/sky130/lpf2/cells` (`make lpf2cells-sky130` copies them to `build/sky130/lpf2cells`), each with its GDS, Magic view, LEF, subcircuit and a record of its gates. Each is DRC clean on the kit's full deck and LVS clean against its own subcircuit in the configuration lpf2cells-sky130, and passes our ring check and our placement check. Each MIM array with the transistor sub-cells that the floorplan stands under it is a cell of that configuration too (lpf2_o1 and lpf2_o2). On sky130 the block call `gold-tile block lpf2 --kit sky130 --fc 100` draws all of them and then places and routes the block (the section on the routed block below), and the routed block `lpf2` is signed off as a layout in lpf2cells-sky130 as well. The area row is not met.

## The row drawer

The primitives and the sub-cells share one drawer, `gold_tile/cells/rows.py`. A row is a list of runs, a run is a list of pieces of one width, and a piece is one diffusion strip with its gates in series on one gate net. A single gate is a unit of the kit's own generator. Gates in series (the upper and lower devices of a composite, or the two degeneration halves) are one strip drawn from the kit's Magic types, with 0.25 um of diffusion and no contact between two gates, and one poly bar over all of them. Where a composite is longer than its row, it is folded into parts of near-equal length, and the node at each cut gets a contact on both parts.

Compared with the drawer of the previous primitives, four things changed.

- Every run ends in a dummy gate of the device's least length (0.15 um for nfet_01v8_lvt, 0.35 um for pfet_01v8_lvt) at the same spacing as the gates between, tied to the run's rail.
- The buses are metal2 tracks over the gates of their own row (0.32 um wide at 0.5 um pitch on sky130), reached by via1 from each contact strip and from a metal1 stub on each gate bar. A row with more nets than its diffusion has room for grows downward. The tracks of a net in several rows meet on a metal1 jog left of the rows, unless the net is linked to another ring, whose column outside the rings joins them anyway.
- All rows of one tap type share one ring, split only where a ring would be taller than 27 um inside, so that no diffusion lies 15 um or more from its tap (LU.2 and LU.3). Rings of one type share their common side and are drawn equally wide.
- The rings of one sub-cell are joined on metal1 columns outside every ring, reached by the tracks on metal2. A supply that is only the body of the rings it is in needs no column, because those rings share their sides. The NMOS rings stand either under the PMOS rings or beside them, as the area model ranks them (below). In the side-by-side case the columns sit in the channel between, ordered so that no two tracks of different nets overlap. A sub-cell is thus wired on metal1 and metal2 alone.

The primitives moved to this drawer, and prims-sky130 and prims-sg13g2 pass signoff and the ring check as before (a fresh clone's CI run at commit 815fad4). Their density is the gate area of the active units over the cell's box from its LEF.

| cell | before (commit 2f2b53e) | after (commit 4dbfa6c) |
|---|---|---|
| mir14, sky130 | 39.7 x 9.4 um, 10.7% | 30.4 x 5.0 um, 26.5% |
| pair4, sky130 | 25.8 x 24.8 um, 20.0% | 22.9 x 19.6 um, 28.5% |
| mir14, ihp-sg13g2 | 41.8 x 8.5 um, 0.8% | 32.4 x 5.7 um, 1.6% |
| pair4, ihp-sg13g2 | 28.0 x 17.9 um, 12.8% | 24.7 x 12.8 um, 20.4% |

The review of the layout quoted 14.6% for mir14 and 25% for pair4 with the full-size dummies counted as gate area. pair4's 25% is the same figure counted that way. On ihp-sg13g2 the drawer still takes every gate from the kit's generator, so gates in series are refused there until the kit gets strip types of its own.

## Matching in placement

Each sub-cell places its halves so that their centroids coincide.

| sub-cell | arrangement |
|---|---|
| lpf2_gm, lpf2_gms | TA and TB in one row, FKB and FKA in the row over it (a cross of equal shapes), then PA FB R R PB FA in one row with the replica in two parallel halves, then the degeneration as two strips (DA with DB, and DB with DA) of half width each. The replica source is folded into its own ntap ring. |
| lpf2_mirror1, lpf2_mirror2 | The strips MA, MB, OA and OB are folded alike and share their rows in one of the kinds below, MA paired with MB and OA with OB. The sinks alternate A and B in two rows, or stand one over the other where there is one a side. |
| lpf2_cmfb1, lpf2_cmfb2 | The tails TA and TB are folded alike and share their rows in the single or the cross kind. The sense row is PA RB PB RA. |
| lpf2_g1, lpf2_g2 | Each gate unit in parallel parts of at most 14 um, the two nets' parts in ABBA order, rows of up to 90 um. |
| lpf2_c1, lpf2_c2 | caparray's centroid grid of two entries with their plates swapped. |

The folded strips of one geometry share their rows in one of three kinds, and the area model picks the kind and the row length.

| kind | rows | example, upward (um of gate length) |
|---|---|---|
| single | Each row holds parts of one strip. Each set of parts stands in ABBA order upward (MA, MB, OB, OA), the next set in BAAB order. | node 2's mirror stage as drawn: MA, MB, OB, OA of 50, then MB, MA, OA, OB of 40 |
| twin | Each row holds a strip's parts and its twin's mirrored about the row's centre, and the row over it the other pair the other way round. | MA with MB, then OB with OA |
| cross | A long set of one strip's parts and a short set of its twin's share a row, mirrored, and the next row holds the same sets with the strips swapped. A set left over goes in twin rows, and each next set turns the order round. | node 1's mirror stage as drawn: MA 40 with MB 20, MB 40 with MA 20, OB 40 with OA 20, OA 40 with OB 20, then MB 30 with MA 30 and OA 30 with OB 30 |

With two pairs every kind puts both halves about one centre exactly. A lone pair (the CMFB's tails) takes no twin rows, needs an even count of sets, and is off centre by the difference of its parts only, so each strip is cut at the bounds that make its parts most even among the cuts with the shortest longest row. A test arranges every shape that the area model prices for both mirror stages and the CMFB, without drawing, and holds each against the placement check's limit.

`make check-placement CONFIG=lpf2cells-sky130` runs `gold_tile/checks/placement.py` on every sub-cell. For rows it reads the gates of the record, requires each to be drawn in the GDS (poly over diffusion over at least 98% of its box), and compares the gate-area weighted centroids of the two halves against half the pitch of the halves' shortest piece (its gate, 0.58 um of contacted ends and the 0.6 um gap). For an array it finds the units of each pair of plate nets from the layout's own connectivity and compares their centroids against half a unit. For an array with cells under it, it takes the axis that the two entries' centroids share and wants every cell that the record names under the array centred on that axis within 0.05 um, so that each stands under both plate-swapped entries alike. With `--floorplan build/sky130/lpf2/lpf2.json`, which `make check-placement CONFIG=lpf2cells-sky130` passes, it also reads the block's floorplan and wants Gm1 and Gm4 both under arrays or both outside them, and every cell under an array centred on the axis of the array's room. Every sub-cell passes, the worst being node 2's mirror stage at 0.50 um against 2.59 um, and the floorplan passes with Gm1 and Gm4 both outside the arrays. The tests plant a CMFB with both parts of TA on one side and TB on the other, a C2 whose entries stand side by side, an overlay whose cells stand 2 um left of the axis, a floorplan cell at the left of its room (as the floorplan of attempt 3 put lpf2_g2), and a floorplan with one of Gm1 and Gm4 under an array, and each fails. A cell 0.04 um off the axis passes and one 0.06 um off fails, on either side and on a turned array's horizontal axis. Further tests hold the check just inside and just past its limit with either half on the left, weigh unequal halves by area, and make a record gate that the layout lacks, a missing record and a garbled one undecided.

## Area model

`gold_tile/blocks/lpf2/area.py` predicts every sub-cell's box without drawing. It runs the same arrangement as the drawer with a unit model in place of the generator's units (each gate L + 0.58 um long and W + 0.57 um high with the nfet's gate contact, W + 0.615 um with the pfet's), read from the kit's unit table, which `make units` probes from the generator and which the drawer reads too, the drawer's track pitch, row and ring spacing, and the count of jogs and link columns. A MIM array's box comes from its grid with a pitch and margin read off the drawn C1 and C2, and its room for cells from the insets of its MIM extent in the same drawings. The sizing report (`lpf2_sizing.md`) lists every sub-cell with its instances, devices, gate or MIM area, predicted box and density, and the block box that the floorplan implies. `tests/test_lpf2_layout.py` holds every predicted box within 10% of the drawn one, and lpf2cells-sky130 fails any sub-cell whose box grows 10% past the prediction. `make lpf2cells-limits` writes `signoff/lpf2cells-sky130.toml` from the area model, every box limit the prediction and 10%, and a test holds the committed file equal to the generator's output. The model runs the drawer's own arrangement and row arithmetic, so this comparison tests the unit and array constants and the count of rings, jogs and link columns, not the arrangement itself. The array constants were read off the drawn C1 and C2, so the arrays agree by construction at this sizing.

The mirror stages, the CMFB and the bias have many arrangements, and the model picks the one that the drawer draws. Each recipe is priced at every row length from 20 to 200 um in steps of 2 um (the mirror stages and the CMFB in each kind of the table above), stacked and side by side. An arrangement fits when it is at most 100 um wide, so that it stands under a MIM array, and no side of it is more than four times the other. The model ranks those that fit before those that do not, each by least box, and the drawer draws the first one whose link columns can be ordered. The bias has no matched halves, so its pieces of each width are cut alike at the bounds that fill the fewest rows no longer than the row length, and short rows of different widths share a row where both fit.

## Sub-cells

The boxes before are from the drawing of commit a1c88e5, and those after from the drawing of commit 2e880e8, both of the sizing of commit a0792fc. Every prediction of a transistor sub-cell equals its drawing to 0.01 um, and the arrays' predictions equal their drawings. A test holds each transistor sub-cell at or above the density in the last column.

| sub-cell | instances | devices | gate or MIM area (um2) | box before (um) | density before | arrangement | predicted box (um) | drawn box (um) | drawn (um2) | density |
|---|---|---|---|---|---|---|---|---|---|---|
| lpf2_gm | 2 | 28 | 4,046 | 115.6 x 56.9 | 62% | its own, stacked | 114.0 x 56.9 | 114.0 x 56.9 | 6,484 | 62% |
| lpf2_gms | 2 | 28 | 1,003 | 65.7 x 33.2 | 46% | the rows of lpf2_gm, stacked | 64.9 x 33.2 | 64.9 x 33.2 | 2,152 | 46% |
| lpf2_mirror1 | 1 | 32 | 1,147 | 266.2 x 9.0 | 48% | cross at 60 um, stacked | 78.9 x 34.3 | 78.9 x 34.3 | 2,705 | 42% |
| lpf2_mirror2 | 1 | 24 | 382 | 221.8 x 7.9 | 22% | single at 46 um, stacked | 63.5 x 30.7 | 63.5 x 30.7 | 1,949 | 19% |
| lpf2_cmfb1, lpf2_cmfb2 | 1 each | 16 | 191 | 126.8 x 13.5 | 11% | single at 44 um, stacked | 57.7 x 23.4 | 57.7 x 23.4 | 1,352 | 14% |
| lpf2_bias | 1 | 84 | 2,926 | 185.0 x 41.6 | 38% | rows of 88 um, stacked | 100.0 x 63.8 | 100.0 x 63.8 | 6,376 | 45% |
| lpf2_g1 | 1 | 4 | 826 | 78.6 x 16.7 | 63% | its own | 78.6 x 16.7 | 78.6 x 16.7 | 1,316 | 62% |
| lpf2_g2 | 1 | 8 | 1,595 | 81.2 x 32.0 | 61% | its own | 80.4 x 32.0 | 80.4 x 32.0 | 2,576 | 61% |
| lpf2_c1 | 1 | 4 MIM | 808 | 123.4 x 62.3 | 11% | caparray, plates on metal4 and metal5 | 115.3 x 57.3 | 115.3 x 57.3 | 6,600 | 12% |
| lpf2_c2 | 1 | 8 MIM | 1,615 | 123.4 x 79.1 | 17% | caparray, plates on metal4 and metal5 | 115.3 x 73.5 | 115.3 x 73.5 | 8,469 | 19% |

The narrow PMOS composites (0.84 and 2.52 um wide) set the low densities of the mirror stages, the CMFB and the bias, because each of their rows needs room for its tracks. Folding adds to that, since each cut is a contacted node with a track in two rows and a jog between them. Both mirror stages are therefore larger than with their strips unfolded (2,388 and 1,758 um2 in the drawing of commit a1c88e5, 266 and 222 um long). Single rows of whole strips would take 2,537 and 1,972 um2, but at 100.8 um they are just too wide to stand under an array. The bias is 99.98 um wide, 20 nm inside that bound, so a small change of its devices would move it to its next arrangement of 7,525 um2. The arrays are mostly dummy ring, since each holds only four or eight units of 14.21 um, and that is the room that the transistor cells take under them.

The densities before and after come from the cells' records (gate area of the active devices over the box). The mirror stages lost density on purpose, since they were folded to stand under an array or beside the others at a side ratio of four or less.

## The small input stage

With both input stages drawn from one recipe, lpf2_gms is 64.9 x 33.2 um beside the 56.9 um of lpf2_gm, so in a row of the four stages a band of about 3,100 um2 next to Gm2 and Gm3 holds nothing. lpf2_gms can therefore also be drawn in rows of about half their length (`gms_rows`), which makes it about as tall as lpf2_gm. The area model priced these arrangements before anything was drawn, with cells 1.9 um apart.

| arrangement | lpf2_gm (um) | lpf2_gms (um) | group in a row (um2) | group in a column (um2) |
|---|---|---|---|---|
| both stages in the rows of lpf2_gm | 115.4 x 56.9 | 65.5 x 33.2 | 20,911 | 21,444 |
| lpf2_gms in rows of half length, one degeneration strip a row, replica source in 4 parts | 115.4 x 56.9 | 42.8 x 62.3 | 20,074 | 28,175 |
| the same with the replica source in 3 parts | 115.4 x 56.9 | 47.3 x 59.4 | 19,675 | 27,502 |
| the same with both degeneration strips in one row (`gms_rows`) | 115.4 x 56.9 | 46.9 x 55.4 | 18,795 | 26,571 |
| lpf2_gms in rows of double length, replica source in one row | 115.4 x 56.9 | 115.6 x 23.6 | 26,605 | 19,262 |
| lpf2_gm in rows of half length, lpf2_gms as before | 68.1 x 109.8 | 65.5 x 33.2 | 29,970 | 19,864 |

These boxes are of the drawer before its last changes (lpf2_gm is 114.0 um wide now). In a row the half-length rows save 2,116 um2 of the group, and the two halves' centroids of lpf2_gms coincide in their drawing. At the block the floorplan prefers the group in a column, though, where the short stages cost nothing, and with lpf2_gms in the rows of lpf2_gm the block box is 48,018 um2 against 48,623 um2 with `gms_rows` (on ihp-sg13g2 the area model gives 66,919 against 86,661 um2). The small stage therefore takes its least box, the rows of lpf2_gm, and a test holds that this choice gives the smaller block of the two. A test keeps `gms_rows` as tall as lpf2_gm at most and its group in a row smaller, and a planted lpf2_gms with both tail rows of one half under the other's fails the placement check.

## MIM arrays over the transistor cells

On cap_mim_m3_2 the bottom plate is metal4 and the top plate metal5. C1 and C2 are each two entries with their plates swapped, so each net is the top plate of one entry and the bottom plate of the other. caparray joins each column's top plates on a metal5 strap to its net's bar in one channel of the array, and the generator's metal5 strips beside the MIMs, which contact the bottom plates, into one line to the other net's bar in the opposite channel. Both bars leave at the array's sides. Each dummy is tied to the shield through a via3 under its strip. Metal3 under the whole array is one unbroken shield on vss, joined to the ptap ring, and nothing of the array lies on metal1 or metal2 inside its MIM extent. C1 shrank from 7,680 to 6,600 um2 and C2 from 9,761 to 8,469 um2, because the metal2 tracks and metal3 buses under the lower rows are gone. cdac8 on cap_mim_m3_1 and the ihp-sg13g2 arrays keep their wiring: their GDS from `make cdac8-sky130 cdac8-sg13g2` before and after the change were the same under a KLayout XOR of every layer and label. `tests/test_caparray_metals.py` draws a small cap_mim_m3_2 array of two plate-swapped entries and wants no metal1 or metal2 inside its MIM extent and metal3 over all of it, and fails a copy with metal2 5 nm inside the extent, with metal1 there, with a hole in the shield, or with the shield cut back from the edge.

A transistor cell under an array is centred on the array's axis and lies inside its MIM extent (109.3 x 54.1 um under C1 and 109.3 x 70.3 um under C2), because the ring check takes a gate group under an array only inside that extent. Each such array with its cells is a cell of lpf2cells-sky130: lpf2_o1 is C1 with node 1's gate rows and node 1's mirror stage under it, and lpf2_o2 is C2 with the bias under it. Its subcircuit holds the array and the sub-cells, each sub-cell's nets named after it (g1_n1p, bias_vdd), and vss shared, since every ptap ring taps the one substrate. Signoff's LVS wants that shared vss joined in metal, so a via stack from each ptap ring of a cell under the array reaches the shield. In the signoff runs of lpf2cells-sky130 at commits 137218b (node 2's mirror stage under C1) and 2e880e8 (node 1's) both overlays were DRC clean on the kit's KLayout deck and in Magic's full rules, LVS clean, and passed our ring check (the array and every ring under it) and placement check. The KLayout deck's straddle rule capm.10 names capm, the plate of cap_mim_m3_1, and nothing stands under cap_mim_m3_1.

The shield takes each plate net's coupling to the cells below. A capacitance extraction of both overlays by `signoff extract signoff/lpf2cells-sky130.toml lpf2_o1 lpf2_o2` at commit 2e880e8 gave these figures.

| net | to vss (the shield) | to the nets of the cells below | hand estimate to vss | extracted over estimate |
|---|---|---|---|---|
| n1p | 74.1 fF | 0.78 fF | 69.6 fF | +6% |
| n1n | 71.6 fF | 0.82 fF | 68.7 fF | +4% |
| outp (lpf2_o2) | 130.3 fF | 2.28 fF | 125.9 fF | +3% |
| outn (lpf2_o2) | 126.0 fF | 2.27 fF | 124.9 fF | +1% |

The hand estimate is the metal4 area of the bottom plates on that net times the kit's 84.03 aF/um2 of metal4 over metal3, with 70.52 aF/um of their edge, and the metal5 of that net's straps and bars over the shield at 19.63 aF/um2 and 54.15 aF/um (all from Magic's sky130 technology file). Without the metal5 term the estimate is 53.9 fF for each net of C1 and 107.8 fF for each net of C2, 27% and 17% under the extraction. Added from each plate net to vss in the sized netlist, these capacitors move fc at tt and 27 C from 98.20 to 97.21 Hz in the linear bench (-1.01%), and by hand, with fc as one over the square root of C1 times C2 and the added capacitance a quarter of each pair's sum on the differential node, by -1.03%. The old arrays' shields with holes gave 95.8 and 95.3 fF on C1's nets and -1.26% of fc. The extraction also reports 74.4 fF between n1p and n1n (145.4 fF on C2) as wiring, close to the hand figure for the metal5 plates over their own metal4 (72.6 fF). It looks like part of the MIM counted twice, and it would move fc to 95.05 Hz if it were real. That is not resolved, and step 5c, which reads the node capacitances back from an extraction, must settle it.

## Floorplan

The floorplan (`gold_tile/blocks/lpf2/floorplan.py`) prices the block from the area model's boxes without drawing. The four input stages form one group: Gm1 and Gm4 side by side, mirrored about the axis between them, with Gm2 and Gm3 outside them, in a row or a column. Transistor cells stand under the MIM arrays, one over another, each centred on its array's axis. Every way of standing the other transistor cells under C1, under C2 or on the open floor that fits the rooms (201 at this sizing) is ranked by the box area that it puts under the arrays, and the first eight are packed. The packer puts the group, the arrays and the remaining cells bottom left into the strip width of the least block area, trying four orders of the items (largest box, longest side, tallest and widest first), and a cell may turn a quarter. Gm1 and Gm4 never stand under an array, so both are outside them.

Channels are as wide as their tracks. On the open floor the nets run on metal3 and metal4 over the transistor cells, so the room between two cells is only what keeps them legal: two nwells 1.27 um apart (nwell.2a) with 0.3 um of nwell past each ntap ring, 1.9 um in all. Round the block the same 1.9 um and the block's own ptap ring of 0.5 um. Under an array metal3 is the shield and metal4 the bottom plates, so the nets of the cells there leave on metal1 in two channels beside the stack, half of the nets each, at the drawer's 0.5 um track pitch with 1.9 um to the rings beside them. Where a room is too narrow for those, each cell stands over a channel of its own nets on metal2 instead. A test holds both kinds to a hand count: the eight nets of lpf2_bias under a room 110 um wide need 4 x 0.5 + 1.9 = 3.9 um a side beside a cell 100 um wide, and 8 x 0.5 + 1.9 = 5.9 um beneath one 108 um wide.

The floorplan of the sizing of commit a0792fc with the sub-cells of commit 2e880e8, as `gold-tile block lpf2 --kit sky130 --fc 100` writes it in the sizing report and in `lpf2.json`, puts the input group in a column, with C2 over it and C1 turned beside it:

| instance | cell | lower left (um) | box (um) | stands |
|---|---|---|---|---|
| Gm2 | lpf2_gms | 26.9, 2.4 | 64.9 x 33.2 | in the input group |
| Gm1 | lpf2_gm | 2.4, 37.5 | 114.0 x 56.9 | in the input group |
| Gm4 | lpf2_gm | 2.4, 96.3 | 114.0 x 56.9 | in the input group |
| Gm3 | lpf2_gms | 26.9, 155.1 | 64.9 x 33.2 | in the input group |
| C2 with lpf2_bias (lpf2_o2) | lpf2_c2 | 2.4, 190.1 | 115.3 x 73.5 | on the floor |
| C1 with lpf2_g1 and lpf2_mirror1 (lpf2_o1) | lpf2_c1 | 119.6, 2.4 | 57.3 x 115.3, turned | on the floor |
| gate rows of node 2 | lpf2_g2 | 119.6, 119.6 | 32.0 x 80.4, turned | on the floor |
| mirror2 | lpf2_mirror2 | 119.6, 201.9 | 30.7 x 63.5, turned | on the floor |
| CMFB1 | lpf2_cmfb1 | 153.5, 119.6 | 23.4 x 57.7, turned | on the floor |
| CMFB2 | lpf2_cmfb2 | 153.5, 179.1 | 23.4 x 57.7, turned | on the floor |
| bias | lpf2_bias | 8.8, 195.1 | 100.0 x 63.8 | under C2, on its axis |
| gate rows of node 1 | lpf2_g1 | 121.8, 19.4 | 16.7 x 78.6, turned | under C1, on its axis |
| mirror1 | lpf2_mirror1 | 140.5, 19.3 | 34.3 x 78.9, turned | under C1, on its axis |

| channel | nets | tracks on | width (um) |
|---|---|---|---|
| under C1, one side of lpf2_g1 and lpf2_mirror1 | g1.n1n, g1.n1p, g1.vss, mirror1.da, mirror1.db | metal1 | 4.40 |
| under C1, the other side | mirror1.outp, mirror1.outn, mirror1.cm, mirror1.vdd, mirror1.vss | metal1 | 4.40 |
| under C2, left of lpf2_bias | bias.ibias, bias.nb, bias.pb, bias.ps | metal1 | 3.90 |
| under C2, right of lpf2_bias | bias.nbs, bias.pss, bias.vdd, bias.vss | metal1 | 3.90 |
| between neighbouring sub-cells on the open floor | none, the nets cross over the cells | metal3 and metal4 | 1.90 |
| round the block, inside its ptap ring | none | metal3 and metal4 | 2.40 |

The block box is 179.3 x 267.8 um, 48,018 um2, for 39,569 um2 of sub-cell boxes on the floor, so 8,449 um2 (18%) are channels, the block's edge and unused floor. The area row allows 40,000 um2, so the floorplan misses it by 20%.

The floor has a lower bound in what cannot stand under an array. The four input stages take 17,272 um2 of boxes and the two arrays 15,069 um2, of which their rooms are 13,584 um2. The other transistor cells take 17,626 um2 of boxes, so at least 4,042 um2 of them stand on the floor, and in the plan above 7,229 um2 do, because whole cells with their channels must fit a room. Those terms add up to 36,383 um2, which leaves 3,617 um2 of the row for the room between cells, the block's edge and the waste of packing whole rectangles, against 11,635 um2 in the best plan found.

## The routed block

On sky130 the block call draws every sub-cell and both arrays with the cells under them into `cells/` beside the netlist, then places and routes the block (`gold_tile/blocks/lpf2/block.py`) and writes `lpf2.gds`, a record `lpf2_layout.json`, and from Magic a flat `lpf2.mag` and `lpf2.lef`. It prints a line before each long step. The whole call takes about 85 s of one core, most of it in Magic.

![lpf2 routed on sky130](lpf2_block.png)

The picture is drawn from the block's GDS of commit d8eba96 by `python3 -m gold_tile.blocks.lpf2.picture build/sky130/lpf2/lpf2.gds doc/lpf2_block.png --width 600` (KLayout; the wells, diffusion, poly, metal1 to metal5 and the MIM). The input group stands in the left column (Gm2 at the bottom, Gm1, Gm4, Gm3), C2 with the bias under it at the top left, C1 with node 1's gate rows and mirror stage under it turned at the bottom right, and node 2's gate rows, mirror stage and both CMFB above it.

**Placement.** The floorplan packs the boxes again as they were drawn, with each array's cells as the overlay holds them, so that a cell a little larger than its prediction cannot overlap its neighbour. The input group is a column, and Gm4 and Gm3 are mirrored about the axis between Gm1 and Gm4. An overlay is turned so that the ways out of its cells face the middle of the block. Each array's plates leave on metal5 at its two sides, and where a side faces the block's edge the block gets 1.6 um more there for the plate's via4 (on the left and at the bottom in this floorplan). The block has its own ptap ring of 0.5 um at its edge, drawn by Magic.

**Ways into the cells.** A transistor sub-cell on the open floor is reached from above: a via2 onto one of the metal2 tracks of the port's net (up to six places a pin, away from the track's ends and from other metal2), onto a small metal2 pad where the net has no track, or a via1 and a via2 onto a ring's metal1 for vdd and vss. The cells under an array are covered by its shield, so the overlay takes each of their ports out to the array's edge on metal2 along the port's own track, or with a short metal1 dogleg in the side channel where the array's ring ties stand in the way (node 1's mirror output da and the bias's nb and nbs), and labels it there. The block carries that metal2 on to a via2 at least 0.6 um outside the array. The plates' metal5 bars are carried 1.6 um past the array's edge to a via4, so that the metal4 below keeps the 1.34 um of cap2m.11 from the MIM, and both plates of an array get the same metal5.

**Routes.** The nets run on a 0.8 um grid over the whole block, on metal3 along x and metal4 along y, 0.5 um wide (as wide as the via pads, so that no notch is left between a pad and its wire), with via3 between. A path is found by a least-cost search. A step across a layer's direction costs twice a step along it and a via six steps. Metal3 keeps 0.4 um from the arrays' shields (m3.3cd, for metal wider than 3 um) and metal4 1.34 um from the MIM. The pairs are routed first (n1p and n1n, outp and outn, i1p and i1n, i2p and i2n, inp and inn), then the bias and common-mode nets, and vdd and vss last. Each port leaves on metal3 at the side of the block nearest its pins (inp, inn, vdd and vss on the left, outp, outn, vcm and ibias on the right) and is labelled there in the top cell. Routing takes about 15 s.

**Matched pairs.** The two nets of a pair are routed one after the other, so they do not run side by side. After routing, each pair is balanced layer by layer: the shorter net gets dead ends on that layer along free grid lines from its own wires (on metal2, a stub carried on past one of its via2) until the lengths agree within 1%. `python3 -m gold_tile.checks.routes lpf2.gds --width 0.5 --pair n1p,n1n ...` reads the top cell's own routes from the GDS, joins them through their vias, names them by their labels and holds each pair within 5% on each metal, and a test does the same on the block of the session's sizing. A planted case, n1p and n1n drawn without their balancing, fails it. The lengths of the block of this commit's build, by the route check with the 0.5 um width, before and after balancing:

| pair | metal3 as routed | metal4 as routed | metal2 and metal5 | each net after balancing (metal3, metal4) |
|---|---|---|---|---|
| n1p, n1n | 155.7, 87.7 um | 193.0, 173.4 um | 3.4 and 14.5 um each | 155.7, 193.0 um |
| outp, outn | 211.1, 121.7 um | 209.1, 93.4 um | 1.7 and 14.5 um each | 211.1, 209.1 um |
| i1p, i1n | 170.2, 68.3 um | 104.2, 107.9 um | 2.1 and 2.6 um, then 2.6 each | 170.2, 107.9 um |
| i2p, i2n | 99.7, 45.2 um | 41.3, 46.1 um | 0.8 um each | 99.7, 46.1 um |
| inp, inn | 17.8, 33.5 um | 59.7, 61.3 um | 0.4 um each | 33.5, 61.3 um |

The dead ends add about 480 um of wire in all. They match each pair's wiring capacitance to the substrate, but not its coupling to the nets beside it, and a pair routed side by side as one bus would need neither. That is the first thing to improve.

**Checks.** At commit d8eba96 the signoff run of lpf2cells-sky130 found the routed block DRC clean on the kit's KLayout deck and in Magic's full rules and LVS clean against the sized netlist, with its pins. lpf2-sky130's three planted sizing faults (bias_ratio, degeneration and cap_unit_dropped) build through the same call, so each draws its own block. Their blocks were DRC clean on both decks and LVS clean too, in scratch configurations that hold each block against its own netlist. Under degeneration the input group packs in a row and Gm4 and Gm3 are mirrored about a vertical axis. bias_ratio's netlist doubles every stage's tails, and its patch now also has the drawer place the extra tails in rows of their own: the drawer refuses a subcircuit whose gates it would not all draw (the gate area on each gate net and length must be the subcircuit's within 1%), and before that check the extra tails were silently left out, which LVS of the faulted block found. The router starts again with a net that found no path routed first, up to six times, and it fills a gap under a layer's spacing between two shapes of one net. `gold-tile check-rings lpf2.gds` judges all 26 groups of the block (the two arrays and 24 gate groups, each named in its line) in about 5 s on one core, and a test holds it clean. The sub-cells that the block turns a quarter have their rows along y, so the ring check now takes a row's direction from where the source and drain stand beside its gates. A test turns a passing case and a case without its left dummy a quarter, and the second fails at its bottom end.

**Area.** The drawn block is 182.3 x 270.1 um, 49,252 um2 by signoff's figure of the GDS, 2.6% over the floorplan's 48,018 um2 (a test holds it within 5%), because the drawn cells are a little larger than their predictions (the floorplan of the drawn boxes gives 48,352 um2) and because of the plates' 1.6 um at two edges. It is attempt 7 below. lpf2cells-sky130 holds the block's box to the floorplan's and 5% (50,420 um2).

## The area row: seven attempts

Attempts 1 to 3 were packed by the floorplan code of commit a1c88e5, with 6 um of room round every cell. The first two carry the sizing with four equal input stages, whose rows were all met on the schematic in the signoff run of commit a00aab7, and the later ones carry the re-sized one, met on the schematic in the run of commit a0792fc (both in lpf2 on sky130). Attempts 4 to 6 were priced by the floorplan of the commit that each names, and attempt 7 is the routed block's GDS. No attempt changed the sizing, so every other row stands as it was met.

| attempt | drawer, floorplan and sizing | sub-cell boxes on the floor | block box |
|---|---|---|---|
| 1, commit a20155e | tracks over the gates, least-length dummies, series strips; every ring group stacked with metal3 links; four stages of 4,046 um2 of gate; C1 and C2 on cap_mim_m3_1, nothing under them | 68,633 um2 | 90,659 um2 |
| 2, commit ef1bed7 | metal1 links outside the rings, NMOS beside PMOS where smaller, the input stage's rows regrouped, bias rows packed by width; same sizing | 60,084 um2 | 84,200 um2 |
| 3, commit a1c88e5 | Gm2 and Gm3 at a quarter of the gate area (lpf2_gms), the capacitors on cap_mim_m3_2 with each node's gate rows under its array | 50,169 um2 | 75,829 um2 |
| 4, commit 137218b | the arrays' plates on metal4 and metal5 over a solid shield; the bias, the mirror stages and the CMFB folded to fill their rings and fit under an array; lpf2_gms in half-length rows, as tall as lpf2_gm; cells stacked under the arrays on their axes; channels sized by their tracks; the first eight of the 201 ways of standing cells under the arrays packed (every one of them gave no smaller block) | 41,059 um2 | 48,623 um2 |
| 5, commit 2e880e8 | as 4, lpf2_gms in the rows of lpf2_gm, its least box, with the input group in a column | 39,569 um2 | 48,018 um2 |
| 6, commit 2e880e8 | as 5, with each reserve lever priced by `make levers` (below), none applied | priced, not drawn | 47,211 um2 at best, with the DC gain centred and both large stages' sources shrunk, which takes fc_sigma to 0.0544, over 0.053; every admissible lever gives a larger block |
| 7, commit d8eba96 | as 5, placed with the drawn boxes and routed on metal3 and metal4, with 1.6 um more at two edges for the plates' via4 | 39,569 um2 as predicted | 49,252 um2, drawn |

The best predicted figure is 48,018 um2 (attempt 5), and the drawn block takes 49,252 um2 (attempt 7). No reserve lever that keeps the other rows brings the block below it, so none was applied, the area row stays on the open list as unmet with this figure, and no other row was given up for it.

## Reserve levers

`make levers` (`gold_tile/blocks/lpf2/levers.py`) prices the three reserve levers on the sized netlist with the sensitivity method, the sizing's own rules and probes, ngspice at tt, and the floorplan. It changes no sizing. It writes its tables to `build/levers/levers.md`. The figures here are from its run at commit 2e880e8 with four workers (about 20 minutes), against the block box of 48,018 um2.

**The DC gain centred.** Gm1 over Gm4 has to move by -0.170 dB, from the 300 samples' mean of -0.08 dB to the window's centre of -0.25 dB. Gm1 takes a copy of the stage of its own (lpf2_gm1) whose degeneration halves are 17.67 um long instead of 16.895 um (the hand formula gave 17.595 um, which the linear bench moved by -0.154 dB, and one secant step on that gave 17.67 um, which moved it by -0.170 dB), and Gm4 keeps lpf2_gm, so fc stays at 98.20 Hz. Centred, the DC gain keeps today's 0.060 dB margin on both sides up to a sigma of 0.224 dB over 300 samples, which would let the tails and follower sinks of Gm1 and Gm4 shrink to 0.314 of their area. But they add to fc's spread too: shrunk in both stages they take fc_sigma by the sensitivity method to 0.0544, over the 0.053 that finding A4 sets, and held at 0.053 they may shrink only to 0.942 of their area. Shrinking them in Gm1 alone keeps fc_sigma at 0.0530 but reshapes lpf2_gm1 to 174.7 x 35.6 um, and the block grows to 55,973 um2. Shrunk in both stages, the block would be 47,211 um2, 807 um2 less, because those sources do not set lpf2_gm's box. The lever is not admissible and gains little.

**Smaller integrating capacitors.** The currents sit at the diode rule's floor, so each smaller Gm needs longer references. At the bias divisions 7 x 3, 8 x 3 and 8 x 4 (Gm at 0.76, 0.67 and 0.50 of today's) the pricing lengthens every reference that fails the rule and sizes the capacitors again. The MIM arrays shrink by 2,850 to 6,170 um2, but the bias grows by 3,377 to 11,099 um2, and the block grows to 51,740, 53,088 and 60,714 um2. The noise would rise by 15%, 22% and 42% (the linear bench's noise at passives_high and 70 C against the sized netlist's), and the dynamic range fall to 54.2, 53.6 and 52.3 dB. The lever yields nothing on this floor.

**MIM units of another size.** With the same MIM area in 8 and 16 units of 10.05 um the arrays take 12,440 um2 but the block 49,106 um2, in 16 and 32 units of 7.11 um 50,549 um2, and in 32 and 64 units of 5.02 um 51,156 um2, because smaller arrays hold fewer cells under them. A dropped unit of C2 would then move fc at passives_low and 70 C only to 110.5, 109.3 and 109.1 Hz (the runs of the module), inside the 112 Hz limit, so the fault cap_unit_dropped would go uncaught. The unit stays at 14.21 um, whose dropped unit moves fc to 113.7 Hz.

Together the levers cannot bring the block near 40,000 um2. The lower bound of the section on the floorplan (36,383 um2 before any spacing) is set by the input stages, the arrays and the cells that no room holds, and the levers change those by a few percent at most.

## What is not done

The block is routed but not extracted, so lpf2-sky130 still signs off the schematic, and the area row is judged there on no layout at all. The extraction with every row after it, the block's own faults (ring_deleted and dummy_dropped on a sub-cell of the block) and the sizing faults judged on the extracted netlist are the next step. The pairs are balanced with dead ends rather than routed side by side. The channels of the floorplan were planned from each cell's ports, and the router found room in every one of them at this sizing and under each of the three sizing faults, but nothing holds a channel to its count.
