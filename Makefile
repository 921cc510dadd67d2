# swathbank build: layouts, LEF, benches and sign-off

PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/swathbank.toml

CELLS := swb_ckdrv_1 swb_dice_1 swb_endcap_1
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
PCELLS := swathbank/rules.py $(wildcard swathbank/pcells/*.py) swathbank/cells/row.py
NETLISTS := $(CELLS:%=build/extracted/%.spice) build/extracted/swb_bank6.spice
LIBRARIES := build/lib/swathbank__tt_025C_1v80.lib build/lib/swathbank__ss_100C_1v60.lib
CHARACTERISER := $(wildcard swathbank/liberty/*.py) swathbank/spice.py
MODELS := $(CELLS:%=build/verilog/%.v) build/verilog/swb_bank6.v

# the bank, tiled from the cells' layouts
BANK_GDS := build/gds/swb_bank6.gds
BANK_SCHEMATIC := build/bank/swb_bank6.spice
BANK_PORTS := build/bank/swb_bank6.v
BANK_LEF := build/lef/swb_bank6.lef

.PHONY: all venv gds bank lef lib verilog views bench signoff test clean

all: gds lef lib verilog routed

venv: $(VENV)/.ready

$(VENV)/.ready:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest
	touch $@

gds: $(GDS) $(BANK_GDS)

build/gds/swb_ckdrv_1.gds: swathbank/cells/ckdrv.py $(PCELLS) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m swathbank.cells.ckdrv -o $@

build/gds/swb_dice_1.gds: swathbank/cells/dice.py $(PCELLS) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m swathbank.cells.dice -o $@

build/gds/swb_endcap_1.gds: swathbank/cells/endcap.py $(PCELLS) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m swathbank.cells.endcap -o $@

# The bank's layout comes from the cells' layouts, and its schematic and port list from
# the same instance list. The port list is all that its LEF needs until its Liberty and
# Verilog model exist.
bank: $(BANK_GDS) $(BANK_LEF)

$(BANK_GDS) $(BANK_SCHEMATIC) $(BANK_PORTS) &: swathbank/tiler.py swathbank/lef.py $(GDS) $(CELLS:%=cells/%.spice) | venv
	$(PYTHON) -m swathbank.tiler --cells build/gds --schematics cells --gds $(BANK_GDS) \
		--spice $(BANK_SCHEMATIC) --verilog $(BANK_PORTS)

# LEF is written to build/lef; `make views` copies it over the committed one
lef: $(BUILT_LEF) $(BANK_LEF)

$(BANK_LEF): $(BANK_GDS) $(BANK_PORTS) swathbank/lef.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m swathbank.lef $< --verilog $(BANK_PORTS) --block -o $@

build/lef/%.lef: build/gds/%.gds cells/%.v swathbank/lef.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m swathbank.lef $< --verilog cells/$*.v -o $@

# Liberty at tt and ss from the extracted netlists, about 23 minutes on eight cores
lib: $(LIBRARIES)

# signoff extracts every cell of the configuration, the bank too
$(NETLISTS) &: $(GDS) $(BANK_GDS) $(BANK_SCHEMATIC)
	signoff extract $(CONFIG) --out build/extract

$(LIBRARIES) &: $(NETLISTS) $(CHARACTERISER) $(CELLS:%=lef/%.lef) lef/swb_bank6.lef | venv
	$(PYTHON) -m swathbank.liberty.characterise --netlists build/extracted --lef lef --out build/lib

# Verilog takes its delays from the committed typical Liberty, so that it does not
# depend on the last digits of a fresh characterisation
verilog: $(MODELS)

$(MODELS) &: lib/swathbank__tt_025C_1v80.lib swathbank/liberty/verilog.py swathbank/liberty/reader.py | venv
	$(PYTHON) -m swathbank.liberty.verilog $< --out build/verilog

views: lef lib
	cp $(BUILT_LEF) $(BANK_LEF) lef/
	mkdir -p lib
	cp $(LIBRARIES) lib/
	$(MAKE) verilog
	cp $(MODELS) cells/

# driver bench on the extracted layout at both corners
bench: all
	signoff sim $(CONFIG) ckdrv --corner tt
	signoff sim $(CONFIG) ckdrv --corner ss

# netlists with parasitics, as signoff extracts them, in build/extracted
.PHONY: extract dice-bench dice-bench-extracted dice-clock-load separation ckdrv-sizing lag-range picture
extract: $(NETLISTS)

# six DICE cores on the drawn driver at tt and ss, schematic with layout junctions
dice-bench: venv
	$(PYTHON) benches/dice_bank.py

# the same on the netlists of signoff extract, about a minute a corner
dice-bench-extracted: extract
	$(PYTHON) benches/dice_bank.py --extracted --out build/dice_bank_extracted

# driver sizes on six extracted cores, with the cores' writers and transmission gates as
# drawn and one and two width steps wider; about 16 minutes on seven cores
SIZING_JOBS ?= 7
ckdrv-sizing: extract
	$(PYTHON) benches/ckdrv_sizing.py --writer-width 0.42 --writer-width 0.55 --writer-width 0.65 \
		--parts 6 --jobs $(SIZING_JOBS)

# CKP after CKN on one extracted core, and on six with the spine's estimated wiring
SPINE_FF := 6
lag-range: extract
	$(PYTHON) benches/dice_bank.py --extracted --cores 1 --out build/lag_range/one_core
	$(PYTHON) benches/dice_bank.py --extracted --spine-ff $(SPINE_FF) --out build/lag_range/six_cores

# our core and driver beside the kit's dfxtp_1, from the committed Liberty
.PHONY: compare
compare: venv
	$(PYTHON) -m swathbank.liberty.compare

# delay and transition tables between their points against ngspice, a few minutes
.PHONY: midpoints
midpoints: extract venv
	$(PYTHON) -m swathbank.liberty.midpoints

# the driver's first table entry and the bank's setup at a 0.5 ns CLK edge, simulated again
# at finer steps against the committed typical Liberty, about four minutes on one core
.PHONY: recheck
recheck: extract venv
	$(PYTHON) benches/recheck.py

# the whole characterisation again with every ngspice step about twice as fine, each timing
# table against the committed Liberty; about three times as long as `make lib`
.PHONY: steps
steps: extract venv
	$(PYTHON) -m swathbank.liberty.steps

# critical charges of the kit's dfxtp_1 and of the core's master writer pair at tt, about
# three minutes
.PHONY: seu-study
seu-study: extract
	$(PYTHON) benches/seu_study.py

# the reference document's bench on its three example banks, beside the published
# figures, about three minutes on one core
.PHONY: refbench-reference
refbench-reference: venv
	$(PYTHON) benches/refbench_reference.py

# Q skew of the extracted bank as it is and with each core's coupling to CKN and CKP cut
# back to the lone core's, at tt and ss, about two minutes
.PHONY: clocktree-causes
clocktree-causes: extract
	$(PYTHON) benches/clocktree_causes.py

# one core's gate load on CKN and CKP at tt, beside a hand estimate
dice-clock-load: venv
	$(PYTHON) benches/dice_clock_load.py

# CLK edges of the extracted bank on the reference tree inverter at tt and ss, which set
# the bank's pulse-width grid
.PHONY: tree-slew
tree-slew: extract
	$(PYTHON) benches/tree_slew.py

# picture of the core's layout for doc/dice.rst
picture: doc/swb_dice_1.png

doc/swb_dice_1.png: build/gds/swb_dice_1.gds swathbank/picture.py | venv
	$(PYTHON) -m swathbank.picture $< --width 1600 -o $@

# drain-to-drain distance of the core's same-valued node pairs
separation: build/gds/swb_dice_1.gds
	$(PYTHON) -m swathbank.separation $<

.PHONY: wiring
# wiring on every net of the extracted core, judged by the rows of review R18
wiring: build/extracted/swb_dice_1.spice | venv
	$(PYTHON) -m swathbank.wiring $<

# placed and routed block, from ORFS on our copy of its sky130hd platform
FLOW_HOME ?= /opt/orfs/flow
FLOW_PLATFORM := build/flow/platform/sky130hd
ROUTED := build/routed
ROUTED_RESULTS := $(ROUTED)/results/sky130hd/swb_routed/base
ROUTED_SOURCES := $(wildcard flow/routed/*)
ROUTED_LIBERTY := lib/swathbank__tt_025C_1v80.lib
ROUTED_CORES ?= 2

.PHONY: routed
routed: $(ROUTED)/6_final.odb $(ROUTED)/6_final.gds

# The platform links rcx_patterns.rules from sky130hs, so the copy follows links.
$(FLOW_PLATFORM)/config.mk: $(FLOW_HOME)/platforms/sky130hd/config.mk
	rm -rf $(FLOW_PLATFORM)
	@mkdir -p $(dir $(FLOW_PLATFORM))
	cp -rL $(FLOW_HOME)/platforms/sky130hd $(FLOW_PLATFORM)
	touch $@

# ORFS's own dependencies miss config.mk and our Tcl scripts, so any change
# starts the flow over. It takes about two minutes on two cores.
$(ROUTED)/6_final.odb $(ROUTED)/6_final.gds &: $(ROUTED_SOURCES) $(FLOW_PLATFORM)/config.mk $(GDS) $(CELLS:%=lef/%.lef) $(ROUTED_LIBERTY)
	rm -rf $(ROUTED)
	@start=$$(date +%s); \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/routed/config.mk NUM_CORES=$(ROUTED_CORES) finish; \
	status=$$?; \
	echo "ORFS wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status
	cp $(ROUTED_RESULTS)/6_final.odb $(ROUTED_RESULTS)/6_final.gds $(ROUTED)/

signoff: all
	signoff run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/bank build/lef build/signoff build/extract build/extracted build/liberty build/lib build/verilog \
		build/flow build/routed
