# ---------------------------------------------------------------------------
# Makefile  lombias layouts, sign-off and tests
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := signoff/primitives.toml signoff/lombias.toml

.PHONY: all layout netlist schematic signoff density density-check sigma tables sizing layout-check layout-cases core-study crossings noise-budget mc500 resistor-tc resistor-ci test unit clean

all: signoff

# ---------------------------------------------------------------------------
# Layouts and netlists
# ---------------------------------------------------------------------------

layout: build/layout/.built

build/layout/.built: $(wildcard lib/*.tcl) cells/primitives.tcl
	rm -rf build/layout
	LOMBIAS_CELLS=cells/primitives.tcl LOMBIAS_OUTPUT=build/layout $(MAGIC) lib/build.tcl
	touch $@

# Each primitive's subcircuit is emitted beside its layout.
netlist: layout

# ---------------------------------------------------------------------------
# Schematics
# ---------------------------------------------------------------------------

BLOCKS     := lombias_core lombias
SCHEMATICS := blocks/lombias/xschem
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --preinit 'set top_is_subckt 1'
NETLISTS   := $(patsubst %,build/lombias/%.spice,$(BLOCKS))

# The block netlists from xschem, each checked against its symbol
schematic: $(NETLISTS)

# xschem's status goes to the check, which fails on any but 0. A netlist
# that fails is removed, so that the next make runs again.
$(NETLISTS): build/lombias/%.spice: $(SCHEMATICS)/%.sch $(SCHEMATICS)/%.sym build/layout/.built \
              $(wildcard $(SCHEMATICS)/*.sch $(SCHEMATICS)/*.sym cells/xschem/*.sym) xschemrc checks/netlist.tcl
	mkdir -p build/lombias
	rm -f $@
	status=0; $(XSCHEM) -o build/lombias -N $*.spice $< || status=$$?; \
	tclsh checks/netlist.tcl --status $$status --append build/layout $@ $(SCHEMATICS)/$*.sym || { rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

# Every configuration runs, and the first failure sets the exit status.
signoff: layout schematic
	@status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "signoff $$config: wall time $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

# The gate-area density table of the primitive guide, from the last run
density:
	tclsh checks/density.tcl build/layout build/signoff/primitives/report.json cells/primitives.tcl

# The library's 40% density bar on the cells that it holds, after a run
density-check:
	tclsh checks/density.tcl --check cells/density_misses.txt build/layout build/signoff/primitives/report.json cells/primitives.tcl

# The pair offset sigma of the primitive guide, from 30 mismatch samples
sigma: layout
	signoff sim signoff/primitives.toml pair --samples 30
	tclsh study/primitives/sigma.tcl build/signoff/primitives.sim.pair/spec 30

# The bench result tables of the primitive guide, from the last run
tables:
	tclsh study/primitives/tables.tcl build/layout build/signoff/primitives cells/primitives.tcl signoff/primitives.limits.toml

# ---------------------------------------------------------------------------
# Sizing study
# ---------------------------------------------------------------------------

# The PMOS mirror at fan-outs 2, 4 and 8 against the conveyor analysis,
# which writes its report and fails on a ratio outside its band
sizing: layout
	tclsh study/sizing/sizing.tcl doc/sizing.rst

# ---------------------------------------------------------------------------
# Core study
# ---------------------------------------------------------------------------

# The design notes' core figures, at the corners and crossings of the study
# configuration. Never run by CI. Each bench keeps its runs in its own folder.
CORE_STUDY   := core_dc core_headroom
CORE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot sf_cold fs_cold
STUDY        := signoff sim signoff/crossings.toml

core-study: schematic
	tclsh study/core/uncascoded.tcl build/lombias/lombias_core.spice build/study/lombias_core_uncascoded.spice
	for bench in $(CORE_STUDY); do \
	    $(STUDY) $$bench --schematic || exit 1; \
	done
	# The line decks sweep their own supply, and signoff sim refuses a deck
	# without {vdd} unless one corner is named
	for corner in $(CORE_CORNERS); do \
	    for bench in core_line core_line_uncascoded; do \
	        $(STUDY) $$bench --corner $$corner --schematic --out build/signoff/study.$$bench.$$corner || exit 1; \
	    done; \
	done
	for corner in tt ss_cold sf_cold ff_hot; do \
	    $(STUDY) core_lambda_uncascoded --corner $$corner --schematic --out build/signoff/study.lambda.$$corner || exit 1; \
	done
	for corner in ss_cold ff_cold; do \
	    $(STUDY) core_dc --corner $$corner --at temp=27 --schematic --out build/signoff/study.dc27.$$corner || exit 1; \
	done
	$(STUDY) core_hold --corner ss_cold --schematic --out build/signoff/study.hold
	$(STUDY) core_hold --corner ss_cold --samples 30 --schematic --out build/signoff/study.hold_samples
	# The hold's release on 30 mismatch samples at every corner and crossing
	$(STUDY) core_startup --corner $(CORNERS),$(CROSSINGS) --at ramp=1u --samples 30 --schematic --out build/signoff/study.core_release

# ---------------------------------------------------------------------------
# Block study
# ---------------------------------------------------------------------------

# The block at the corners and crossings of the study configuration, with
# its fast-settle switches and the sink cascode line shorted. Never run by
# CI. Each run keeps its own folder.
CORNERS       := tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,fs_cold
LOW_RESISTORS := ss_hot_low_res,ff_hot_low_supply
CROSSINGS     := ss_hot_low_res,ff_cold_high_res,ff_hot_low_supply,ss_cold_high_supply

crossings: schematic
	tclsh study/tree/shorted.tcl build/lombias/lombias.spice build/study/lombias_shorted.spice
	$(STUDY) compliance --corner $(CORNERS),$(LOW_RESISTORS) --schematic --out build/signoff/study.compliance
	# Trim code 7 raises the current by a third, more than the resistor's
	# temperature coefficient would at 85 C, which ngspice leaves out
	$(STUDY) compliance --corner ss_hot,ff_hot,$(LOW_RESISTORS) --at code=7 --schematic --out build/signoff/study.compliance7
	$(STUDY) dc --corner $(CORNERS),$(CROSSINGS) --schematic --out build/signoff/study.dc
	$(STUDY) settle --corner $(CROSSINGS) --schematic --out build/signoff/study.settle
	$(STUDY) startup --corner $(CROSSINGS) --at ramp=1u,300u,1m --schematic --out build/signoff/study.startup
	# Trim code 0 runs the core at its lowest current, as after a supply dip
	# that keeps a loaded code
	$(STUDY) startup --corner ss_cold,sf_cold,fs_cold --at ramp=1u,300u,1m --at code=0 --schematic --out build/signoff/study.startup0
	$(STUDY) tree_headroom --corner $(CORNERS),$(CROSSINGS) --schematic --out build/signoff/study.headroom
	$(STUDY) switches --corner $(CORNERS),$(CROSSINGS) --schematic --out build/signoff/study.switches
	$(STUDY) spread_shorted currents_shorted --corner $(CORNERS) --schematic --out build/signoff/study.shorted
	# The fast line at the operating point on 30 mismatch samples
	$(STUDY) dc --corner $(CORNERS),$(CROSSINGS) --samples 30 --schematic --out build/signoff/study.release

# The noise budget lines of sink1 and source1 at TT, with the filters' noise
# and without it. Never run by CI. signoff names each run's folder after its
# corner and filter_noise, and the budget groups the spectra written there.
BUDGET := build/signoff/study.noise_budget

noise-budget: schematic
	rm -rf $(BUDGET)
	$(STUDY) noise_budget --corner tt --at filter_noise=1,0 --schematic --out $(BUDGET)
	for noise in 1.0 0.0; do \
	    for branch in sink1 source1; do \
	        tclsh study/tree/budget.tcl $(BUDGET)/spec/noise_budget/tt_filter_noise_$$noise/noise_$$branch.raw $$branch || exit 1; \
	    done; \
	done

# The 500-sample Monte Carlo of the dc bench at TT, split into the parts
# per output and common to a row. Never run by CI. The table is committed
# with the mismatch notes.
MC500 := build/signoff/mc500

mc500: schematic
	rm -rf $(MC500)
	signoff sim signoff/lombias.toml dc --corner tt --samples 500 --schematic --out $(MC500)
	tclsh study/mismatch/split.tcl $(MC500) doc/mismatch_table.rst

# ---------------------------------------------------------------------------
# Resistor study
# ---------------------------------------------------------------------------

# ngspice leaves the kit's temperature coefficients off the res_xhigh_po
# body. The study runs the block's rows on copies of its netlists whose
# bodies take them, every corner and crossing with the block's netlists
# beside, and fails on a binding row missed with the coefficient.
resistor-tc: schematic
	tclsh study/resistor/resistor.tcl full build/study/resistor

# The nominal row at TT, and compliance, start-up and settling at the two
# corners where the coefficient moves the current most, for CI
resistor-ci: schematic
	tclsh study/resistor/resistor.tcl ci build/study/resistor_ci

# ---------------------------------------------------------------------------
# Layout check
# ---------------------------------------------------------------------------

# Cells of the list, never every file in build/layout: a tile's ring-less
# copy is checked as an instance of its tile, whose ring closes it.
LISTED = $(shell echo 'source cells/primitives.tcl; puts [lmap call $$cells {lindex $$call 2}]' | tclsh)

# Guard rings and common centroids of every listed cell
layout-check: layout
	LAYOUT_CHECK_FILES="$(patsubst %,build/layout/%.mag,$(LISTED))" LAYOUT_CHECK_WORK=build/layout_check \
	    $(MAGIC) checks/layout.tcl

# Redraws the committed test layouts of the check from their scripts
layout-cases:
	$(MAGIC) tests/cases/layout/all.tcl

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

unit: layout
	$(MAGIC) tests/unit/all.tcl

test: unit schematic layout-check signoff density-check sizing resistor-ci

clean:
	rm -rf build
