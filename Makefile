# gold-tile: build every cell on every kit, sign off, test
PYTHON ?= python3
GOLD = $(PYTHON) -m gold_tile
KIT ?= sky130
JOBS ?= $(shell nproc)
CONFIGS_sky130 = lpf2-sky130 prims-sky130
CONFIGS_sg13g2 = prims-sg13g2
# the longest run first
CONFIGS = lpf2-sky130 prims-sg13g2 prims-sky130

.PHONY: all install cells cells-sky130 cells-sg13g2 blocks blocks-sky130 lef-update signoff check-rings capstudy pytest test pending

all: install cells blocks

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

cells: cells-sky130 cells-sg13g2

blocks: blocks-sky130

# lpf2 sized for the specification's fc; its layout is not drawn yet
blocks-sky130:
	$(GOLD) block lpf2 --kit sky130 --fc 100 -o build/sky130/lpf2

# the reference calls of the primitives
cells-sky130:
	$(GOLD) mirror --kit sky130 --dev nfet_01v8_lvt --ratio 1:4 --L 4 --dummies 1 -o build/sky130/mir14
	$(GOLD) pair --kit sky130 --dev pfet_01v8_lvt --fingers 4 --pattern ABBA --ring ntap -o build/sky130/pair4
	mkdir -p build/sky130/lef
	cp build/sky130/mir14/mir14.lef build/sky130/pair4/pair4.lef build/sky130/lef/

cells-sg13g2:
	$(GOLD) pair --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --pattern ABBA --ring ntap -o build/sg13g2/pair4
	$(GOLD) mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 1:4 --L 4 --dummies 1 -o build/sg13g2/mir14
	mkdir -p build/sg13g2/lef
	cp build/sg13g2/mir14/mir14.lef build/sg13g2/pair4/pair4.lef build/sg13g2/lef/

# after a change to a cell: the freshly built LEF abstracts become the committed ones
lef-update: cells
	mkdir -p lef/sky130 lef/sg13g2
	cp build/sky130/lef/*.lef lef/sky130/
	cp build/sg13g2/lef/*.lef lef/sg13g2/

# one whole signoff run a configuration, side by side; the log of each is printed when it ends
signoff-%:
	@mkdir -p build/logs; start=$$(date +%s); \
	signoff run signoff/$*.toml > build/logs/signoff-$*.txt 2>&1; status=$$?; \
	cat build/logs/signoff-$*.txt; \
	echo "step signoff $*: $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

signoff:
	$(MAKE) -k -j$(JOBS) $(addprefix signoff-,$(CONFIGS_$(KIT)))

check-rings:
	$(GOLD) check-rings --config signoff/$(CONFIG).toml

# lpf2 on the schematic with each capacitor option at every corner of the lock (a few minutes)
capstudy:
	$(PYTHON) -m gold_tile.blocks.lpf2.study --kit $(KIT) -o build/capstudy/$(KIT)

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "step pytest: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "--- signoff/pending (open items)"
	@grep -v '^#' signoff/pending

test:
	@start=$$(date +%s); $(MAKE) cells blocks; echo "step cells: $$(( $$(date +%s) - start )) s"
	$(MAKE) -k -j$(JOBS) $(addprefix signoff-,$(CONFIGS)) pytest
	@$(MAKE) --no-print-directory pending
