# lpf2 layout on sky130

lpf2 is drawn as sub-cells that follow the subcircuits of its sized netlist: the input stage of Gm1 and Gm4 (lpf2_gm), the smaller one of Gm2 and Gm3 (lpf2_gms), node 1's and node 2's mirror stages, the two CMFB, the bias, and for each node a MIM array (lpf2_c1, lpf2_c2) and a cell of gate-capacitance rows (lpf2_g1, lpf2_g2). `make lpf2cells-sky130` draws all of them from `build/sky130/lpf2/lpf2.spice` into `build/sky130/lpf2cells`, each with its GDS, Magic view, LEF, subcircuit and a record of its gates. Each is DRC clean on the kit's full deck and LVS clean against its own subcircuit in the configuration lpf2cells-sky130, and passes our ring check and our placement check. The block itself is not assembled or routed yet. The floorplan below is a packing of the sub-cells' boxes, and the area row is not met.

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

`make check-placement CONFIG=lpf2cells-sky130` runs `gold_tile/checks/placement.py` on every sub-cell. For rows it reads the gates of the record, requires each to be drawn in the GDS (poly over diffusion over at least 98% of its box), and compares the gate-area weighted centroids of the two halves against half the pitch of the halves' shortest piece (its gate, 0.58 um of contacted ends and the 0.6 um gap). For an array it finds the units of each pair of plate nets from the layout's own connectivity and compares their centroids against half a unit. Every sub-cell passes, the worst being node 2's mirror stage at 0.50 um against 2.59 um. The tests plant a CMFB with both parts of TA on one side and TB on the other, and a C2 whose entries stand side by side, and both fail. Further tests hold the check just inside and just past its limit with either half on the left, weigh unequal halves by area, and make a record gate that the layout lacks, a missing record and a garbled one undecided.

## Area model

`gold_tile/blocks/lpf2/area.py` predicts every sub-cell's box without drawing. It runs the same arrangement as the drawer with a unit model in place of the generator's units (each gate L + 0.58 um long and W + 0.57 um high with the nfet's gate contact, W + 0.615 um with the pfet's), read from the kit's unit table, which `make units` probes from the generator and which the drawer reads too, the drawer's track pitch, row and ring spacing, and the count of jogs and link columns. A MIM array's box comes from its grid with a pitch and margin read off the drawn C1 and C2. The sizing report (`lpf2_sizing.md`) lists every sub-cell with its instances, devices, gate or MIM area, predicted box and density, and the block box that the floorplan implies. `tests/test_lpf2_layout.py` holds every predicted box within 10% of the drawn one, and lpf2cells-sky130 fails any sub-cell whose box grows 10% past the prediction. The model runs the drawer's own arrangement and row arithmetic, so this comparison tests the unit and array constants and the count of rings, jogs and link columns, not the arrangement itself. The array constants were read off the drawn C1 and C2, so the arrays agree by construction at this sizing.

The mirror stages, the CMFB and the bias have many arrangements, and the model picks the one that the drawer draws. Each recipe is priced at every row length from 20 to 200 um in steps of 2 um (the mirror stages and the CMFB in each kind of the table above), stacked and side by side. An arrangement fits when it is at most 100 um wide, so that it stands under a MIM array, and no side of it is more than four times the other. The model ranks those that fit before those that do not, each by least box, and the drawer draws the first one whose link columns can be ordered. The bias has no matched halves, so its pieces of each width are cut alike at the bounds that fill the fewest rows no longer than the row length, and short rows of different widths share a row where both fit.

## Sub-cells

These boxes are from the drawing of the sizing of commit a0792fc with the arrangements above. Every prediction of a transistor sub-cell equals its drawing to 0.01 um, and the arrays differ by 0.02%.

| sub-cell | instances | devices | gate or MIM area (um2) | arrangement | predicted box (um) | drawn box (um) | drawn (um2) | density |
|---|---|---|---|---|---|---|---|---|
| lpf2_gm | 2 | 28 | 4,046 | its own, stacked | 114.0 x 56.9 | 114.0 x 56.9 | 6,484 | 62% |
| lpf2_gms | 2 | 28 | 1,003 | its own, stacked | 64.9 x 33.2 | 64.9 x 33.2 | 2,152 | 47% |
| lpf2_mirror1 | 1 | 32 | 1,147 | cross at 60 um, stacked | 78.9 x 34.3 | 78.9 x 34.3 | 2,705 | 42% |
| lpf2_mirror2 | 1 | 24 | 382 | single at 46 um, stacked | 63.5 x 30.7 | 63.5 x 30.7 | 1,949 | 20% |
| lpf2_cmfb1, lpf2_cmfb2 | 1 each | 16 | 191 | single at 44 um, stacked | 57.7 x 23.4 | 57.7 x 23.4 | 1,352 | 14% |
| lpf2_bias | 1 | 84 | 2,926 | rows of 88 um, stacked | 100.0 x 63.8 | 100.0 x 63.8 | 6,376 | 46% |
| lpf2_g1 | 1 | 4 | 826 | its own | 78.6 x 16.7 | 78.6 x 16.7 | 1,316 | 63% |
| lpf2_g2 | 1 | 8 | 1,595 | its own | 80.4 x 32.0 | 80.4 x 32.0 | 2,576 | 62% |
| lpf2_c1 | 1 | 4 MIM | 808 | caparray | 123.4 x 62.3 | 123.4 x 62.3 | 7,680 | 11% |
| lpf2_c2 | 1 | 8 MIM | 1,615 | caparray | 123.4 x 79.1 | 123.4 x 79.1 | 9,761 | 17% |

The narrow PMOS composites (0.84 and 2.52 um wide) set the low densities of the mirror stages, the CMFB and the bias, because each of their rows needs room for its tracks. Folding adds to that, since each cut is a contacted node with a track in two rows and a jog between them. Both mirror stages are therefore larger than with their strips unfolded (2,388 and 1,758 um2 in the drawing of commit a1c88e5, 266 and 222 um long). Single rows of whole strips would take 2,537 and 1,972 um2, but at 100.8 um they are just too wide. The arrays are mostly dummy ring, since each holds only four or eight units of 14.21 um.

## The small input stage

The four input stages stand together in the floorplan, Gm2 Gm1 Gm4 Gm3 in a row or in a column, 1.9 um apart. With both stages drawn from the same recipe, lpf2_gms was 65.5 x 33.2 um beside the 56.9 um of lpf2_gm, so a band of about 3,100 um2 next to Gm2 and Gm3 held nothing. lpf2_gms therefore has a recipe of its own (`gms_rows`), which puts its rows at about half their length and makes the cell about as tall as lpf2_gm. The arrangements below were priced by the area model before anything was drawn.

| arrangement | lpf2_gm (um) | lpf2_gms (um) | group in a row (um2) | group in a column (um2) |
|---|---|---|---|---|
| both stages in the rows of lpf2_gm (before) | 115.4 x 56.9 | 65.5 x 33.2 | 20,911 | 21,444 |
| lpf2_gms in rows of half length, one degeneration strip a row, replica source in 4 parts | 115.4 x 56.9 | 42.8 x 62.3 | 20,074 | 28,175 |
| the same with the replica source in 3 parts | 115.4 x 56.9 | 47.3 x 59.4 | 19,675 | 27,502 |
| the same with both degeneration strips in one row (`gms_rows`) | 115.4 x 56.9 | 46.9 x 55.4 | 18,795 | 26,571 |
| lpf2_gms in rows of double length, replica source in one row | 115.4 x 56.9 | 115.6 x 23.6 | 26,605 | 19,262 |
| lpf2_gm in rows of half length, lpf2_gms as before | 68.1 x 109.8 | 65.5 x 33.2 | 29,970 | 19,864 |

Of the arrangements of lpf2_gm that were priced, none gave a smaller group than its present box of 115.4 x 56.9 um (62%). With `gms_rows` the group in a row is 330.3 x 56.9 um, 2,116 um2 less than before, although lpf2_gms alone grows from 2,173 to 2,598 um2 (38% gate density). The two halves' centroids of lpf2_gms coincide in the drawing (0.000 um apart in the placement check). The pairs also stand closer than before, PA and PB 19.4 um apart in x where they stood 38.7 um apart, and TA and TB one row (4.9 um) apart where they stood 26.6 um apart.

## Floorplan

The four input stages form one group: Gm1 and Gm4 side by side, mirrored about the axis between them, with Gm2 and Gm3 outside them. The floorplan keeps that group together and packs it with every other sub-cell bottom left into the strip width that gives the least block area, each sub-cell with 6 um of room around it for the routing of the next step. A sub-cell may turn a quarter.

The capacitors are on cap_mim_m3_2, which shields metal3 under its plates. A cell wired on metal1 and metal2 may therefore stand under an array, above the metal2 tracks that take the lower rows' bottom plates down to the buses and inside the units' extent. lpf2_g1 stands under lpf2_c1 and lpf2_g2 under lpf2_c2. The ring check passes on each array with its gate rows under it (a test builds that overlay), and Magic's full DRC found no error in it. The kit's KLayout deck was not run on the overlay. No cell with metal3 goes under an array, and nothing stands under cap_mim_m3_1.

| instance | cell | lower left (um) | turned |
|---|---|---|---|
| Gm2 | lpf2_gms | 6.0, 30.9 | yes |
| Gm1 | lpf2_gm | 45.2, 6.0 | yes |
| Gm4 | lpf2_gm | 108.1, 6.0 | yes |
| Gm3 | lpf2_gms | 171.0, 30.9 | yes |
| C2 | lpf2_c2 | 210.1, 6.0 | no |
| C1 | lpf2_c1 | 210.1, 91.1 | no |
| bias | lpf2_bias | 6.0, 127.4 | no |
| mirror1 | lpf2_mirror1 | 6.0, 175.0 | no |
| mirror2 | lpf2_mirror2 | 6.0, 190.0 | no |
| CMFB1 | lpf2_cmfb1 | 6.0, 203.9 | no |
| CMFB2 | lpf2_cmfb2 | 138.8, 203.9 | no |
| gate rows of node 2 | lpf2_g2 | 215.9, 50.0 (under C2) | no |
| gate rows of node 1 | lpf2_g1 | 215.9, 118.2 (under C1) | no |

The block box is 339.5 x 223.4 um, 75,829 um2, for 50,169 um2 of sub-cell boxes, so 25,660 um2 are routing channels or unused. The area row allows 40,000 um2, so the floorplan misses it by 90%.

## The area row: three attempts

Each attempt below was packed by the floorplan code of commit a1c88e5. The first two carry the sizing with four equal input stages, whose rows were all met on the schematic in the signoff run of commit a00aab7, and the third carries the re-sized one, met on the schematic in the run of commit a0792fc (both in lpf2 on sky130).

| attempt | drawer and sizing | sub-cell boxes | block box |
|---|---|---|---|
| 1, commit a20155e | tracks over the gates, least-length dummies, series strips; every ring group stacked with metal3 links; four stages of 4,046 um2 of gate; C1 and C2 on cap_mim_m3_1, nothing under them | 68,633 um2 | 90,659 um2 |
| 2, commit ef1bed7 | metal1 links outside the rings, NMOS beside PMOS where smaller, the input stage's rows regrouped, bias rows packed by width; same sizing | 60,084 um2 | 84,200 um2 |
| 3, commit a1c88e5 | Gm2 and Gm3 at a quarter of the gate area (lpf2_gms), the capacitors on cap_mim_m3_2 with each node's gate rows under its array | 50,169 um2 outside the arrays | 75,829 um2 |

The best figure is 75,829 um2. The sub-cells alone, without any room for routing, take 25% more than the area row. The largest remaining terms are the two arrays (17,441 um2 for 2,423 um2 of MIM), the two large input stages (13,150 um2) and the bias (7,695 um2). The re-sizing kept every other row. The area row therefore stays on the open list as unmet with this figure, and no other row was given up for it.

## What is not done

The block is not assembled, routed or extracted, so lpf2-sky130 still signs off the schematic, and the area row is judged there on no layout at all. The floorplan is a packing of boxes and draws nothing. The sub-cells are checked each on its own and do not yet carry the faults of the block.
