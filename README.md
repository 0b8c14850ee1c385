# gold-tile

gold-tile is a Python library and a command, `gold-tile`, that generates analog primitives (current mirrors, differential pairs and capacitor arrays) on the open PDKs sky130 and ihp-sg13g2, and builds the blocks of a low-frequency front end from them. Every cell comes with a guard ring, dummies at both row ends and a common-centroid unit order. One set of parameters drives the SPICE netlist, the Magic layout, the LEF abstract and the quick bench of a cell.

The first block will be lpf2, a second order Butterworth Gm-C low-pass filter at 100 Hz and 1.2 V, and its neighbour cdac8, the 8-bit capacitor array of the SAR ADC that lpf2 drives.

## Set-up and tests

On a fresh machine two commands do all the set-up and checking:

    make        # installs the package and builds every cell
    make test   # what CI runs: every build, every signoff run, pytest, and the open list

`make test` needs the machine's sign-off command `signoff`, with Magic, netgen, ngspice and KLayout on the PATH and the kits under `$PDK_ROOT`. The last line of each `signoff run` decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Cells

    gold-tile mirror --kit sky130 --dev nfet_01v8_lvt --ratio 1:4 --L 4 --dummies 1 -o build/mir14
    gold-tile pair --kit sky130 --dev pfet_01v8_lvt --fingers 4 --pattern ABBA --ring ntap -o build/pair4
    gold-tile pair --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --pattern ABBA --ring ntap
    gold-tile mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 1:4 --L 4 --dummies 1 -o build/mir14

The kits are `sky130` (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) and `sg13g2` (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos).

Each call writes into the output folder, whose name is the cell's. Without `-o` the folder is `build/NAME` under the current folder, with a default name made from the call: `mirMN` for an M:N mirror (mir14 for 1:4, and `mir12_3` once a term has two digits), `pairF` for a pair of F fingers a device in one row and `pairFx2` in two rows. The call prints where the views went.

| file | what it holds |
|---|---|
| NAME.spice | the netlist, with the kit's model names and one instance a unit (shorted dummies are left out) |
| NAME.tcl | the Magic script that draws the cell with the kit's device generators and our own wiring |
| NAME.mag, NAME.gds | the layout, saved and written by Magic in batch |
| NAME.lef | the LEF abstract, written by Magic |
| NAME.json | the parameters as given and as resolved |

`--W` and `--L` set the unit finger in um, from the device's least size up to 50 um wide and 20 um long. A pair defaults to 16 by 1 on sky130 and 8 by 1 on sg13g2, wide enough for the offset spread row. A mirror defaults to 2 by 2 on sky130 and to 0.15 by 2 on sg13g2, where the thin-oxide NMOS has so little output resistance that only a narrow unit, whose diode sits close to the output's vdd/2, keeps a 1:4 ratio within 2% at the ff corner. A mirror row puts the reference units among the output units so that both centroids coincide (1:4 gives B B A B B), with `--dummies` dummy gates at each row end tied to the source rail (1 to 4; a primitive always has dummies). A dummy gate has the device's least length and stands at the same spacing as the units, so the edge units see the same neighbours as the inner ones. Each term of the ratio runs from 1 to 16. A pair repeats ABBA over `--fingers` units a device (an even number from 2 to 16), or draws two rows with `--pattern ABBA/BAAB`, with one dummy at each row end tied to the common source. The buses run on metal2 over the gates of their own row. Every cell sits in one closed guard ring, ptap around NMOS and ntap in its nwell around PMOS, contacted to metal1 along its whole length. Ports are labelled on metal in the top cell. These bounds keep every row small enough to draw in seconds, and `--help` names them too.

A call starts Magic once. The geometry of one unit of each kit's generator (its contacted ends, endcap, gate contact and the like for a transistor, and the MIM, plate and bottom-plate contact for a capacitor) comes from `gold_tile/cells/unit_table.py`, which `make units` writes by probing every device of both kits on a grid of sizes (about three minutes on six cores); a size that the table cannot give (off the 10 nm grid, outside the grid, or between probed sizes that draw differently) is probed as before. The drawers and the area model read the same table. Commit the table again after a change of a kit or a generator. At commit 624ae62, on one core with nothing else on it (the other cores ran simulations), the medians of five runs were:

| call | the call (s) | Magic alone on the call's Tcl (s) | ratio |
|---|---|---|---|
| the sky130 mirror call above | 1.12 | 0.65 | 1.72 |
| the sky130 pair call above | 1.21 | 0.72 | 1.69 |
| the sg13g2 pair call above | 1.12 | 0.61 | 1.83 |
| the sg13g2 mirror call above | 1.01 | 0.55 | 1.85 |

`--sim` runs the cell's quick bench in ngspice at tt, 1.2 V and 27 C (1 uA into a mirror's reference with its output held at vdd/2; a 2 uA tail under a pair) and prints `ratio_error_pct` for a mirror, or `offset_mv` and `gm_us` for a pair.

A bad kit, device, ratio, pattern, count or size, a value that is not a finite number, or an output folder that cannot be made or written stops the call before anything is drawn, with one line that names the bad value and the accepted ones and nothing written. The exit status tells what happened:

| status | meaning |
|---|---|
| 0 | every view written |
| 1 | Magic or ngspice failed; the folders the call made are removed again |
| 2 | a bad value on the command line, or an output folder that cannot be made or written |

On ihp-sg13g2, Magic's generators draw the MOS devices that the kit's KLayout deck accepts, but not rppd, rhigh or the npn13G2. Those come from the kit's SG13_dev PCells through `gold_tile/draw/pcell.py`, which writes them to GDS for Magic to read after `gds readonly true`, so that layers Magic has no type for (EXTBlock among them) stay. The kit module records which devices need it and the deck rules that Magic's own drawing breaks.

## Capacitor arrays

    gold-tile caparray --kit sky130 --dev cap_mim_m3_1 --units 1,1,2,4,8,16,32,64,128 --pattern centroid
    gold-tile caparray --kit sg13g2 --dev cap_cmim --units 1,1,2,4,8,16,32,64,128 --pattern centroid

`caparray` draws MIM units with the kit's own generator (cap_mim_m3_1 or cap_mim_m3_2 on sky130, cap_cmim on sg13g2) on a near-square grid, one entry a number of `--units`. Every pair of units mirrored through the array centre belongs to one entry, so an entry of even count has its centroid exactly on the centre and one of odd count within half a pitch. Each entry is spread over the whole array, one ring of dummy units surrounds the grid with both plates of every dummy on `vss`, and a closed ptap ring, contacted to metal1, surrounds everything. The call above builds cdac8 (an 8-bit binary array, so the default name is `cdac8`). Any other list is named `capN` after its total unit count, for example cap12 for `--units 2,4,6`. The design, its unit size and its signed-off figures are in `doc/cdac8.md`.

By default every top plate is on one net and each entry has its own bottom-plate net, so the ports of cdac8 are these:

| port | what it connects |
|---|---|
| top | the top plate of every unit |
| bd | the bottom plate of the first entry (the terminating unit of a binary array) |
| b0, b1, ... | the bottom plates of the following entries, in order |
| vss | the ptap ring, both plates of every dummy and the grounded shield under the wiring |

`--nets TOP:BOTTOM,...` gives each entry its own two plate nets instead, one pair an entry, with at most two top nets. A floating capacitor is two entries of equal count with their plates swapped, for example `--units 8,8 --nets n1p:n1n,n1n:n1p`. The ports are then the top nets in order of first use, the bottom nets in entry order, and `vss`. In the netlist a MIM's top plate comes first, and dummies are left out.

`--W` and `--L` set the unit in um, 2 by 2 on sky130 and 3 by 3 on sg13g2 by default. These sizes are chosen for matching, because with each kit's area mismatch they put 3 sigma of cdac8's MSB step at 0.11 LSB on sky130 and 0.16 LSB on sg13g2, a third of the dnl row's 0.5 LSB or less. Sizes run from 2 um (2.5 um on sg13g2) to 30 um in steps of 0.01 um. A list may hold at most 16 entries and 1024 units in all, of whole numbers from 1. A zero, a word, an empty list, a size or count past these bounds, or odd entries too many to sit within half a pitch of the centre stop the call in one line, with exit status 2 and nothing written. With `--dev cap_mim_m3_2` the top plates are on metal5, the top metal, so no wire can pass over the dummy ring. The top straps then end in a channel between the grid and the top dummy row (a second top net in one above the bottom dummy row), and the bar in each channel leaves the array at its side. When every bottom net is also a top net, as in a floating capacitor of two plate-swapped entries, the array is wired on metal4 and metal5 alone. Each unit's bottom plate is reached through the generator's metal5 strip beside its MIM, and the strips of a column are joined into one line that runs to the channel of the other net. Each bar then carries one net, the top plates of one entry and the bottom plates of the other. Metal3 under the whole array is one unbroken shield on `vss`, and nothing of the array lies on metal1 or metal2 inside its MIM extent, which leaves room there for cells wired on those metals (lpf2 stands some of its transistor sub-cells under its arrays). Any other choice of nets, such as the default one, takes the bottom plates down to metal2 tracks and to metal3 buses below the array, and the shield then has holes around the via stacks.

`--sim` prints `unit_ff`, the capacitance of one unit at tt, and `c_TOP_BOTTOM_ff` for every pair of plate nets (for cdac8, `c_top_b7_ff` is 1183.4 fF on sky130).

`gold-tile check-rings FILE.gds [--cell NAME]`, or `make check-rings CONFIG=prims-sky130` for every cell of a configuration, runs our ring and dummy check, which `signoff` does not make. It finds the device groups in the layout itself and prints a line a group, with `guard ring missing` or `dummy missing` where one fails. A group of MOS gates needs its own closed ring of the matching tap and a dummy gate at both ends of every row. A capacitor array is found from the kit's MIM layer (one unit a MIM shape), and every outer position of its unit grid must hold a dummy whose top and bottom plates both connect, through the metal stack, to the closed ptap ring around the array. A failing position is named by its side, column and row (counted from the lower left), for example `left column 1 row 2 at (1.000, 6.000) um: top plate not grounded`. An array may stand over gate rows that have rings of their own. A gate group that lies under the array's extent does not count against the array's ring, an array that reaches into a gate group's ring does not count against that ring, and a tap band under an array does not split it. A gate group whose innermost ring holds a whole array has no ring of its own and fails. A row's direction is taken from where the source and drain stand beside its gates, so a cell turned a quarter is judged like any other. On the routed lpf2 (26 groups) the check takes about 5 s on one core.

## Blocks

    gold-tile block lpf2 --kit sky130 --fc 100

    gold-tile block lpf2 --kit sg13g2 --fc 100

sizes lpf2 for its cutoff frequency (20 to 500 Hz) from the bias current `--ibias` in nA (1 to 20, default 5), and writes `lpf2.spice`, the sized netlist, `lpf2_sizing.md`, the sizing report with the predicted figures, and `lpf2.json`, the call's values with the bias division, the predicted figures and the floorplan, into `build/lpf2` (or `-o FOLDER`). The report ends with every sub-cell's box as the area model predicts it, the block box of the floorplan that packs them (its `Floorplan:` line) with each channel's nets and width, and the same floorplan with the MIM area split into smaller units. On ihp-sg13g2 the row drawer does not draw strips of series gates yet, so that kit's transistor sub-cells are priced from the strips' design rules and not yet compared with a drawing, and the call draws no layout there. On sky130 the call then draws the layout: every sub-cell and both MIM arrays with the cells under them into `cells/` beside the netlist, and the placed and routed block as `lpf2.gds`, with `lpf2_layout.json` (places, block box and the pairs' route lengths) and, from Magic, a flat `lpf2.mag` and `lpf2.lef`. It prints a line before each long step, and the whole call takes about 85 s of one core. `python3 -m gold_tile.checks.routes lpf2.gds --width 0.5 --pair n1p,n1n --pair outp,outn` holds the routed lengths of each pair within 5% on each metal, and `python3 -m gold_tile.blocks.lpf2.picture lpf2.gds lpf2.png` draws a picture of a GDS with KLayout. The sizing rejects a design whose diodes sit under 4 UT at the fast corners and 70 C, whose gates leak over 1% of their branch, or whose current sources keep under 4 UT of drain-source voltage at ss, 1.08 V and 0 C with the input 30 mV under vcm and at either peak of 150 mVpp. The sizing runs ngspice about ten times and takes about 45 s on one core. `--sim` then runs the linear bench at tt and prints its figures. Bad values are refused as for the cells, and a sizing that no bias division can meet ends with status 1. The design on both kits is described in `doc/lpf2.md`, and its benches in `doc/lpf2_benches.md`. `make capstudy KIT=sky130` (or `KIT=sg13g2`) runs the capacitor study again (MIM alone, gate capacitance alone, and gate capacitance under MIM at every corner of the lock) into `build/capstudy`, with its figures in `doc/capacitor_study.md`, `make sensitivity` (or `KIT=sg13g2`) gives each device's share of the DC gain's and fc's spread over threshold mismatch at tt into `build/sensitivity/KIT` (about a minute on sky130 and about ten with two workers on ihp-sg13g2), and `make dr-check` compares the dr bench's fitted 1% THD point with an eight-step bisection at tt. `make bench-check` runs the thd and dr decks and their reference copies of commit 948de02 on the same netlist at every point of the lock and fails where a figure moves past its tolerance or a verdict changes (tolerances and the last full run in `doc/lpf2_benches.md`).

`make lpf2cells-sky130` copies what the block call drew into `build/sky130/lpf2cells`: one folder a sub-cell with its GDS, Magic view, LEF, subcircuit and a record of its gates (both input stages, both mirror stages, both CMFB, the bias, each node's gate-capacitance rows and each node's MIM array), each array with the transistor sub-cells that the floorplan stands under it as a cell of its own (`lpf2_o1`, `lpf2_o2`: GDS, subcircuit and record, the cells' ports taken out to the array's edge on metal2), and the routed block `lpf2` with the sized netlist as its schematic. `make check-placement CONFIG=lpf2cells-sky130` checks that the halves of every matched group share one centre, that every cell under an array stands on the axis of the array's two entries, and that the block's floorplan in `build/sky130/lpf2/lpf2.json` holds Gm1 and Gm4 both under arrays or both outside them. It prints a line a cell and one for the floorplan, with `pass` or `FAIL` (exit status 1 on a failure, 2 where it cannot decide). `make lpf2cells-limits` writes `signoff/lpf2cells-sky130.toml` from the area model after a change of the sizing, the drawer or the floorplan. The drawer, the area model, the arrays over the transistor cells, the floorplan and the six attempts at the area row are in `doc/lpf2_layout.md`.

## Monte Carlo

    make mc KIT=sky130 RUNS=200
    make mc KIT=sg13g2 RUNS=200

sizes lpf2 for 100 Hz on the kit into `build/mc/lpf2`, runs the linear bench at tt RUNS times with the kit's mismatch models, each run with its own fixed seed (1001 up) in one ngspice start on one thread, and prints a line every 20 runs. Two workers run side by side, each in its own folder. `build/mc` then holds `fc_summary.md` (mean, sigma, sigma over mean, least and greatest fc), `fc_histogram.png` and `fc_runs.csv` with every run's seed and fc. RUNS runs from 2 to 1000, and any other value stops the call in one line with exit status 2 before anything is written. A run that fails or prints no usable `fc_hz` stops the whole call with exit status 1 and no summary.

## Sign-off

| configuration | kit | cells |
|---|---|---|
| lpf2-sky130 | sky130 | lpf2 (schematic only, `make blocks-sky130`) |
| lpf2-sg13g2 | ihp-sg13g2 | lpf2 (schematic only, `make blocks-sg13g2`) |
| lpf2cells-sky130 | sky130 | the routed block lpf2 against the sized netlist, and its eleven sub-cells and the two arrays with the cells under them, each against its own subcircuit (`make lpf2cells-sky130`) |
| prims-sky130 | sky130 | mir14, pair4 |
| prims-sg13g2 | ihp-sg13g2 | mir14, pair4 |
| cdac8-sky130 | sky130 | cdac8 (cap_mim_m3_1) |
| cdac8-sg13g2 | ihp-sg13g2 | cdac8 (cap_cmim) |

cdac8 is extracted with capacitance only, and its SAR bench (`gold_tile/checks/sar.py`) runs the extracted bit weights through a behavioural 8-bit conversion. The plan expected cdac8-sky130's stretch row dnl to go unmeasured, because it took the sky130 MIM model to carry no mismatch. In fact the `_mm` sections of sky130's combined model library, which signoff loads for mismatch samples, spread the MIM area term by 0.47% at 1 um2. The 30 samples of that row differ, so it is measured like the ihp-sg13g2 one, and both are met (figures in `doc/cdac8.md`).

lpf2cells-sky130 has no limits in the specification, so its rows are our own: each sub-cell's box at most 10% over the area model's prediction for the present sizing, the routed block's at most 5% over the floorplan's (`make lpf2cells-limits` writes them, and a test holds the committed configuration equal to its output), and node 2's mirror stage copying each diode's current within 1% on its extracted netlist (`benches/mirror_stage.sp`).

Each `signoff/NAME.toml` includes the locked `signoff/NAME.limits.toml` of the specification, copied unchanged from the shared lock. `make signoff KIT=sky130` (or `KIT=sg13g2`) runs every configuration of a kit, and `make test` runs them all side by side. The benches are plain ngspice decks in `benches/`, and the committed LEF abstracts in `lef/` are compared with rebuilt ones. After a change to a cell, `make lef-update` renews them.

The design notes are in `doc/`, with the project's review table in `doc/design_review.rst`.

## CI and its cost

`.ci/run` installs the package and runs `make test`. The specification asks CI to end within 60 minutes, and a later machine may have only two cores, so CI is budgeted at 120 core-minutes of CPU. Each step prints its wall time and the CPU time (user and system) of every process under it, and `make test` ends with their total against that budget, for example `CI cost: 25.1 core-minutes of CPU in 8 steps, within the budget of 120`. A step record that is missing or cannot be read fails `make test`.

| step | budget | fresh clone on two cores, commit 00203dc | fresh clone on two cores, commit 4b0511d | fresh clone on two cores, commit a476c66 |
|---|---|---|---|---|
| install and build of every cell | 5 core-minutes | install 12 s wall and 0.2 core-minutes, cells 93 s and 2.8 | install 5 s and 0.1, cells with lpf2's sub-cells 66 s and 2.1 | install 5 s and 0.1, cells with lpf2's sub-cells and the routed block 76 s and 2.1 |
| lpf2-sky130 (schematic today, later extracted with five faults), and lpf2cells-sky130 (with the routed block from a476c66) | 45 core-minutes | 990 s and 14.9, and 38 s and 0.6 | 837 s and 13.3, and 45 s and 0.7 | 809 s and 12.7, and 69 s and 1.1 |
| lpf2-sg13g2 (schematic, three spec faults) | 45 core-minutes | 1,804 s and 33.1 | 1,541 s and 28.2 | 1,363 s and 24.6 |
| prims and cdac8, four configurations | 8 core-minutes | 53 to 106 s each, 5.0 together | 47 to 79 s each, 3.8 together | 44 to 64 s each, 3.4 together |
| pytest | 6 core-minutes | 379 s and 5.3 | 312 s and 3.8 | 300 s and 4.3 |
| whole of `make test` | 120 core-minutes | 1,910 s, 61.8 core-minutes | 1,613 s, 52.1 core-minutes | 1,477 s, 48.2 core-minutes |

lpf2-sky130 roughly doubled between the runs at fdfbb1d and 815fad4 because the sizing now sizes two input stages and searches more bias divisions (about 43 s of one core instead of 14), and the run's three planted faults each size the block again (its faults took 328 s). pytest grew by the drawing of lpf2's sub-cells for the layout tests and by the same sizing, and now stands close to its 6 core-minutes. The run at 815fad4 was a fresh clone with an empty HOME and a copy of shared/ beside it, `taskset -c 0,1 bash .ci/run`, while the other six cores were idle, and `.ci/run` took 807 s in all.

The run at fdfbb1d was a fresh clone of main with an empty HOME and a copy of shared/ beside it, started as `taskset -c 0,1 bash .ci/run` while the other six cores were idle, and its `.ci/run` took 412 s in all. At commit 948de02, before the transient benches and pytest were made cheaper, the plan's section on CI records 1,605 s on two cores for `make test`, 1,566 s for lpf2-sky130 and 1,336 s for pytest beside it. pytest alone on eight cores took 379 s and 8.6 core-minutes at that commit, against 107 s and 2.4 core-minutes alone on two cores at fdfbb1d. The CPU figure is taken from the operating system's accounting of the waited-for processes of each step. Once, it was held against a second reading: `signoff run signoff/prims-sky130.toml` pinned to one otherwise idle core took 52 s of CPU by the step record and 52.3 s of busy time on that core by `/proc/stat`.

The run at 00203dc was a fresh clone with an empty HOME and a copy of shared/ beside it, `taskset -c 0,1 bash .ci/run`, while the other six cores were idle, and `.ci/run` took 1,911 s (31.8 minutes) in all, within the specification's 60. lpf2-sg13g2 ran beside lpf2-sky130 and then beside the other steps on the same two cores, so its 1,804 s of wall time include waiting; its spec rows took 1,221 s and its three faults 582 s. Its 33.1 core-minutes are within its 45. An earlier fresh clone at 15b35d4 took 2,267 s and 73.9 core-minutes with our own simulations on the other six cores, and pytest took 10.3 core-minutes there; alone on two otherwise idle cores at commit 741e014 pytest took 416 s and 8.9, past its 6. It had grown by the ihp-sg13g2 sizing of the specification's call (67 s) and by the sizing of lpf2 on sky130, which now takes about 85 s of one core. Its largest single cost, the bench comparison's four decks on the sized netlist (97 s with two workers), now runs on the behavioural stand-in in about 3 s, and the sized netlist is compared by `make bench-check` only. That brought pytest to 5.3 core-minutes at 00203dc. A second fresh clone on two cores at 1170a5a, which changes no netlist or layout, took 2,272 s and 73.3 core-minutes: lpf2-sky130 19.1, lpf2-sg13g2 38.6 and pytest 5.6. The CPU of the same runs thus varies by up to a fifth from one run to the next on this machine, which leaves lpf2-sg13g2 6.4 core-minutes under its 45 and pytest 0.4 under its 6 in the slower run.

The run at 4b0511d, the end of part 3b of the sky130 layout work, was a fresh clone with an empty HOME and a copy of shared/ beside it, `taskset -c 0,1 bash .ci/run`, while the other six cores were idle, and `.ci/run` took 1,613 s (26.9 minutes) in all. lpf2cells-sky130, with its thirteen cells then, took 45 s and 0.7 core-minutes, and pytest 312 s and 3.8 core-minutes of its 6. A clone of commit ed2b7ea during that work gave pytest 7.1 core-minutes, but it ran while our own simulations held the other six cores, so it does not measure the budget.

The run at a476c66, with the block call drawing and routing lpf2 on sky130, was a fresh clone in the same way and took 1,477 s (24.6 minutes). The three spec faults of lpf2-sky130 now build through the same call, so each draws its own block, and lpf2-sky130 took 12.7 core-minutes with them. lpf2cells-sky130, now with the routed block, took 1.1, and pytest 4.3 of its 6, of which the block call and the routed block of the session's sizing take about 110 s.
