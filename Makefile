# KHOLDO build: netlists from the leaf schematics, the register for d_cosim, tests and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard schematic/*.sch)
NETLISTS := $(patsubst schematic/%.sch,$(NETLIST_DIR)/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl stimulus test tcltest signoff clean

all: netlists rtl stimulus metered layout model

# FULL-CHIP STIMULI
# One script types out the stimulus of every full-chip bench at once.
FULL_CHIP_BENCHES := full_chip full_chip_pass full_chip_pass_guard full_chip_unpowered
STIMULI := $(foreach bench,$(FULL_CHIP_BENCHES),benches/$(bench)_stimulus.inc)

stimulus: $(STIMULI)

$(STIMULI) &: benches/full_chip_stimulus.tcl
	tclsh $<

# METERED TOP LEVEL
# The quiescent bench reads the current of each block through this copy of kholdo, typed out from it.
METERED := $(BUILD)/bench/kholdo_metered.spice

.PHONY: metered
metered: $(METERED)

$(METERED): spice/kholdo.spice benches/metered_top.tcl
	mkdir -p $(dir $@)
	tclsh benches/metered_top.tcl $< $@

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem wants a user folder, so it gets one of its own under build/ and runs with an empty HOME too
$(NETLIST_DIR)/%.spice: schematic/%.sch | $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	cd schematic && HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/$(NETLIST_DIR)' $*.sch > $(CURDIR)/$(NETLIST_DIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(NETLIST_DIR)/$*.log; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "xschem could not find a symbol in $*"; rm -f $@; exit 1; }

$(NETLIST_DIR) $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# REGISTER FOR D_COSIM
RTL_DIR := $(BUILD)/rtl
REGISTER := kholdo_test_register

rtl: $(RTL_DIR)/$(REGISTER).vvp

# iverilog returns 0 after some "sorry" messages, so any output at all fails the build
$(RTL_DIR)/$(REGISTER).vvp: rtl/$(REGISTER).sv | $(RTL_DIR)
	iverilog -g2012 -Wall -s $(REGISTER) -o $@.tmp $< > $(RTL_DIR)/$(REGISTER).log 2>&1 || { cat $(RTL_DIR)/$(REGISTER).log; rm -f $@ $@.tmp; exit 1; }
	@if [ -s $(RTL_DIR)/$(REGISTER).log ]; then cat $(RTL_DIR)/$(REGISTER).log; echo "iverilog reported problems in $<"; rm -f $@ $@.tmp; exit 1; fi
	mv $@.tmp $@

$(RTL_DIR):
	mkdir -p $@

# VERILOG-A MODEL
MODEL_DIR := $(BUILD)/model

.PHONY: model
model: $(MODEL_DIR)/kholdo.osdi

$(MODEL_DIR)/kholdo.osdi: model/kholdo.va | $(MODEL_DIR)
	openvaf $< -o $@ > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; rm -f $@; exit 1; }

$(MODEL_DIR):
	mkdir -p $@

# DRAWN CORE
# Magic leaves rppd's EXTBlock (111/0) out of its GDS, and layout/add_extblock.py puts it back.
# The schematic for LVS is the core above its four leaves.
LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := $(foreach leaf,input_stage gain_stage feedforward compensation,$(NETLIST_DIR)/kholdo_$(leaf).spice)

.PHONY: layout layout-plot
layout: $(LAYOUT_DIR)/kholdo_core.gds $(LAYOUT_DIR)/kholdo_core.spice

$(LAYOUT_DIR)/kholdo_core.gds: layout/kholdo_core.tcl layout/add_extblock.py | $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/kholdo_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kholdo_core.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $(LAYOUT_DIR)/kholdo_core_magic.gds || { cat $(LAYOUT_DIR)/magic.log; echo "Magic wrote no GDS"; exit 1; }
	klayout -b -r layout/add_extblock.py -rd input=$(LAYOUT_DIR)/kholdo_core_magic.gds -rd output=$@

$(LAYOUT_DIR)/kholdo_core.spice: spice/kholdo_core.spice $(CORE_LEAVES) | $(LAYOUT_DIR)
	cat spice/kholdo_core.spice $(CORE_LEAVES) > $@

layout-plot: doc/kholdo_core_layout.png

doc/kholdo_core_layout.png: $(LAYOUT_DIR)/kholdo_core.gds layout/plot.py
	klayout -b -r layout/plot.py -rd input=$< -rd output=$@

$(LAYOUT_DIR):
	mkdir -p $@

# OWN LAYOUT RULES
PYTHON_EXE ?= python3

.PHONY: rules
rules: $(BUILD)/layout/kholdo_core.gds
	$(PYTHON_EXE) rules/layout_rules.py $< kholdo_core

# TESTS
# With make -k -j the tests, the rule script and every configuration run side by side, and each
# configuration runs whole even after another fails.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_TARGETS := $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_TARGETS)

test: all tcltest rules signoff

tcltest:
	tclsh tests/all.tcl

signoff: $(SIGNOFF_TARGETS)

# A static pattern rule, since make looks up no implicit rule for a phony target
$(SIGNOFF_TARGETS): signoff-%: all
	signoff run signoff/$*.toml

# CROSSINGS
# Run once outside CI. A missed row still gives its table, doc/crossings_runs.md, which lists every run.
CROSSING_BENCHES := loop load_step supply_rejection enable power_up line_step level_shifter mode_logic test_switches
CROSSING_CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' design/crossings.toml | paste -sd, -)

.PHONY: crossings
crossings: all
	-signoff sim design/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	tclsh design/crossings_table.tcl $(BUILD)/crossings/spec/values.csv signoff/kholdo.limits.toml signoff/kholdo.toml > doc/crossings_runs.md.tmp
	{ echo "<!-- written by make crossings (design/crossings_table.tcl) from build/crossings/spec/values.csv -->"; cat doc/crossings_runs.md.tmp; } > doc/crossings_runs.md
	rm -f doc/crossings_runs.md.tmp

# MODEL RECORD
# Run outside CI. A failed bench or profile run still writes doc/model_record.md, marked failed, and the make fails after it.
.PHONY: model-record
model-record: all
	status=0; signoff sim signoff/kholdo.toml model --corner tt -j 2 --out $(BUILD)/model_record > $(BUILD)/model_record.log 2>&1 || status=$$?; \
	tclsh model/record.tcl $$status $(BUILD)/model_record.log $(BUILD)/model_record/spec/model/tt $(BUILD)/model_record_profile doc/model_record.md

# GENERATED SCHEMATICS
.PHONY: schematics
schematics:
	tclsh schematic/generate/sch_level_shifter.tcl schematic
	tclsh schematic/generate/sch_mode_logic.tcl schematic
	tclsh schematic/generate/sch_test_switches.tcl schematic

# DATASHEET
# Run after signoff run signoff/kholdo.toml, which fills the run folder.
SIGNOFF_VALUES := $(BUILD)/signoff/kholdo/spec/values.csv
CHARACTERISTICS := tclsh doc/characteristics.tcl

.PHONY: plots datasheet
plots:
	tclsh doc/plots.tcl $(BUILD)/signoff/kholdo

datasheet: plots
	$(CHARACTERISTICS) doc/datasheet.md $(SIGNOFF_VALUES) signoff/kholdo.limits.toml signoff/kholdo.toml
	$(CHARACTERISTICS) README.md $(SIGNOFF_VALUES) signoff/kholdo.limits.toml signoff/kholdo.toml

# REGISTER FLOW
# The stock OpenROAD flow from $(FLOW_HOME) on the test register, in a run folder of its own
.PHONY: flow
flow:
	SIGNOFF_DIR=$(BUILD)/flow/run tclsh flow/flow.tcl

clean:
	rm -rf $(BUILD)
