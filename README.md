# gold-tile

gold-tile is a Python library and a command, `gold-tile`, that generates analog primitives (current mirrors and differential pairs now, capacitor arrays next) on the open PDKs sky130 and ihp-sg13g2, and builds the blocks of a low-frequency front end from them. Every cell comes with a guard ring, dummies at both row ends and a common-centroid unit order. One set of parameters drives the SPICE netlist, the Magic layout, the LEF abstract and the quick bench of a cell.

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

`--W` and `--L` set the unit finger in um, from the device's least size up to 50 um wide and 20 um long. A pair defaults to 16 by 1 on sky130 and 8 by 1 on sg13g2, wide enough for the offset spread row. A mirror defaults to 2 by 2 on sky130 and to 0.15 by 2 on sg13g2, where the thin-oxide NMOS has so little output resistance that only a narrow unit, whose diode sits close to the output's vdd/2, keeps a 1:4 ratio within 2% at the ff corner. A mirror row puts the reference units among the output units so that both centroids coincide (1:4 gives B B A B B), with `--dummies` dummy units at each row end tied to the source rail (1 to 4; a primitive always has dummies). Each term of the ratio runs from 1 to 16. A pair repeats ABBA over `--fingers` units a device (an even number from 2 to 16), or draws two rows with `--pattern ABBA/BAAB`, with one dummy at each row end tied to the common source. Every cell sits in one closed guard ring, ptap around NMOS and ntap in its nwell around PMOS, contacted to metal1 along its whole length. Ports are labelled on metal in the top cell. These bounds keep every row small enough to draw in seconds, and `--help` names them too.

`--sim` runs the cell's quick bench in ngspice at tt, 1.2 V and 27 C (1 uA into a mirror's reference with its output held at vdd/2; a 2 uA tail under a pair) and prints `ratio_error_pct` for a mirror, or `offset_mv` and `gm_us` for a pair.

A bad kit, device, ratio, pattern, count or size, a value that is not a finite number, or an output folder that cannot be made or written stops the call before anything is drawn, with one line that names the bad value and the accepted ones and nothing written. The exit status tells what happened:

| status | meaning |
|---|---|
| 0 | every view written |
| 1 | Magic or ngspice failed; the folders the call made are removed again |
| 2 | a bad value on the command line, or an output folder that cannot be made or written |

On ihp-sg13g2, Magic's generators draw the MOS devices that the kit's KLayout deck accepts, but not rppd, rhigh or the npn13G2. Those come from the kit's SG13_dev PCells through `gold_tile/draw/pcell.py`, which writes them to GDS for Magic to read after `gds readonly true`, so that layers Magic has no type for (EXTBlock among them) stay. The kit module records which devices need it and the deck rules that Magic's own drawing breaks.

`gold-tile check-rings FILE.gds [--cell NAME]`, or `make check-rings CONFIG=prims-sky130` for every cell of a configuration, runs our ring and dummy check, which `signoff` does not make. It finds the device groups in the layout itself and prints a line a group, with `guard ring missing` or `dummy missing` where one fails.

## Blocks

    gold-tile block lpf2 --kit sky130 --fc 100

sizes lpf2 for its cutoff frequency (20 to 500 Hz) from the bias current `--ibias` in nA (1 to 20, default 5), and writes `lpf2.spice`, the sized netlist, and `lpf2_sizing.md`, the sizing report with the predicted figures, into `build/lpf2` (or `-o FOLDER`). No layout is drawn yet, and lpf2 is not designed on sg13g2 yet, so that kit is refused. The sizing runs ngspice a few times and takes about half a minute. `--sim` then runs the linear bench at tt and prints its figures. Bad values are refused as for the cells, and a sizing that no bias division can meet ends with status 1. The design is described in `doc/lpf2.md`.

## Monte Carlo

    make mc KIT=sky130 RUNS=200

sizes lpf2 for 100 Hz into `build/mc/lpf2`, runs the linear bench at tt RUNS times with the kit's mismatch models, each run with its own fixed seed (1001 up) in one ngspice start on one thread, and prints a line every 20 runs. Two workers run side by side, each in its own folder. `build/mc` then holds `fc_summary.md` (mean, sigma, sigma over mean, least and greatest fc), `fc_histogram.png` and `fc_runs.csv` with every run's seed and fc. RUNS runs from 2 to 1000, and any other value stops the call in one line with exit status 2 before anything is written. A run that fails or prints no usable `fc_hz` stops the whole call with exit status 1 and no summary.

## Sign-off

| configuration | kit | cells |
|---|---|---|
| lpf2-sky130 | sky130 | lpf2 (schematic only, `make blocks-sky130`) |
| prims-sky130 | sky130 | mir14, pair4 |
| prims-sg13g2 | ihp-sg13g2 | mir14, pair4 |

Each `signoff/NAME.toml` includes the locked `signoff/NAME.limits.toml` of the specification, copied unchanged from the shared lock. `make signoff KIT=sky130` (or `KIT=sg13g2`) runs every configuration of a kit, and `make test` runs them all side by side. The benches are plain ngspice decks in `benches/`, and the committed LEF abstracts in `lef/` are compared with rebuilt ones. After a change to a cell, `make lef-update` renews them.

The design notes are in `doc/`, with the project's review table in `doc/design_review.rst`.
