# gold-tile: build every cell on every kit, sign off, test
PYTHON ?= python3
GOLD = $(PYTHON) -m gold_tile
COST = $(PYTHON) -m gold_tile.cost
KIT ?= sky130
JOBS ?= $(shell nproc)
CONFIGS_sky130 = lpf2-sky130 lpf2cells-sky130 prims-sky130 cdac8-sky130
CONFIGS_sg13g2 = lpf2-sg13g2 prims-sg13g2 cdac8-sg13g2
# the longest run first
CONFIGS = lpf2-sky130 lpf2-sg13g2 lpf2cells-sky130 cdac8-sg13g2 cdac8-sky130 prims-sg13g2 prims-sky130

.PHONY: all install lpf2cells-limits cells cells-sky130 cells-sg13g2 prims-sky130 prims-sg13g2 cdac8-sky130 cdac8-sg13g2 blocks blocks-sky130 blocks-sg13g2 lpf2cells-sky130 lef-update units signoff check-rings check-placement capstudy sensitivity levers pytest test pending mc dr-check bench-check

all: install cells blocks lpf2cells-sky130

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

cells: cells-sky130 cells-sg13g2

cells-sky130: prims-sky130 cdac8-sky130
cells-sg13g2: prims-sg13g2 cdac8-sg13g2

blocks: blocks-sky130 blocks-sg13g2

# lpf2 sized for the specification's fc, and on sky130 drawn: the sub-cells and arrays in cells/ and the
# routed block lpf2.gds with lpf2.mag and lpf2.lef
blocks-sky130:
	$(GOLD) block lpf2 --kit sky130 --fc 100 -o build/sky130/lpf2
	mkdir -p build/sky130/lef
	cp build/sky130/lpf2/lpf2.lef build/sky130/lef/

blocks-sg13g2:
	$(GOLD) block lpf2 --kit sg13g2 --fc 100 -o build/sg13g2/lpf2

# lpf2's sub-cells as the block call drew them, each with its own views, and the routed block
lpf2cells-sky130: blocks-sky130
	rm -rf build/sky130/lpf2cells
	cp -r build/sky130/lpf2/cells build/sky130/lpf2cells
	mkdir -p build/sky130/lpf2cells/lpf2
	cp build/sky130/lpf2/lpf2.gds build/sky130/lpf2/lpf2.spice build/sky130/lpf2cells/lpf2/

# the configuration of lpf2's drawn sub-cells with each box limit from the area model; commit it after a
# change of the sizing, the drawer or the floorplan
lpf2cells-limits: blocks-sky130
	$(PYTHON) -m gold_tile.blocks.lpf2.boxlimits --netlist build/sky130/lpf2/lpf2.spice -o signoff/lpf2cells-sky130.toml

# the reference calls of the primitives, and the specification's call of cdac8 on each kit
prims-sky130:
	$(GOLD) mirror --kit sky130 --dev nfet_01v8_lvt --ratio 1:4 --L 4 --dummies 1 -o build/sky130/mir14
	$(GOLD) pair --kit sky130 --dev pfet_01v8_lvt --fingers 4 --pattern ABBA --ring ntap -o build/sky130/pair4
	mkdir -p build/sky130/lef
	cp build/sky130/mir14/mir14.lef build/sky130/pair4/pair4.lef build/sky130/lef/

prims-sg13g2:
	$(GOLD) pair --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --pattern ABBA --ring ntap -o build/sg13g2/pair4
	$(GOLD) mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 1:4 --L 4 --dummies 1 -o build/sg13g2/mir14
	mkdir -p build/sg13g2/lef
	cp build/sg13g2/mir14/mir14.lef build/sg13g2/pair4/pair4.lef build/sg13g2/lef/

cdac8-sky130:
	$(GOLD) caparray --kit sky130 --dev cap_mim_m3_1 --units 1,1,2,4,8,16,32,64,128 --pattern centroid -o build/sky130/cdac8
	mkdir -p build/sky130/lef
	cp build/sky130/cdac8/cdac8.lef build/sky130/lef/

cdac8-sg13g2:
	$(GOLD) caparray --kit sg13g2 --dev cap_cmim --units 1,1,2,4,8,16,32,64,128 --pattern centroid -o build/sg13g2/cdac8
	mkdir -p build/sg13g2/lef
	cp build/sg13g2/cdac8/cdac8.lef build/sg13g2/lef/

# the unit table that the drawers and the area model read: every device of both kits probed on a grid of
# sizes (a few minutes); commit gold_tile/cells/unit_table.py after a change of a kit or a generator
units:
	$(PYTHON) -m gold_tile.cells.units --write --workers $(JOBS)

# after a change to a cell: the freshly built LEF abstracts become the committed ones
lef-update: cells blocks-sky130
	mkdir -p lef/sky130 lef/sg13g2
	cp build/sky130/lef/*.lef lef/sky130/
	cp build/sg13g2/lef/*.lef lef/sg13g2/

# one whole signoff run a configuration, side by side; the log of each is printed when it ends
signoff-%:
	@mkdir -p build/logs
	@$(COST) run signoff-$* --log build/logs/signoff-$*.txt -- signoff run signoff/$*.toml

signoff:
	$(MAKE) -k -j$(JOBS) $(addprefix signoff-,$(CONFIGS_$(KIT)))

check-rings:
	$(GOLD) check-rings --config signoff/$(CONFIG).toml

# the halves of every matched group of a configuration's sub-cells about one centre, every cell under an
# array on the array's axis, and for lpf2 the input stages Gm1 and Gm4 alike under arrays or outside them
FLOORPLAN_lpf2cells-sky130 = build/sky130/lpf2/lpf2.json
check-placement:
	$(PYTHON) -m gold_tile.checks.placement --config signoff/$(CONFIG).toml \
		$(if $(FLOORPLAN_$(CONFIG)),--floorplan $(FLOORPLAN_$(CONFIG)))

# lpf2 on the schematic with each capacitor option at every corner of the lock (a few minutes)
capstudy:
	$(PYTHON) -m gold_tile.blocks.lpf2.study --kit $(KIT) -o build/capstudy/$(KIT)

# lpf2's DC gain and fc spread over threshold mismatch, device by device, at tt (about a minute on sky130)
sensitivity: blocks-$(KIT)
	$(PYTHON) -m gold_tile.blocks.lpf2.sensitivity --kit $(KIT) --netlist build/$(KIT)/lpf2/lpf2.spice \
		-o build/sensitivity/$(KIT)

# lpf2's three reserve area levers on sky130, priced by the sensitivity method, the sizing's own rules and the
# area model, and not applied (about 30 minutes on two cores)
levers: blocks-sky130
	$(PYTHON) -m gold_tile.blocks.lpf2.levers --netlist build/sky130/lpf2/lpf2.spice -o build/levers

pytest:
	@$(COST) run pytest -- $(PYTHON) -m pytest -q tests

# the dr bench's 1% point against a bisection of eight steps, at tt
dr-check: blocks-sky130
	$(PYTHON) tests/dr_bisect.py --netlist build/sky130/lpf2/lpf2.spice -o build/dr

# the thd and dr decks against their reference copies at every point of the lock
bench-check: blocks-sky130
	$(PYTHON) -m gold_tile.checks.benchcheck --netlist build/sky130/lpf2/lpf2.spice \
		--limits signoff/lpf2-sky130.limits.toml --workers $(JOBS) -o build/bench-check

# Monte Carlo of fc at tt: RUNS mismatch runs of the linear bench, summary in build/mc
RUNS ?= 200
mc:
	$(PYTHON) -m gold_tile.checks.mc --kit $(KIT) --runs $(RUNS) -o build/mc

pending:
	@echo "--- signoff/pending (open items)"
	@grep -v '^#' signoff/pending

# Each step prints its wall and CPU time, and the last line their CPU against the budget of CI.
STEPS = cells $(addprefix signoff-,$(CONFIGS)) pytest
test:
	@rm -f $(foreach step,$(STEPS),build/logs/cost/$(step).tsv)
	@$(COST) run cells -- $(MAKE) -j$(JOBS) cells blocks lpf2cells-sky130
	@status=0; $(MAKE) -k -j$(JOBS) $(addprefix signoff-,$(CONFIGS)) pytest || status=$$?; \
	$(MAKE) --no-print-directory pending; $(COST) total $(STEPS) || status=1; exit $$status
