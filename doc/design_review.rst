Design review
=============

This table carries every finding of the review of the plan, and the cases of the second review, with the fix that the design takes and the test or run that covers it. Where the part is not built yet, the row names the step of the order of work that builds it, and the open list (``signoff/pending``) holds the item.

Steps of the order of work: 1 primitives on sky130 with the ring check and CI, 2 primitives on ihp-sg13g2, 3 caparray and cdac8, 4 lpf2 sizing and schematic benches on sky130, 5 lpf2 layout and sign-off on sky130, 6 lpf2 on ihp-sg13g2, 7 views and models, 8 corner crossings, 9 iref5n and sar8.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - covered by
   * - 1
     - A sky130 MIM unit spreads by -12.7% and +13.6% over the passive corners, so MIM alone puts fc out of its window.
     - The capacitor study compares grounded nfet_01v8_lvt gate capacitance and a mix with MIM, and the sizing counts the edge term dw.
     - ``make capstudy KIT=sky130`` runs the study at all 21 points. At commit 25fc4f9 MIM alone left the window at both passive corners (86.91 and 113.66 Hz), and the chosen mix of MIM over gate capacitance kept fc from 91.24 to 106.49 Hz. spec:fc was met on the schematic over the same range in the signoff run of lpf2-sky130 at commit a00aab7. The check after extraction comes with step 5.
   * - 2
     - ihp-sg13g2 cmim moves by exactly 10%, which leaves fc at tt a narrow window, and thin-oxide gate capacitance leaks.
     - The study budgets fc at the cap_bcs and cap_wcs corners at 70 C, with cmim and thick-oxide gate capacitance as the options.
     - On ihp-sg13g2 lpf2 takes floating cap_cmim, and its fc hardly moves with temperature (94.41 to 94.13 Hz at tt from 0 to 70 C on the first sizing), so the passive corners set both ends of the row. The signoff run of lpf2-sg13g2 on the netlist of commit 624ae62 (4 and 8 units of 21.1 um) met spec:fc on the schematic from 89.92 Hz (passives_high 70 C) to 108.99 Hz (passives_low 27 C). ``make capstudy KIT=sg13g2`` at commit 741e014 ran the three options at all 21 points: cmim alone kept fc 2.18% and 2.76% inside the window, thick-oxide gate capacitance alone spread it from 81.25 Hz (ff 70 C) to 187.67 Hz (ss 0 C) and the mix reached 117.03 Hz at ss 0 C, so cmim alone was chosen. The thick-oxide models read 0 A of gate current (their tunnelling prefactors are zero), and the chosen design has no gate capacitor.
   * - 3
     - Dropping a unit of C1 barely moves fc at Q = 0.707, so a fault on C1 is caught by nothing.
     - The fault drops a unit of C2, where fc moves as 1/C2, and C2 units are large enough to cross the high-side margin.
     - The fault cap_unit_dropped of lpf2-sky130 writes C2 one of its eight MIM units short. One such unit moves fc by +6.30% at tt and 27 C (+6.11% by the sizing, capacitor study at commit 25fc4f9), and the signoff run at commit a00aab7 caught the fault through spec:fc/schematic at 112.73 Hz at passives_low and 70 C, 1 of 21 points outside. The check after extraction comes with step 5.
   * - 4
     - A ring check that wants one ring round every gate passes a capacitor array with a dummy missing, and passes a transconductor that lost its own ring inside the block ring.
     - The check finds device groups in the layout, wants a closed and contacted ring of the right tap round each group that holds no other group, and a dummy at both ends of every row. In a capacitor array it wants a dummy unit with both plates tied to the ptap ring at every outer grid position.
     - ``tests/test_rings.py`` (gap, wrong tap, bare side, missing left and right dummy, two groups under one ring, unusable input) and the built mir14 and pair4. The faults ring_deleted and dummy_dropped of prims-sky130 plant a cell with no ring and a row with no right-end dummy, and the check must name each. Two groups 4 um apart that both lost their rings merge into one group and pass, a listed miss in the tests. For capacitor arrays the same tests draw 4 x 4 arrays of cap_mim_m3_1, cap_mim_m3_2 and cap_cmim with a dummy missing on each side and at a corner, a dummy with its top plate, its bottom plate or both not grounded, a top plate grounded through the metal above it, a ring with a gap, an open metal1 or the wrong tap, an array beside and inside the ring of a MOS row and in a block ring with it, and an empty and a cut GDS. On cdac8 of both kits the faults ring_deleted and dummy_dropped delete its ptap ring and one dummy of its outer ring, and the check names each.
   * - 5
     - The noise budget counted two transconductors where four inject, so a design sized to the limit would read about 400 uVrms.
     - The sizing counts four transconductors: Gm1, Gm2 and Gm4 refer to the input with gain 1 and Gm3 with abs(1 + j f / (sqrt(2) fc)), each with the noise spectrum of one transconductor from its own ngspice run.
     - ``tests/test_lpf2_sizing.py`` holds the sizing's noise within 25% of ``.noise`` on the sized schematic at tt, and checks the band integral against a hand figure. The noise row of lpf2-sky130 was met on the schematic at all 21 points in the signoff run at commit a00aab7, 99.6 uVrms at tt and 27 C and worst 108.6 uVrms at passives_high and 70 C.
   * - 6
     - lpf2's 150 Mohm output cannot drive cdac8 directly, and cdac8 is single-ended where lpf2 is differential.
     - sar8 is differential with a sampling buffer on each side, and every lpf2 bench loads each output with 0.2 pF.
     - ``benches/linear.sp`` loads each output with 0.2 pF to vss, and the sizing counts half of it in C2, so every lpf2-sky130 row on the schematic ran with the load. sar8 is not built yet (step 9).
   * - 7
     - A thin-oxide sg13_lv_nmos mirror at 1 nA gives several times its current at ff and 70 C.
     - Every ihp-sg13g2 device at a high-impedance node or in a mirror under 100 nA is thick-oxide, and the sizing rejects a diode under 4 UT or a gate leaking over 1% of its branch.
     - On sky130 the sizing applies both rejections to every diode and gate of lpf2, at ff and also at fs and sf (all at 70 C), and ``tests/test_lpf2_sizing.py`` tests each with a case just past and just inside its limit. On ihp-sg13g2 every device of lpf2 is sg13_hv_nmos or sg13_hv_pmos (``tests/test_lpf2_sg13g2.py`` reads the netlist of the call as typed), the least diode sits at 8.48 UT at ff and 70 C, and the signoff run of lpf2-sg13g2 at commit 0a8e525 met spec:fc and spec:supply_current on the schematic (at most 21.56 nA).
   * - 8
     - With the kit's full model library, lpf2-sky130 alone would take most of an hour of CI on two cores.
     - One small-signal deck a point, one settling period in the THD deck, a four-point fit for dynamic range, lpf2-sky130 first, and step times printed.
     - ``make test`` prints the wall and CPU time of each step and closes with their CPU against 120 core-minutes. The first 2-core measurement is the one of finding L5.
   * - 9
     - The locked open list did not exist, so unbuilt rows could not be listed and the lock check failed.
     - The locked list holds every row, cell, fault and view not built yet.
     - The lock check of every ``signoff run``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - rule for the design
     - covered by
   * - 1
     - The degeneration gate of each transconductor comes from a replica that does not follow the pair's own input common mode. In weak inversion a few millivolts of common-mode error (from CMFB mismatch, or an input off vcm) move Gm1 against Gm4 and push dc_gain out of its window, while the dc_gain row runs without mismatch and with the inputs at vcm.
     - Each transconductor's degeneration gate is derived from its own input common mode. The linear bench is also run with mismatch samples and with the input common mode offset by a stated tolerance, and dc_gain and fc must hold there.
     - On sky130 a follower pair on each transconductor's own inputs carries the replica diode that sets its degeneration gate. In the signoff run of lpf2-sky130 at commit a00aab7 the row dc_gain_cm_offset was met on the schematic at all 42 points (-0.035 dB at ss, 0 C and -30 mV to -0.026 dB at sf, 0 C and +30 mV), and the row dc_gain_mismatch was met over its 30 samples (-0.65 to +0.19 dB). Both hold after Gm1, Gm2 and Gm4 came to share node 1's mirrors and each input stage's current sources grew. lpf2-sg13g2 keeps the same followers and replicas in thick oxide. Its signoff run on the netlist of commit 624ae62 met dc_gain_cm_offset on the schematic at all 42 points (-0.048 dB at ss, 70 C and -30 mV to +0.028 dB at ss, 70 C and +30 mV) and dc_gain_mismatch over its 30 samples (-0.38 to +0.45 dB, 0.05 dB from the upper limit, with a sigma of 0.226 dB; the sensitivity method gives 0.253 dB, the degeneration, tails, follower sinks, replicas and replica sources of Gm1 and Gm4 nearly all of it).
   * - 2
     - Started with both nodes at 0 V, Gm2, Gm3 and Gm4 are off, and if the CMFB can only halve node 1's sinks, they still outpull Gm1's sources, so the filter can stay latched at ground. Every planned bench starts from a solved operating point and cannot see it.
     - The CMFB cuts node 1's sinks well below one transconductor's current. The THD transient starts from vdd = 0 with both nodes discharged and fails unless both nodes settle at vcm.
     - On sky130 each CMFB senses its node with PMOS pairs against vcm and feeds only the vcm halves to the sink diode, so with the node at 0 V the sinks carry nothing. ``benches/thd.sp`` powers lpf2 up from 0 V with every node discharged, and the row startup (``thd.startup_cm_error_mv``, at most 20 mV) was met on the schematic at all 21 points in the signoff run at commit a00aab7, worst 3.21 mV at fs and 70 C. ``tests/test_startup.py`` plants a CMFB that can only halve node 1's sinks. At commit 25fc4f9 the filter then stays latched at 0 C and at 27 C, above the row's limit, and both tests pass. At 70 C (run at commit 52cfe92) the planted filter leaves the latch by itself (2.04 mV), so the row cannot see that defect there, and the 70 C case is a listed miss in the same tests. On ihp-sg13g2 the CMFB shifts its sense inputs down through NMOS followers, which are off with the node at 0 V, so the output side of each pair takes the whole tail and the sinks again carry nothing. Its signoff run on the netlist of commit 624ae62 met startup on the schematic at all 21 points from vdd = 0 (worst 0.575 mV at ss and 27 C), with the power-up breakpoints that the thd deck needs on this kit. The planted half-cut CMFB of ``tests/test_startup.py`` is built on sky130 only.

Findings of the review of the next steps
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - covered by
   * - N1
     - caparray with one top net and MIM devices only could build none of lpf2's capacitor options.
     - Each entry of caparray names its own two plate nets (``--nets TOP:BOTTOM,...``), so two plate-swapped halves of a floating capacitor interleave in one centroid. MOS gate capacitance, where chosen, is a row of MOS units.
     - ``tests/test_cli.py::test_plate_swapped_pair_in_one_centroid_passes_lvs`` builds ``--units 8,8 --nets n1p:n1n,n1n:n1p`` on sky130, which passes signoff's LVS and fails it against a schematic with every unit turned the same way. ``tests/test_place.py::test_two_top_nets_keep_to_their_own_columns`` checks the shared centroid.
   * - N2
     - An exact centroid is impossible for an odd count, so a placement that demanded one would refuse the build of the msb_unit_dropped fault.
     - Exact for even counts, within half a pitch for odd ones.
     - ``tests/test_place.py::test_every_entry_about_the_centre`` and ``test_odd_entries_that_cannot_meet_the_centre_refused``. The fault msb_unit_dropped (127 units in the MSB) builds on both kits and fails spec:dnl_layout (0.996 LSB on sky130, 1.0 LSB on ihp-sg13g2, signoff runs of cdac8 at commit 9613cfb).
   * - N3
     - A grounded C2 of N units a side moves fc by only about 1/(2N) when one unit goes, and extraction adds wiring to C2 and moves the margin that the unit must cross.
     - The capacitor study picked gate capacitance under MIM. C2 is 8 MIM units of 13.615 um (a share of 0.46 of the node) over 4 nfet_01v8_lvt gate units a side of W 43.745 um and L 5 um. Taking out one MIM unit of C2 moves fc by +6.30% at tt and 27 C (+6.11% by the sizing), against a least high-side margin of 5.18% (106.49 Hz at passives_low and 70 C), both from the study's run at commit 25fc4f9. The fault drops a MIM unit of C2.
     - ``make capstudy KIT=sky130`` (the lpf2 capacitor study on sky130 names its run), ``tests/test_lpf2_capacitors.py`` (the step of one C2 unit against ngspice at tt, the 1/(2N) step of a grounded unit). Without that unit fc reaches 112.73 Hz at passives_low and 70 C in the study, and the fault cap_unit_dropped was caught there in the signoff run at commit a00aab7, at that one point only. The step exceeds the margin by about one percentage point, so the margin and the step are checked again on the extracted netlist at step 5.
   * - N4
     - On a symmetric schematic without mismatch the gain from the supply to the differential output is exactly zero, and ``db()`` of zero is an ngspice error that voids every row of that linear run.
     - ``benches/linear.sp`` adds 1e-30 to that magnitude before ``db()``.
     - ``tests/test_lpf2_sizing.py`` runs the linear deck on the sized, symmetric schematic at tt and wants a finite psrr_db. In the signoff run of lpf2-sky130 at commit a00aab7 every row of the linear deck came back from all 93 of its runs (21 points, 42 common-mode points and 30 samples), and psrr_db over the 30 samples ran from 69.1 to 106.8 dB. The run's outputs hold no psrr_db of the points without mismatch.
   * - N5
     - The plan expected the 30 samples of the sky130 dnl row to be identical, on the belief that the sky130 MIM model carries no mismatch.
     - The belief did not hold. The mismatch sections of the sky130 combined model library, which signoff loads for samples, switch on an area term of the MIM (0.47% at 1 um2), so the samples differ.
     - The stretch row dnl runs on both kits and is met: 0.020 to 0.078 LSB on sky130 and 0.016 to 0.117 LSB on ihp-sg13g2 over 30 samples (signoff runs of cdac8 at commit 9613cfb). ``tests/test_sar.py::test_kit_mim_mismatch_moves_the_weights`` shows the sky130 weights move between samples.

Findings of the review of the layout and the second kit
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - covered by
   * - L1
     - lpf2's devices drawn with the primitives' row drawer reach 24 to 35% gate density (7 to 8% for the 0.84/20 um PMOS stacks), so lpf2 as sized would take about 78,000 to 97,000 um2 before routing, twice the area row.
     - An area model in the sizing from the drawer's measured pitch, a denser drawer (least-length end dummies, buses over the gates, series gates in one diffusion, shared rows in one ring, folded rows), and smaller Gm2 and Gm3 input stages, before any sub-cell is final.
     - Built, and the row still misses. The drawer now takes least-length dummies, metal2 tracks over the gates, series gates in one strip, one ring a tap type (split at 27 um for latch-up) and folded composites, and the primitives moved to it (mir14 on sky130 from 10.7% to 26.5% gate density, pair4 from 20.0% to 28.5%, by active gate over the LEF box). ``gold_tile/blocks/lpf2/area.py`` predicts every sub-cell's box, and ``tests/test_lpf2_layout.py`` holds each within 10% of the drawn one (the worst differs by 0.24%). Gm2 and Gm3 have a quarter-size stage. The eleven sub-cells are DRC and LVS clean in lpf2cells-sky130. Six recorded attempts packed to 90,659, 84,200, 75,829, 48,623 and 48,018 um2, the sixth pricing the reserve levers (lpf2 layout on sky130, section on the area row), so lpf2-sky130:spec:area stays on the open list as unmet with the best figure. Its sub-cells, now thirteen with the two arrays and the cells under them, are DRC and LVS clean in the signoff run of lpf2cells-sky130 at commit 2e880e8. At commit d8eba96 the block call places and routes the block, and the drawn block takes 49,252 um2 (attempt 7), 2.6% over its floorplan, which a test holds within 5%. It is DRC and LVS clean in lpf2cells-sky130.
   * - L2
     - A capacitor array over a ringed MOS row fails the ring check, the row's tap band splits the MIM cluster, and the arrays' shields cover most of their box where the drawer routes.
     - The ring check judges MIM groups apart from gate groups, with a test layout of an array over a ringed row, and only single-row groups without metal3 go under cap_mim_m3_2.
     - The ring check's part is built: ``tests/test_rings.py`` draws a 4 x 4 array over a single nmos row in its own ring on all three MIM devices, which passes, and the same with the row's ring cut, with no ring round the row and with an array dummy gone, which fail with the row's or the array's own message. Every earlier case keeps its verdict. The capacitors moved to cap_mim_m3_2, every sub-cell is wired on metal1 and metal2, and the floorplan puts each node's gate rows under its own array, above the array's metal2 tracks and inside its units' extent. A test builds that overlay from the drawn cells and the ring check passes on it, and Magic's full DRC found no error in it (the kit's KLayout deck was not run on it). Nothing goes under cap_mim_m3_1. At commit d8eba96 ``gold-tile check-rings`` judges all 26 groups of the routed block, the two arrays with the cells under them among them, and passes (about 5 s), and a test holds it so. Sub-cells turned a quarter in the block are judged with their rows along y.
   * - L3
     - On ihp-sg13g2 at ss, 1.08 V and 0 C the NMOS pair's common source sits at 0.091 V with body effect, under 4 UT, and the tail loses current at the -30 mV offset and the signal trough.
     - The sizing checks every tail, sink and sense pair with body effect, the offset and the swing against 4 UT at that corner, and rejects a sizing that misses.
     - The sizing runs one operating point at ss, 1.08 V and 0 C with two copies of the filter (input 30 mV under vcm, differential input at +75 and -75 mV) and rejects any tail, follower sink, replica source, sink, mirror output, CMFB tail or CMFB follower sink under 4 UT, naming it (``tests/test_lpf2_headroom.py``). The ihp-sg13g2 pair and follower are 60/3 um (40/2 um in lpf2_gms) and the least source keeps 111.5 mV, 4.74 UT. On sky130 the least keeps 173.8 mV.
   * - L4
     - The sky130 CMFB on ihp-sg13g2 leaves its PMOS tail 22 mV, so the output common mode must rise about 70 mV above vcm before the sinks get their unit, which fails startup.
     - ihp-sg13g2 gets a CMFB of its own, checked at ss, 1.08 V and 0 C like every tail.
     - lpf2_cmfb on ihp-sg13g2 shifts outp, outn and vcm down through NMOS followers before its PMOS pairs, and its tails keep at least 4.74 UT in the headroom check. spec:startup of lpf2-sg13g2 was met on the schematic at all 21 points from vdd = 0 (worst 0.57 mV, signoff run at commit 0a8e525), with the power-up breakpoints that the thd deck needs on this kit.
   * - L5
     - On two cores an extracted lpf2-sky130 would need about 95 core-minutes and CI about 80 minutes, against the specification's 60.
     - The budget is kept in core-minutes (120 in 60 minutes on two cores). The transient benches are made cheaper where a second simulation gives the same figures, pytest stops repeating signoff's runs and sizes lpf2 once, and one extracted thd point is timed before the whole extracted run.
     - ``make test`` prints each step's wall and CPU time and their total against 120 core-minutes. ``make bench-check`` at commit 52cfe92 held the present thd and dr decks to their reference copies at all 28 points, with 0.118 and 0.158 of their CPU time. A fresh clone of main at commit fdfbb1d, pinned to two cores, ran ``make test`` in 407 s and 13.2 core-minutes, lpf2-sky130 in 6.9 and pytest in 2.6 core-minutes (the README's section on CI). With the re-sized lpf2 and its sub-cells, a fresh clone at commit 815fad4 on two cores took 807 s and 25.1 core-minutes, lpf2-sky130 12.5, lpf2cells-sky130 0.5 and pytest 5.6. With lpf2-sg13g2 on the schematic, a fresh clone at commit 00203dc on two cores took 1,911 s and 61.8 core-minutes, lpf2-sky130 14.9, lpf2cells-sky130 0.6, lpf2-sg13g2 33.1 and pytest 5.3, after pytest's bench comparison moved to the behavioural stand-in (it had taken pytest to 8.9 core-minutes at commit 741e014). The extracted thd point is timed at step 5b. One thd point at tt and 27 C of the routed block of commit d8eba96, rc-extracted, took 839 s of CPU with ngspice's sparse solver against 7.3 s on the schematic, and 177 s with KLU. KLU stopped one lpf2-sg13g2 thd point (ss, 27 C) in the CI run of commit 969cf87, so the shared thd deck keeps the sparse solver. The projection of lpf2-sky130 on the extraction passes its 45 core-minutes, and the cut is still to be made before step 5c's whole run (lpf2 transient benches, the section on one point on the extracted block).
   * - L6
     - The documents left unsaid that extracted fc misses at passives_high, psrr needs a vcm independent of vdd, and thd goes over 1% in some mismatch samples.
     - The open list, lpf2 on sky130 and lpf2 transient benches say so.
     - No test.

Findings of the review of the area plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - covered by
   * - A1
     - The drawn C1 and C2 brought their bottom plates down to buses on metal2 tracks across the lower rows, so a sub-cell with metal2 buses under them would short to a filter node, and the area model left only 109.0 by 32.7 um a node under them.
     - On cap_mim_m3_2 caparray joins every plate of two plate-swapped entries on metal4 and metal5 and takes both nets out at the array's sides, over one unbroken vss shield on metal3, so metal1 and metal2 are free over the whole MIM extent. Cells that go under an array fold to fit inside that extent.
     - Built. ``tests/test_caparray_metals.py`` wants no metal1 or metal2 inside the MIM extent of a cap_mim_m3_2 array and metal3 over all of it, and fails planted drawings with metal2 or metal1 inside, a hole in the shield or a shield cut short. cdac8's GDS on both kits were unchanged under a KLayout XOR. The room under C1 and C2 is now 109.3 by 54.1 and 70.3 um. The arrays with the cells under them, lpf2_o1 (node 1's gate rows and node 1's mirror stage under C1) and lpf2_o2 (the bias under C2), are cells of lpf2cells-sky130, DRC clean on both full decks, LVS clean and passing the ring check in its signoff run at commit 2e880e8. The area row is still unmet, at 48,018 um2 (lpf2 layout on sky130, section on the area row).
   * - A2
     - The reserve lever of smaller capacitors needs a lower Gm, but the currents sit at the diode rule's floor, and less degeneration costs THD.
     - The lever is priced with the reference shapes that a lower current needs.
     - ``make levers`` prices it at commit 2e880e8 (lpf2 layout on sky130, section on the reserve levers). At the bias divisions 7 x 3, 8 x 3 and 8 x 4 the references lengthened to meet the diode rule grow the bias by 3,377 to 11,099 um2, more than the arrays shrink, and the block box grows from 48,018 to 51,740, 53,088 and 60,714 um2, with 15 to 42% more noise. It yields nothing here, and it was not applied.
   * - A3
     - A smaller MIM unit moves fc less when one unit is dropped, so a 10 um unit would let the fault cap_unit_dropped pass the fc row.
     - The unit stays at 14.21 um while the floor allows it, and a smaller one would keep the fault as a listed miss with its numbers.
     - ``make levers`` at commit 2e880e8 prices the same MIM area in 8 and 16, 16 and 32, and 32 and 64 units: block boxes of 49,106, 50,549 and 51,156 um2 against 48,018, since smaller arrays hold fewer cells under them, with a dropped C2 unit moving fc at passives_low and 70 C to 110.5, 109.3 and 109.1 Hz, all inside the 112 Hz limit. The unit stays at 14.21 um, and the fault is caught as before.
   * - A4
     - Centring the DC gain and shrinking the replica sources with the tails and follower sinks would also shrink their reference ps and take fc_sigma past 0.056.
     - Only the tails and follower sinks shrink, the replica sources and ps keep their size, and fc_sigma is held at 0.053 or less by the sensitivity method when the lever is priced.
     - ``make levers`` prices it at commit 2e880e8. Gm1's own stage with degeneration halves of 17.67 um (from 16.895 um) moves the DC gain by -0.170 dB at tt and leaves fc at 98.20 Hz. Shrinking the tails and follower sinks of both large stages to 0.314 of their area keeps a 0.054 dB margin but takes fc_sigma by the sensitivity method to 0.0544, over 0.053, and held at 0.053 they may shrink only to 0.942. Shrunk in Gm1 alone (fc_sigma 0.0530) the block grows to 55,973 um2, and shrunk in both it would be 47,211 um2, 807 um2 less than 48,018. The lever was not applied.
   * - A5
     - fill_under put lpf2_g2 at the left of its room, under two units of one entry and about 5 um of the other's, and Gm1 and Gm4 could end up with different metal cover.
     - Cells under an array are centred on its axis, and Gm1 and Gm4 stand both under arrays or both outside them.
     - The floorplan stacks every cell under an array centred on its axis, and never puts an input stage under one. ``make check-placement CONFIG=lpf2cells-sky130`` wants every cell of lpf2_o1 and lpf2_o2 within 0.05 um of the axis of its array's two entries, read from the layout's connectivity, and the block's floorplan to hold Gm1 and Gm4 alike and every cell under an array on its axis. ``tests/test_lpf2_floorplan.py`` plants an overlay with its cells 2 um off the axis, a floorplan cell at the left of its room and a floorplan with one input stage under an array, and each fails; cells 0.04 um off pass and 0.06 um off fail on both sides.
